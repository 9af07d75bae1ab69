/*
 agil_typical: the AGIL CML cells at the typical corner of specification 2.2
 (hbt_typ, res_typ, cap_typ, 27 C, VEE -3.3 V).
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
library (agil_typical) {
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
  nom_temperature : 27;
  nom_voltage : -3.3;
  voltage_map (GND, 0);
  voltage_map (VEE, -3.3);
  operating_conditions (typical) {
    process : 1;
    temperature : 27;
    voltage : -3.3;
  }
  default_operating_conditions : typical;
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
    cell_leakage_power : 3204.45;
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
      capacitance : 7.7609;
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
            "8.7891" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-3.1250" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-2.5391" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 7.9375;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 7.1705;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 7.6643;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 9.4935;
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
            "4.4968, 5.2017, 6.3802, 8.6607, 15.3031", \
            "4.5250, 5.0430, 6.0384, 8.3206, 15.0001", \
            "5.0526, 5.6100, 6.5422, 8.4431, 14.8738", \
            "5.3597, 5.9406, 6.8964, 8.8132, 14.7852", \
            "5.5478, 6.1590, 7.1516, 9.0971, 15.0128" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.6875, 5.3739, 6.5310, 8.8028, 15.4400", \
            "4.8268, 5.3676, 6.3887, 8.6503, 15.3049", \
            "5.6983, 6.2532, 7.1825, 9.0575, 15.5318", \
            "6.3260, 6.9067, 7.8619, 9.7740, 15.7857", \
            "6.8316, 7.4437, 8.4374, 10.3824, 16.2578" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.6248, 9.9993, 12.2896, 16.8455, 30.0693", \
            "8.3537, 9.7035, 11.9412, 16.4350, 29.8900", \
            "8.3926, 9.7161, 11.9671, 16.3463, 29.5120", \
            "9.6426, 10.5515, 12.1906, 16.5171, 29.4142", \
            "10.9539, 11.8018, 13.3276, 16.8180, 29.4852" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.6456, 10.0136, 12.2907, 16.8205, 30.0404", \
            "8.4327, 9.7689, 11.9907, 16.4646, 29.8974", \
            "8.5881, 9.9128, 12.1047, 16.4387, 29.5541", \
            "9.6986, 10.5797, 12.3961, 16.6713, 29.4860", \
            "11.0124, 11.8572, 13.3789, 17.0557, 29.5880" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "7.2495, 7.8872, 8.9736, 11.1804, 17.8311", \
            "6.8755, 7.4349, 8.4425, 10.6107, 17.2597", \
            "7.2512, 7.7869, 8.6802, 10.4977, 16.9122", \
            "7.4472, 8.0306, 8.9899, 10.8905, 16.7647", \
            "7.4742, 8.1066, 9.1323, 11.1259, 16.9814" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.3520, 7.9821, 9.0591, 11.2585, 17.9045", \
            "6.9874, 7.5429, 8.5396, 10.6908, 17.3330", \
            "7.3527, 7.8871, 8.7759, 10.5890, 16.9853", \
            "7.5437, 8.1242, 9.0806, 10.9770, 16.8415", \
            "7.5653, 8.1946, 9.2171, 11.2064, 17.0565" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.8206, 10.1374, 12.3546, 16.8250, 30.1437", \
            "8.1011, 9.4351, 11.6907, 16.2683, 29.9103", \
            "7.6149, 8.8360, 11.0551, 15.6142, 29.2571", \
            "8.4256, 9.3007, 10.9365, 15.2718, 28.8714", \
            "9.2925, 10.1991, 11.7626, 15.2069, 28.6320" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.8377, 10.1479, 12.3562, 16.8129, 30.1266", \
            "8.1318, 9.4574, 11.7058, 16.2658, 29.8863", \
            "7.6742, 8.8731, 11.0722, 15.6171, 29.2445", \
            "8.4663, 9.3333, 10.9660, 15.2780, 28.8650", \
            "9.3211, 10.2237, 11.7819, 15.2210, 28.6289" \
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
    cell_leakage_power : 6390.73;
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
      capacitance : 7.7158;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK_P";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "12.6953" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "11.5234" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "2.1484" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "2.3438" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 7.8504;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 21.8352;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 20.7221;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 20.6110;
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
            "8.5288, 9.1451, 10.1691, 12.2233, 18.5619", \
            "8.2667, 8.8581, 9.8500, 11.8461, 18.0577", \
            "8.5792, 9.1148, 9.9928, 11.7966, 17.7475", \
            "8.8002, 9.3663, 10.2911, 12.0970, 17.6480", \
            "8.8303, 9.4289, 10.4009, 12.2870, 17.8198" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "8.4167, 9.0353, 10.0666, 12.1285, 18.4705", \
            "8.1540, 8.7430, 9.7334, 11.7321, 17.9525", \
            "8.4733, 9.0113, 9.8908, 11.6847, 17.6259", \
            "8.6871, 9.2590, 10.1887, 11.9984, 17.5289", \
            "8.7103, 9.3166, 10.2971, 12.1901, 17.7159" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9.1403, 10.2736, 12.2658, 16.5321, 29.9301", \
            "8.6757, 9.7575, 11.7020, 15.9887, 29.6228", \
            "8.4266, 9.3725, 11.1257, 15.1988, 28.9460", \
            "8.8864, 9.6275, 11.1024, 14.8477, 28.4599", \
            "9.6387, 10.4170, 11.7806, 14.9426, 28.1288" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.1821, 10.3129, 12.2991, 16.5507, 29.9353", \
            "8.6761, 9.7594, 11.7027, 15.9804, 29.6175", \
            "8.4326, 9.3669, 11.1138, 15.1769, 28.9286", \
            "8.9637, 9.6919, 11.1333, 14.8368, 28.4450", \
            "9.7481, 10.5132, 11.8565, 14.9613, 28.1182" \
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
