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
            "0.0105696, 0.0115562, 0.0118519, 0.0119059, 0.011921", \
            "0.0103299, 0.0107239, 0.0111313, 0.0113476, 0.0115312", \
            "0.0112979, 0.0109159, 0.0109369, 0.0110268, 0.0111694", \
            "0.0130756, 0.0119843, 0.011512, 0.0113616, 0.0113", \
            "0.0170607, 0.0148718, 0.0135543, 0.0129341, 0.0124124" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "-0.00257001, -0.00154066, -0.00135157, -0.00132152, -0.00131172", \
            "-0.00293734, -0.00242477, -0.00197698, -0.00177134, -0.00161229", \
            "-0.00195434, -0.00228993, -0.00221494, -0.00209235, -0.0019288", \
            "-0.000153469, -0.00117909, -0.00162648, -0.00175424, -0.00178842", \
            "0.00385059, 0.00183218, 0.00052563, -9.51345e-05, -0.000610296" \
          );
        }
      }
    }
  }
