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
            "0.0941984, 0.12773, 0.174875, 0.222089, 0.300122", \
            "0.138319, 0.17271, 0.219829, 0.267022, 0.345064", \
            "0.227142, 0.267289, 0.316309, 0.36315, 0.440971", \
            "0.306306, 0.354041, 0.405698, 0.45292, 0.530167", \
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
            "0.0263639, 0.0567546, 0.117543, 0.183341, 0.294118", \
            "0.0291039, 0.0587255, 0.118207, 0.183613, 0.294229", \
            "0.0423927, 0.0687124, 0.124572, 0.187126, 0.295891", \
            "0.0581387, 0.0834142, 0.134151, 0.19331, 0.299217", \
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
            "0.0121103, 0.0128006, 0.0132647, 0.0134311, 0.0135438", \
            "0.0118481, 0.0123493, 0.0127836, 0.0129936, 0.0131607", \
            "0.0119875, 0.0121352, 0.0124474, 0.0126338, 0.0128341", \
            "0.0125992, 0.012364, 0.0125811, 0.0127404, 0.0129216", \
            "0.0141673, 0.0132274, 0.013241, 0.0133352, 0.0134792" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0119429, 0.0126633, 0.0131152, 0.0132694, 0.013374", \
            "0.0116821, 0.0122204, 0.0126758, 0.0128716, 0.0130207", \
            "0.0118912, 0.0120019, 0.0125529, 0.0126657, 0.0128061", \
            "0.0125926, 0.0122394, 0.0125434, 0.0127239, 0.0128665", \
            "0.0142746, 0.0131406, 0.0132022, 0.0132793, 0.0133873" \
          );
        }
      }
    }
  }
