/*
 agil_slow: the AGIL CML cells at the slow corner of specification 2.2
 (hbt_wcs, res_wcs, cap_wcs, 125 C, VEE -2.5 V).
 Written by liberty/write.py in make (commit 8d5a4e0e02e5 with uncommitted changes) from benches/char.py on each cell's
 extracted netlist (klayout-pex 2.5D with the wire resistance of checks/rnet.py).
 Differential convention: every pin pair X_P/X_N is one logic signal, high when
 X_P is above X_N. Timing arcs, setup and hold are written on the P pins (Q_P, D_P,
 CLK_P); each N pin is declared the complement of its P pin (inputs: the P pin's
 complementary_pin; outputs: function IQN) and switches at the same instants with
 rise and fall exchanged. Every time is measured on the differential P - N:
 delays from the input's 50 % to the output's 50 %,
 transitions 20 % to 80 % of the differential swing between its settled levels.
 Loads (index_2, fF) are per leg: the same capacitance on Q_P and on Q_N; an input
 pin's capacitance is per leg with both legs switching in antiphase.
 Index values: input transition 2.0000, 5.0000, 10.0000, 15.0000, 20.0000 ps (0.1, 0.25, 0.5, 0.75, 1 x the
 block's max_transition of spec.yaml 6.3), load 2.0000, 5.0000, 10.0000, 20.0000, 50.0000 fF (0.04, 0.1, 0.2, 0.4, 1 x
 its max_capacitance): the last index is the limit, the smallest lie below what the
 cells drive and present.
 Setup and hold: D and CLK transitions 10.0000 ps, output load 10.0000 fF;
 a time passes when Q takes its value no later than 1.1 x its delay with D
 long before the edge (benches/char.py states each criterion). The latch's are
 against its closing (falling) edge.
 cell_leakage_power: the greatest over the logic states of the VEE pin current
 times abs(VEE): a CML cell draws its tails whatever it does.
*/
library (agil_slow) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1uW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 20.0000;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : -2.5;
  voltage_map (GND, 0);
  voltage_map (VEE, -2.5);
  operating_conditions (slow) {
    process : 1;
    temperature : 125;
    voltage : -2.5;
  }
  default_operating_conditions : slow;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.0000, 5.0000, 10.0000, 15.0000, 20.0000");
    index_2 ("2.0000, 5.0000, 10.0000, 20.0000, 50.0000");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10.0000");
    index_2 ("10.0000");
  }
  cell (cml_latch) {
    area : 630.00;
    cell_leakage_power : 2396.19;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    latch (IQ, IQN) {
      data_in : "D_P";
      enable : "CLK_P";
    }
    pin (D_P) {
      direction : input;
      capacitance : 9.3015;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK_P";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "8.9844" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "8.9844" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-3.5156" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-2.9297" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 9.4721;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 8.5210;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 8.7751;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 11.7230;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (Q_P) {
      direction : output;
      function : "IQ";
      max_capacitance : 50.0000;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      timing () {
        related_pin : "D_P";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ( \
            "5.7953, 6.5278, 7.7634, 10.2066, 17.3017", \
            "5.6966, 6.3172, 7.4498, 9.8793, 17.0044", \
            "6.3370, 6.9377, 7.9354, 9.9254, 16.8949", \
            "6.7337, 7.3662, 8.4023, 10.4527, 16.8709", \
            "6.9913, 7.6599, 8.7435, 10.8486, 17.1001" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "6.0041, 6.7264, 7.9450, 10.3718, 17.4558", \
            "6.0045, 6.6412, 7.7774, 10.1843, 17.2789", \
            "6.9214, 7.5204, 8.5109, 10.5239, 17.4781", \
            "7.6149, 8.2477, 9.2828, 11.3279, 17.7656", \
            "8.1666, 8.8354, 9.9189, 12.0218, 18.1957" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.4411, 11.8817, 14.2857, 19.0862, 33.1081", \
            "10.1351, 11.5579, 13.9260, 18.6966, 32.9474", \
            "10.4188, 11.8168, 14.1213, 18.7124, 32.5435", \
            "11.5849, 12.5385, 14.6279, 19.1049, 32.5137", \
            "13.3343, 14.1948, 15.7119, 19.7259, 32.7170" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.4621, 11.8961, 14.2854, 19.0637, 33.0652", \
            "10.1977, 11.6100, 13.9650, 18.7187, 32.9292", \
            "10.6121, 11.9739, 14.2384, 18.7921, 32.5720", \
            "11.6336, 12.7065, 14.8332, 19.2357, 32.5713", \
            "13.3981, 14.2551, 15.7856, 19.9196, 32.8041" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "9.5488, 10.2263, 11.3773, 13.7285, 20.8209", \
            "9.1818, 9.8170, 10.9194, 13.2260, 20.2941", \
            "9.3895, 9.9603, 10.9221, 12.9808, 19.8872", \
            "9.6202, 10.2517, 11.2826, 13.3057, 19.7024", \
            "9.6537, 10.3404, 11.4513, 13.5978, 19.7799" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "9.6534, 10.3258, 11.4704, 13.8112, 20.8975", \
            "9.2919, 9.9268, 11.0205, 13.3128, 20.3709", \
            "9.4901, 10.0626, 11.0253, 13.0795, 19.9645", \
            "9.7159, 10.3461, 11.3754, 13.3957, 19.7819", \
            "9.7420, 10.4274, 11.5370, 13.6805, 19.8613" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.6468, 12.0211, 14.3419, 19.0569, 33.1774", \
            "10.0714, 11.4580, 13.8117, 18.6083, 32.9394", \
            "9.5689, 10.8796, 13.1661, 17.9128, 32.2978", \
            "10.0742, 11.0613, 13.0472, 17.6298, 31.8712", \
            "11.2382, 12.1275, 13.6785, 17.6435, 31.6752" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.6691, 12.0358, 14.3484, 19.0505, 33.1565", \
            "10.1083, 11.4864, 13.8283, 18.6091, 32.9163", \
            "9.6283, 10.9232, 13.1947, 17.9236, 32.2859", \
            "10.1372, 11.1186, 13.0847, 17.6458, 31.8665", \
            "11.2827, 12.1701, 13.7169, 17.6664, 31.6750" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
  }
  cell (cml_dff) {
    area : 1260.00;
    cell_leakage_power : 4767.14;
    pg_pin (GND) {
      voltage_name : GND;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      next_state : "D_P";
      clocked_on : "CLK_P";
    }
    pin (D_P) {
      direction : input;
      capacitance : 9.2265;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK_P";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "17.7734" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "14.8438" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "2.7344" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "3.3203" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 9.3758;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 24.4936;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 23.4861;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 25.0889;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (Q_P) {
      direction : output;
      function : "IQ";
      max_capacitance : 50.0000;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      timing () {
        related_pin : "CLK_P";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "11.1578, 11.8350, 12.9614, 15.1971, 21.9178", \
            "10.9278, 11.5929, 12.6964, 14.8897, 21.4943", \
            "11.0659, 11.6855, 12.7191, 14.8109, 21.2060", \
            "11.3203, 11.9546, 12.9811, 14.9586, 21.0572", \
            "11.3521, 12.0204, 13.0984, 15.1631, 21.0567" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "10.9500, 11.6275, 12.7484, 14.9861, 21.7154", \
            "10.7066, 11.3678, 12.4659, 14.6538, 21.2692", \
            "10.8531, 11.4654, 12.4863, 14.5542, 20.9455", \
            "11.1079, 11.7438, 12.7691, 14.7392, 20.8061", \
            "11.1384, 11.8124, 12.8952, 14.9626, 20.8435" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.3326, 12.4958, 14.5256, 18.8865, 32.8895", \
            "11.0519, 12.1777, 14.1607, 18.4900, 32.5859", \
            "10.8864, 11.8920, 13.7093, 17.8291, 31.9547", \
            "11.1669, 12.0478, 13.6950, 17.5405, 31.3976", \
            "11.9802, 12.7292, 14.1297, 17.6261, 31.0582" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.2663, 12.4333, 14.4700, 18.8476, 32.8772", \
            "10.9236, 12.0558, 14.0536, 18.4086, 32.5573", \
            "10.7271, 11.7378, 13.5625, 17.7059, 31.8919", \
            "11.1051, 11.9688, 13.5984, 17.4412, 31.3399", \
            "12.0265, 12.7695, 14.1432, 17.5895, 31.0218" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
  }
}
