/*
 agil_slow: the AGIL CML cells at the slow corner of specification 2.2
 (hbt_wcs, res_wcs, cap_wcs, 125 C, VEE -2.5 V).
 Written by liberty/write.py in make (commit 7e4a42ff9baa with uncommitted changes) from benches/char.py on each cell's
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
      capacitance : 11.7233;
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
            "10.1977, 11.6100, 13.9650, 18.7187, 32.9293", \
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
            "9.3895, 9.9603, 10.9221, 12.9808, 19.8873", \
            "9.6202, 10.2517, 11.2826, 13.3057, 19.7024", \
            "9.6537, 10.3404, 11.4513, 13.5978, 19.7799" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "9.6534, 10.3258, 11.4704, 13.8112, 20.8959", \
            "9.2918, 9.9268, 11.0205, 13.3128, 20.3709", \
            "9.4901, 10.0626, 11.0253, 13.0795, 19.9646", \
            "9.7159, 10.3461, 11.3754, 13.3957, 19.7820", \
            "9.7420, 10.4274, 11.5370, 13.6805, 19.8614" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.6468, 12.0211, 14.3419, 19.0569, 33.1774", \
            "10.0714, 11.4580, 13.8118, 18.6083, 32.9394", \
            "9.5690, 10.8797, 13.1662, 17.9129, 32.2978", \
            "10.0742, 11.0613, 13.0473, 17.6299, 31.8713", \
            "11.2382, 12.1275, 13.6785, 17.6436, 31.6753" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.6691, 12.0358, 14.3484, 19.0506, 33.1566", \
            "10.1083, 11.4865, 13.8283, 18.6092, 32.9164", \
            "9.6284, 10.9233, 13.1948, 17.9237, 32.2860", \
            "10.1372, 11.1186, 13.0848, 17.6459, 31.8665", \
            "11.2827, 12.1701, 13.7169, 17.6664, 31.6751" \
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
    cell_leakage_power : 4767.31;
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
      capacitance : 9.3402;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK_P";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "16.4062" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "16.9922" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "3.3203" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "2.9297" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 9.4511;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 24.6403;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 23.4189;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 25.1869;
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
            "11.0687, 11.7338, 12.8458, 15.0770, 21.8685", \
            "10.8353, 11.4843, 12.5684, 14.7532, 21.4287", \
            "11.0276, 11.6275, 12.6326, 14.6967, 21.1554", \
            "11.3544, 11.9738, 12.9775, 14.9271, 21.0546", \
            "11.4481, 12.1069, 13.1709, 15.2188, 21.1215" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "11.1181, 11.7883, 12.9007, 15.1166, 21.8221", \
            "10.9020, 11.5559, 12.6407, 14.8038, 21.3916", \
            "11.1074, 11.7181, 12.7321, 14.7743, 21.1251", \
            "11.4159, 12.0470, 13.0613, 15.0074, 21.0264", \
            "11.4970, 12.1660, 13.2391, 15.2830, 21.1062" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.0142, 12.2182, 14.3233, 18.8269, 33.0152", \
            "10.6875, 11.8538, 13.9143, 18.3956, 32.7019", \
            "10.4680, 11.5146, 13.4067, 17.6872, 32.0522", \
            "10.7831, 11.6780, 13.3821, 17.3871, 31.4996", \
            "11.6724, 12.4348, 13.8616, 17.4751, 31.1835" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.0689, 12.2260, 14.2582, 18.6653, 32.8274", \
            "10.7467, 11.8664, 13.8546, 18.2357, 32.5129", \
            "10.5699, 11.5622, 13.3788, 17.5556, 31.8825", \
            "10.9386, 11.7797, 13.3877, 17.2638, 31.3386", \
            "11.8369, 12.5630, 13.9177, 17.3731, 31.0176" \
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
