library (t) { lu_table_template (d) { index_1 ("2, 1"); }
cell (c) { pin (Q) { timing () { related_pin : "A"; cell_rise (d) { values ("1, 2"); } } } } }
