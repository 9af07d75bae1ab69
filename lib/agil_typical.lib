/*
 agil_typical: the AGIL CML cells at the typical corner of specification 2.2
 (hbt_typ, res_typ, cap_typ, 27 C, VEE -3.3 V).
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
      capacitance : 9.4938;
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
            "8.6249, 9.9993, 12.2896, 16.8455, 30.0693", \
            "8.3538, 9.7035, 11.9412, 16.4350, 29.8900", \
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
            "6.8755, 7.4349, 8.4425, 10.6108, 17.2597", \
            "7.2512, 7.7869, 8.6802, 10.4977, 16.9122", \
            "7.4472, 8.0306, 8.9899, 10.8905, 16.7648", \
            "7.4742, 8.1066, 9.1323, 11.1259, 16.9814" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.3520, 7.9821, 9.0591, 11.2585, 17.9045", \
            "6.9874, 7.5429, 8.5396, 10.6908, 17.3330", \
            "7.3527, 7.8871, 8.7759, 10.5890, 16.9854", \
            "7.5437, 8.1242, 9.0806, 10.9770, 16.8416", \
            "7.5653, 8.1946, 9.2171, 11.2064, 17.0566" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.8206, 10.1374, 12.3546, 16.8250, 30.1437", \
            "8.1012, 9.4351, 11.6908, 16.2683, 29.9103", \
            "7.6149, 8.8360, 11.0551, 15.6142, 29.2571", \
            "8.4256, 9.3007, 10.9365, 15.2718, 28.8714", \
            "9.2925, 10.1991, 11.7626, 15.2069, 28.6321" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.8377, 10.1479, 12.3562, 16.8129, 30.1266", \
            "8.1318, 9.4574, 11.7059, 16.2658, 29.8863", \
            "7.6743, 8.8732, 11.0722, 15.6172, 29.2445", \
            "8.4663, 9.3333, 10.9661, 15.2781, 28.8651", \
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
    cell_leakage_power : 6390.93;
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
      capacitance : 7.8280;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK_P";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "11.3281" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "13.6719" \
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
            "1.9531" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 7.9254;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 21.9357;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 20.6686;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 20.6793;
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
            "8.4441, 9.0508, 10.0706, 12.1393, 18.5630", \
            "8.1804, 8.7539, 9.7314, 11.7357, 18.0365", \
            "8.5617, 9.0825, 9.9394, 11.7200, 17.7454", \
            "8.8522, 9.4092, 10.3209, 12.1131, 17.6914", \
            "8.9396, 9.5339, 10.5005, 12.3831, 17.9288" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "8.5342, 9.1438, 10.1563, 12.1960, 18.5195", \
            "8.2998, 8.8764, 9.8433, 11.8084, 18.0078", \
            "8.6776, 9.2056, 10.0686, 11.8276, 17.7266", \
            "8.9546, 9.5177, 10.4306, 12.2045, 17.6729", \
            "9.0307, 9.6292, 10.5961, 12.4606, 17.9209" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.9422, 10.1206, 12.1883, 16.5785, 30.0797", \
            "8.4161, 9.5432, 11.5719, 16.0012, 29.7614", \
            "8.1298, 9.1056, 10.9387, 15.1744, 29.0641", \
            "8.6634, 9.4077, 10.9109, 14.8100, 28.5861", \
            "9.4615, 10.2560, 11.6449, 14.8813, 28.2727" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.9393, 10.0617, 12.0460, 16.3449, 29.8667", \
            "8.4459, 9.5153, 11.4583, 15.7813, 29.5469", \
            "8.2187, 9.1249, 10.8602, 14.9799, 28.8758", \
            "8.7514, 9.4548, 10.8655, 14.6023, 28.3954", \
            "9.5329, 10.2862, 11.6115, 14.7127, 28.0789" \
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
