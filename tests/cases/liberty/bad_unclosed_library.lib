library (t) { cell (c) { area : 1; }
