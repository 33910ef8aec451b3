  cell (iltri_inv_x4) {
    area : 14.5152;
    cell_leakage_power : 1213.55;
    leakage_power () {
      value : 1899.95;
      when : "A";
    }
    leakage_power () {
      value : 527.145;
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
      capacitance : 0.0112864;
      rise_capacitance : 0.011282;
      fall_capacitance : 0.0112907;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.022428, 0.0496237, 0.0948663, 0.141553, 0.21922", \
            "0.042225, 0.0857369, 0.137478, 0.185629, 0.263957", \
            "0.0678479, 0.149545, 0.233802, 0.29828, 0.389299", \
            "0.0844397, 0.201378, 0.320456, 0.407923, 0.523193", \
            "0.10158, 0.265541, 0.438642, 0.565339, 0.727122" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0216051, 0.0455989, 0.0839697, 0.123609, 0.189589", \
            "0.041871, 0.082568, 0.13002, 0.172377, 0.239636", \
            "0.0706312, 0.147141, 0.225401, 0.285625, 0.369359", \
            "0.0922536, 0.201759, 0.31331, 0.39582, 0.504557", \
            "0.119748, 0.27446, 0.436296, 0.554956, 0.707103" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0133042, 0.0465737, 0.110232, 0.176904, 0.288065", \
            "0.0280064, 0.0612831, 0.117909, 0.180819, 0.28944", \
            "0.0608134, 0.111279, 0.172809, 0.229386, 0.325465", \
            "0.0926681, 0.16576, 0.241365, 0.302682, 0.397342", \
            "0.144355, 0.250442, 0.357577, 0.436167, 0.544217" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0110266, 0.0372326, 0.0875755, 0.14065, 0.229243", \
            "0.0253829, 0.0543739, 0.0996043, 0.148319, 0.232897", \
            "0.0568047, 0.102615, 0.156096, 0.204017, 0.280805", \
            "0.0880344, 0.154315, 0.222279, 0.276894, 0.357807", \
            "0.138949, 0.236875, 0.333039, 0.4038, 0.500182" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00398765, 0.00497338, 0.00526798, 0.00532143, 0.00533717", \
            "0.00374514, 0.00414328, 0.00454896, 0.00476427, 0.00494725", \
            "0.00471299, 0.00433131, 0.00435186, 0.00444092, 0.00458258", \
            "0.00649071, 0.00539949, 0.00492708, 0.00477601, 0.00471449", \
            "0.0104764, 0.00828694, 0.00696935, 0.00634912, 0.00582748" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00401301, 0.00504328, 0.00523314, 0.00526252, 0.0052718", \
            "0.00364732, 0.00415541, 0.00460566, 0.00481237, 0.0049721", \
            "0.00463055, 0.00429457, 0.00440818, 0.00452666, 0.00465901", \
            "0.00643108, 0.00540572, 0.00495634, 0.00483122, 0.00479666", \
            "0.0104325, 0.00841655, 0.00711056, 0.00648994, 0.00597478" \
          );
        }
      }
    }
  }
