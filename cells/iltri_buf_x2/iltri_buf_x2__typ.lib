  cell (iltri_buf_x2) {
    area : 12.096;
    cell_leakage_power : 173.994;
    leakage_power () {
      value : 153.477;
      when : "A";
    }
    leakage_power () {
      value : 194.51;
      when : "!A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00336049;
      rise_capacitance : 0.00335912;
      fall_capacitance : 0.00336186;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.047969, 0.0824331, 0.139948, 0.199518, 0.298671", \
            "0.0797391, 0.115528, 0.173014, 0.23262, 0.331777", \
            "0.130964, 0.171901, 0.228913, 0.288504, 0.387527", \
            "0.172494, 0.220139, 0.278304, 0.337289, 0.43603", \
            "0.227896, 0.286294, 0.34706, 0.40598, 0.50439" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.05181, 0.0830447, 0.129473, 0.177023, 0.256026", \
            "0.0833655, 0.116225, 0.162876, 0.210451, 0.28945", \
            "0.133419, 0.171719, 0.220054, 0.267649, 0.346568", \
            "0.171507, 0.216174, 0.265835, 0.313415, 0.392129", \
            "0.218817, 0.273268, 0.326872, 0.375029, 0.453539" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.012591, 0.0549341, 0.137302, 0.22358, 0.367424", \
            "0.0161575, 0.0562377, 0.13767, 0.223774, 0.367515", \
            "0.0259297, 0.0612528, 0.140089, 0.225406, 0.368536", \
            "0.0355718, 0.0684799, 0.143334, 0.226856, 0.369445", \
            "0.0502457, 0.0837541, 0.15105, 0.231111, 0.371691" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0133068, 0.0448964, 0.105084, 0.168926, 0.275684", \
            "0.0163293, 0.0468237, 0.105714, 0.169225, 0.275808", \
            "0.0262877, 0.0536329, 0.110475, 0.172404, 0.277555", \
            "0.0363161, 0.0622433, 0.115679, 0.1753, 0.279177", \
            "0.0515587, 0.078297, 0.125412, 0.181935, 0.282955" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00861194, 0.00931024, 0.00950266, 0.00954569, 0.00956942", \
            "0.00830957, 0.00880234, 0.00906302, 0.00916061, 0.00922669", \
            "0.00884287, 0.00900349, 0.00921388, 0.00934148, 0.00944192", \
            "0.0100206, 0.00985235, 0.0100316, 0.010145, 0.0102529", \
            "0.0127613, 0.0120295, 0.0121062, 0.0121881, 0.0122775" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00838336, 0.00910839, 0.0092676, 0.00930545, 0.00932755", \
            "0.00813869, 0.00869318, 0.00894577, 0.00902784, 0.00908189", \
            "0.008781, 0.00895279, 0.00946404, 0.00932379, 0.00940896", \
            "0.0100742, 0.00985018, 0.0102914, 0.0102235, 0.0103304", \
            "0.0129742, 0.0121028, 0.0124014, 0.0123129, 0.0124161" \
          );
        }
      }
    }
  }
