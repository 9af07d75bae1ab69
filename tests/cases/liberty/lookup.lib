/* tests/test_liberty.py: a 2 x 2 table for the bilinear lookup and its extrapolation */
library (t) { lu_table_template (d) { variable_1 : input_net_transition;
  variable_2 : total_output_net_capacitance; index_1 ("1, 3"); index_2 ("10, 20"); }
  cell (c) { pin (Q) { timing () { related_pin : "A";
    cell_rise (d) { values ("1, 2", "3, 5"); } } } } }
