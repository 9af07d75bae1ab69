library (t) { area 1; }
