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
            "0.0797391, 0.115528, 0.173014, 0.23262, 0.331775", \
            "0.130964, 0.171901, 0.228913, 0.288504, 0.387526", \
            "0.172494, 0.220139, 0.278304, 0.337289, 0.43603", \
            "0.227896, 0.286294, 0.34706, 0.405979, 0.50439" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.05181, 0.0830447, 0.129473, 0.177023, 0.256026", \
            "0.0833655, 0.116225, 0.162876, 0.210451, 0.28945", \
            "0.133419, 0.171719, 0.220055, 0.267649, 0.346568", \
            "0.171507, 0.216174, 0.265835, 0.313415, 0.392129", \
            "0.218817, 0.273268, 0.326872, 0.375029, 0.453539" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.012591, 0.0549341, 0.137302, 0.22358, 0.367424", \
            "0.0161575, 0.0562377, 0.13767, 0.223774, 0.367512", \
            "0.0259297, 0.0612528, 0.140089, 0.225406, 0.368536", \
            "0.0355718, 0.0684799, 0.143334, 0.226856, 0.369445", \
            "0.0502457, 0.0837542, 0.15105, 0.23111, 0.371691" \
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
            "0.00619334, 0.00689136, 0.00708372, 0.0071268, 0.0071508", \
            "0.00588956, 0.0063828, 0.00664776, 0.0067464, 0.0068136", \
            "0.00642278, 0.00658272, 0.00674676, 0.0069636, 0.0070872", \
            "0.00760068, 0.00743256, 0.00764616, 0.0078564, 0.0079764", \
            "0.0103429, 0.00960984, 0.00975852, 0.0099672, 0.0100668" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0108019, 0.0115271, 0.0116863, 0.0117239, 0.0117458", \
            "0.0105587, 0.0111079, 0.0113613, 0.0114436, 0.0114982", \
            "0.0112011, 0.0113727, 0.0116786, 0.0117904, 0.0118788", \
            "0.0124942, 0.012271, 0.0125104, 0.0126356, 0.0127397", \
            "0.0153938, 0.0145231, 0.0146374, 0.0147308, 0.0148352" \
          );
        }
      }
    }
  }
