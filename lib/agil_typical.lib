/*
 agil_typical: the AGIL CML cells at the typical corner of specification 2.2
 (hbt_typ, res_typ, cap_typ, 27 C, VEE -3.3 V).
 Written by liberty/write.py in make (commit 143535a219cf) from benches/char.py on each cell's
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
    cell_leakage_power : 3202.73;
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
      capacitance : 7.7688;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK_P";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          values ( \
            "8.7891" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "8.5938" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-2.3438" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-1.7578" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 7.9916;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 7.1629;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 7.7052;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 9.3710;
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
            "4.5251, 5.2304, 6.4167, 8.7142, 15.3698", \
            "4.5374, 5.0488, 6.0287, 8.3131, 15.0245", \
            "5.1382, 5.6922, 6.6160, 8.4885, 14.9134", \
            "5.5040, 6.0838, 7.0366, 8.9379, 14.8539", \
            "5.7423, 6.3536, 7.3449, 9.2821, 15.1471" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "4.6587, 5.3391, 6.4976, 8.7802, 15.4277", \
            "4.7632, 5.2870, 6.2782, 8.5272, 15.2049", \
            "5.6162, 6.1688, 7.0901, 8.9463, 15.3805", \
            "6.2253, 6.8043, 7.7555, 9.6527, 15.5975", \
            "6.7049, 7.3161, 8.3069, 10.2420, 16.0763" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "8.7233, 10.0926, 12.3752, 16.9192, 30.1522", \
            "8.3601, 9.7180, 11.9605, 16.4588, 29.9361", \
            "8.3419, 9.6660, 11.9471, 16.3421, 29.5164", \
            "9.6485, 10.5255, 12.1294, 16.4857, 29.4000", \
            "10.9993, 11.8219, 13.3072, 16.7485, 29.4572" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.6077, 9.9700, 12.2398, 16.7636, 29.9964", \
            "8.3402, 9.6833, 11.9052, 16.3725, 29.8111", \
            "8.4942, 9.8022, 12.0132, 16.3502, 29.4558", \
            "9.7081, 10.5736, 12.2946, 16.5782, 29.3883", \
            "11.0550, 11.8776, 13.3642, 16.9437, 29.4927" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "7.5955, 8.2320, 9.3150, 11.5172, 18.1588", \
            "7.1958, 7.7644, 8.7790, 10.9444, 17.5802", \
            "7.5589, 8.0926, 8.9799, 10.8004, 17.2202", \
            "7.7630, 8.3413, 9.2938, 11.1844, 17.0567", \
            "7.7884, 8.4130, 9.4293, 11.4111, 17.2477" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "7.5759, 8.2049, 9.2760, 11.4682, 18.1038", \
            "7.1946, 7.7567, 8.7548, 10.8962, 17.5242", \
            "7.5436, 8.0760, 8.9590, 10.7738, 17.1647", \
            "7.7376, 8.3146, 9.2644, 11.1502, 17.0083", \
            "7.7532, 8.3768, 9.3912, 11.3701, 17.2026" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9.0088, 10.3082, 12.4997, 16.9286, 30.1927", \
            "8.2969, 9.6197, 11.8569, 16.3981, 29.9622", \
            "7.7211, 8.9618, 11.1768, 15.7142, 29.3037", \
            "8.4324, 9.3024, 10.9739, 15.3336, 28.8940", \
            "9.2828, 10.1810, 11.7367, 15.2068, 28.6275" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "8.9109, 10.2000, 12.3781, 16.7923, 30.0530", \
            "8.2301, 9.5372, 11.7519, 16.2697, 29.8135", \
            "7.7103, 8.9021, 11.0839, 15.5954, 29.1679", \
            "8.4358, 9.2903, 10.9243, 15.2199, 28.7667", \
            "9.2642, 10.1517, 11.6923, 15.1225, 28.5062" \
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
    cell_leakage_power : 6382.62;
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
      capacitance : 7.7484;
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
            "10.1562" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "2.3438" \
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
      capacitance : 7.8262;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 23.9239;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 24.5487;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 20.5716;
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
            "9.0013, 9.6075, 10.6103, 12.6186, 18.8861", \
            "8.6376, 9.2192, 10.1855, 12.1190, 18.2088", \
            "8.9115, 9.4251, 10.2711, 12.0134, 17.7815", \
            "9.2072, 9.7481, 10.6290, 12.3512, 17.6923", \
            "9.3138, 9.8813, 10.8055, 12.6082, 17.9310" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "8.7822, 9.3977, 10.4125, 12.4433, 18.7644", \
            "8.4096, 8.9900, 9.9589, 11.9077, 18.0607", \
            "8.7006, 9.2159, 10.0611, 11.7931, 17.5950", \
            "8.9894, 9.5370, 10.4259, 12.1549, 17.4985", \
            "9.0852, 9.6631, 10.6005, 12.4180, 17.7540" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "9.4226, 10.5270, 12.4955, 16.7728, 30.2035", \
            "8.8499, 9.8861, 11.7865, 16.0772, 29.7937", \
            "8.5275, 9.3909, 11.0352, 15.0312, 28.9454", \
            "8.9456, 9.6131, 10.9816, 14.5627, 28.3086", \
            "9.7007, 10.4023, 11.6548, 14.6485, 27.8517" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "9.4318, 10.5577, 12.5513, 16.8438, 30.2212", \
            "8.7739, 9.8365, 11.7764, 16.1083, 29.8012", \
            "8.4140, 9.2892, 10.9637, 15.0168, 28.9232", \
            "8.9327, 9.5939, 10.9392, 14.5259, 28.2793", \
            "9.7354, 10.4322, 11.6737, 14.6190, 27.8163" \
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
