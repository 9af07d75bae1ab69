/*
 agil_slow: the AGIL CML cells at the slow corner of specification 2.2
 (hbt_wcs, res_wcs, cap_wcs, 125 C, VEE -2.5 V).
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
    cell_leakage_power : 2395.01;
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
      capacitance : 9.3099;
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
            "8.7891" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          values ( \
            "-2.7344" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "-2.1484" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 9.5267;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 8.5085;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 8.8166;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 11.6040;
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
            "5.8494, 6.5823, 7.8209, 10.2752, 17.3837", \
            "5.7210, 6.3395, 7.4655, 9.8996, 17.0524", \
            "6.4194, 7.0171, 8.0069, 9.9770, 16.9500", \
            "6.8720, 7.5050, 8.5383, 10.5758, 16.9529", \
            "7.1793, 7.8482, 8.9312, 11.0300, 17.2294" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "5.9843, 6.7042, 7.9222, 10.3553, 17.4505", \
            "5.9449, 6.5687, 7.6901, 10.0892, 17.2032", \
            "6.8446, 7.4429, 8.4304, 10.4127, 17.3461", \
            "7.5171, 8.1489, 9.1816, 11.2175, 17.5953", \
            "8.0430, 8.7110, 9.7934, 11.8901, 18.0271" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.5637, 11.9962, 14.3880, 19.1711, 33.1789", \
            "10.1774, 11.6027, 13.9715, 18.7394, 32.9929", \
            "10.4007, 11.8109, 14.1311, 18.7272, 32.5532", \
            "11.5702, 12.5103, 14.6003, 19.1021, 32.5083", \
            "13.3678, 14.2035, 15.6756, 19.6951, 32.7016" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.4335, 11.8611, 14.2403, 19.0060, 33.0059", \
            "10.1200, 11.5343, 13.8855, 18.6289, 32.8402", \
            "10.5222, 11.8870, 14.1590, 18.7079, 32.4705", \
            "11.6291, 12.6477, 14.7440, 19.1561, 32.4745", \
            "13.4373, 14.2717, 15.7490, 19.8311, 32.7147" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template) {
          values ( \
            "9.9688, 10.6468, 11.7951, 14.1411, 21.2236", \
            "9.5852, 10.2280, 11.3327, 13.6349, 20.6892", \
            "9.7577, 10.3300, 11.2971, 13.3700, 20.2696", \
            "10.0048, 10.6306, 11.6539, 13.6634, 20.0668", \
            "10.0409, 10.7195, 11.8201, 13.9502, 20.1143" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "9.9312, 10.6034, 11.7436, 14.0756, 21.1490", \
            "9.5577, 10.1958, 11.2889, 13.5725, 20.6148", \
            "9.7239, 10.2984, 11.2651, 13.3245, 20.1957", \
            "9.9571, 10.5837, 11.6064, 13.6134, 19.9981", \
            "9.9810, 10.6602, 11.7605, 13.8900, 20.0547" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "10.8478, 12.2035, 14.4977, 19.1690, 33.2154", \
            "10.2915, 11.6624, 13.9907, 18.7428, 32.9813", \
            "9.7259, 11.0337, 13.3102, 18.0280, 32.3454", \
            "10.1000, 11.1102, 13.1229, 17.7045, 31.8900", \
            "11.2165, 12.0971, 13.6534, 17.6606, 31.6628" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "10.7547, 12.0981, 14.3779, 19.0313, 33.0673", \
            "10.2225, 11.5756, 13.8833, 18.6095, 32.8294", \
            "9.7065, 10.9824, 13.2271, 17.9145, 32.2056", \
            "10.1335, 11.1114, 13.0691, 17.6001, 31.7606", \
            "11.2298, 12.1002, 13.6352, 17.5742, 31.5422" \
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
    cell_leakage_power : 4761.87;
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
      capacitance : 9.2602;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK_P";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "16.0156" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "13.2812" \
          );
        }
      }
      timing () {
        related_pin : "CLK_P";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "3.1250" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "4.1016" \
          );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 9.3552;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (CLK_P) {
      direction : input;
      clock : true;
      capacitance : 26.6361;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 27.3676;
      related_power_pin : "GND";
      related_ground_pin : "VEE";
    }
    pin (VB) {
      direction : input;
      capacitance : 25.1549;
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
            "11.6800, 12.3486, 13.4517, 15.6396, 22.2668", \
            "11.3736, 12.0285, 13.1085, 15.2463, 21.7309", \
            "11.4513, 12.0592, 13.0693, 15.1027, 21.3433", \
            "11.7572, 12.3650, 13.3468, 15.2509, 21.1860", \
            "11.8623, 12.5005, 13.5313, 15.5132, 21.2235" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "11.3692, 12.0424, 13.1544, 15.3590, 22.0409", \
            "11.0410, 11.6966, 12.7781, 14.9270, 21.4689", \
            "11.1222, 11.7224, 12.7204, 14.7412, 21.0230", \
            "11.4319, 12.0428, 13.0270, 14.9272, 20.8637", \
            "11.5319, 12.1792, 13.2206, 15.2142, 20.9371" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "11.5849, 12.7134, 14.7098, 19.0684, 33.1213", \
            "11.2352, 12.3200, 14.2588, 18.5705, 32.7395", \
            "10.9726, 11.9195, 13.6633, 17.7260, 31.9708", \
            "11.2194, 12.0403, 13.5954, 17.3258, 31.2663", \
            "12.0018, 12.6876, 14.0074, 17.3740, 30.8021" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "11.5048, 12.6534, 14.6805, 19.0797, 33.1357", \
            "11.0651, 12.1749, 14.1533, 18.5278, 32.7391", \
            "10.7231, 11.6930, 13.4745, 17.6053, 31.9225", \
            "11.0607, 11.8762, 13.4377, 17.2041, 31.2121", \
            "11.9815, 12.6645, 13.9664, 17.3043, 30.7668" \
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
