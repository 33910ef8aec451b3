  cell (iltri_buf_x4) {
    area : 16.9344;
    cell_footprint : "buf";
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
      capacitance : 0.00332887;
      rise_capacitance : 0.00332806;
      fall_capacitance : 0.00332969;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0941782, 0.206459, 0.27423, 0.385737, 0.572669, 0.883557, 1.40091", \
            "0.138241, 0.251193, 0.318912, 0.430782, 0.617326, 0.928345, 1.44641", \
            "0.172916, 0.287749, 0.355472, 0.46714, 0.653774, 0.964361, 1.48254", \
            "0.227128, 0.346892, 0.414517, 0.525975, 0.712438, 1.0227, 1.54142", \
            "0.306134, 0.436375, 0.503759, 0.614787, 0.801003, 1.11091, 1.62865", \
            "0.415178, 0.56555, 0.63253, 0.74267, 0.92812, 1.23806, 1.75434", \
            "0.561715, 0.745329, 0.814918, 0.924163, 1.10818, 1.41678, 1.93282" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.103475, 0.20994, 0.268371, 0.363634, 0.522468, 0.786721, 1.22693", \
            "0.144797, 0.251636, 0.310067, 0.405329, 0.564199, 0.828255, 1.26841", \
            "0.179641, 0.288134, 0.346572, 0.441809, 0.600524, 0.864953, 1.30517", \
            "0.234282, 0.347529, 0.406045, 0.501286, 0.659832, 0.923831, 1.36366", \
            "0.31304, 0.436564, 0.495431, 0.590517, 0.748754, 1.01238, 1.45168", \
            "0.417466, 0.559781, 0.619701, 0.714614, 0.87254, 1.13538, 1.57414", \
            "0.549889, 0.721828, 0.785976, 0.881859, 1.03868, 1.3009, 1.73862" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.026504, 0.161679, 0.257354, 0.417082, 0.684013, 1.13054, 1.87214", \
            "0.02927, 0.161941, 0.257686, 0.417099, 0.68475, 1.13023, 1.87352", \
            "0.0337127, 0.16268, 0.258027, 0.416822, 0.68477, 1.13, 1.87088", \
            "0.0426114, 0.164928, 0.259359, 0.417762, 0.684751, 1.12985, 1.8731", \
            "0.0584953, 0.171318, 0.26293, 0.420077, 0.686066, 1.12942, 1.87379", \
            "0.0839613, 0.186542, 0.271826, 0.424382, 0.689172, 1.13277, 1.87491", \
            "0.124184, 0.22224, 0.295125, 0.437679, 0.696177, 1.13776, 1.87685" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0301345, 0.138677, 0.213834, 0.339995, 0.552373, 0.907101, 1.4978", \
            "0.0316326, 0.138949, 0.21391, 0.339996, 0.552335, 0.906892, 1.49821", \
            "0.035436, 0.139963, 0.21447, 0.340151, 0.552421, 0.907053, 1.49795", \
            "0.0439557, 0.143243, 0.216464, 0.341196, 0.552755, 0.90713, 1.49788", \
            "0.0603731, 0.151734, 0.222048, 0.34453, 0.554511, 0.907783, 1.49805", \
            "0.0872011, 0.170356, 0.234829, 0.352331, 0.55949, 0.910734, 1.49944", \
            "0.128573, 0.208125, 0.263316, 0.370798, 0.570207, 0.917752, 1.50486" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0121132, 0.0134047, 0.0135151, 0.0135907, 0.013636, 0.0136695, 0.0136931", \
            "0.0118625, 0.0129313, 0.0131187, 0.0132414, 0.0133249, 0.0133778, 0.013412", \
            "0.0118628, 0.0127442, 0.0129416, 0.013095, 0.0132121, 0.0132842, 0.0133302", \
            "0.0120243, 0.0126098, 0.0128084, 0.0129923, 0.0131394, 0.0132425, 0.0133123", \
            "0.0126344, 0.0126904, 0.0128728, 0.0130645, 0.0132375, 0.0133746, 0.0134735", \
            "0.0142604, 0.0133024, 0.0134337, 0.0136019, 0.0137745, 0.0139312, 0.0140586", \
            "0.0177268, 0.0150775, 0.0151049, 0.0151936, 0.015324, 0.015477, 0.015621" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0119531, 0.0132272, 0.0133425, 0.0134119, 0.0134587, 0.0134966, 0.0135282", \
            "0.0116853, 0.012815, 0.0129739, 0.0130842, 0.013155, 0.0132028, 0.013233", \
            "0.0116985, 0.0126411, 0.0128291, 0.0129682, 0.0130631, 0.0131295, 0.0131792", \
            "0.0119228, 0.0125191, 0.0127263, 0.0128947, 0.0130199, 0.0131127, 0.0131788", \
            "0.012707, 0.0126035, 0.0128109, 0.0129991, 0.0131542, 0.0132676, 0.0133518", \
            "0.0143561, 0.0131844, 0.0133441, 0.0135213, 0.0136866, 0.0138269, 0.0139459", \
            "0.0178071, 0.0149477, 0.0149802, 0.0150754, 0.0152115, 0.0153615, 0.01549" \
          );
        }
      }
    }
  }
