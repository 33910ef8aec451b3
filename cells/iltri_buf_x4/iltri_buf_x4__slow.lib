  cell (iltri_buf_x4) {
    area : 16.9344;
    cell_leakage_power : 1517.01;
    leakage_power () {
      value : 1002.15;
      when : "A";
    }
    leakage_power () {
      value : 2031.88;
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
      capacitance : 0.00331955;
      rise_capacitance : 0.00331836;
      fall_capacitance : 0.00332073;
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
            "0.0941984, 0.127729, 0.174875, 0.222088, 0.300121", \
            "0.138319, 0.17271, 0.219829, 0.267022, 0.345064", \
            "0.227142, 0.267289, 0.316308, 0.36315, 0.440971", \
            "0.306306, 0.354041, 0.405698, 0.452919, 0.530165", \
            "0.415563, 0.474641, 0.533582, 0.582175, 0.658954" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.10348, 0.138331, 0.182206, 0.223526, 0.290486", \
            "0.144831, 0.180036, 0.224023, 0.265389, 0.332378", \
            "0.234531, 0.273985, 0.320369, 0.362247, 0.429183", \
            "0.313683, 0.359496, 0.408856, 0.451642, 0.51877", \
            "0.418535, 0.474252, 0.530504, 0.575578, 0.643517" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0263639, 0.0567542, 0.117543, 0.183341, 0.294118", \
            "0.0291039, 0.0587255, 0.118207, 0.183613, 0.294229", \
            "0.0423927, 0.0687124, 0.124572, 0.187126, 0.295891", \
            "0.0581387, 0.0834142, 0.134151, 0.193309, 0.299216", \
            "0.0836931, 0.110418, 0.153874, 0.206875, 0.307003" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0300161, 0.0568771, 0.104596, 0.155791, 0.242912", \
            "0.0314809, 0.0581957, 0.105163, 0.156058, 0.243008", \
            "0.0435728, 0.0675584, 0.112814, 0.161104, 0.245671", \
            "0.0598571, 0.0822547, 0.123532, 0.169082, 0.250783", \
            "0.0867308, 0.109369, 0.14565, 0.18625, 0.262112" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.010175, 0.0108651, 0.011329, 0.0114955, 0.0116089", \
            "0.00991192, 0.0104155, 0.0108492, 0.0110592, 0.0112266", \
            "0.0100515, 0.0101993, 0.0106656, 0.0108475, 0.0111154", \
            "0.0106632, 0.0104278, 0.0106875, 0.0109782, 0.0111931", \
            "0.0122322, 0.0112915, 0.0113052, 0.0113994, 0.011543" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0138784, 0.0145988, 0.0150509, 0.015205, 0.0153095", \
            "0.0136183, 0.0141549, 0.0146108, 0.014807, 0.0149553", \
            "0.0138272, 0.0139377, 0.0143253, 0.0145365, 0.0147323", \
            "0.0145288, 0.0141756, 0.0144165, 0.0146012, 0.0147998", \
            "0.0162106, 0.0150768, 0.0150612, 0.0151665, 0.0153233" \
          );
        }
      }
    }
  }
