  cell (iltri_inv_x4) {
    area : 14.5152;
    cell_footprint : "inv";
    cell_leakage_power : 231.991;
    leakage_power () {
      value : 314.057;
      when : "A";
    }
    leakage_power () {
      value : 149.924;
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
      capacitance : 0.0116636;
      rise_capacitance : 0.0117101;
      fall_capacitance : 0.0116172;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0159223, 0.0837278, 0.126792, 0.19795, 0.317111, 0.515196, 0.845668", \
            "0.0291426, 0.124324, 0.169459, 0.241225, 0.360676, 0.559213, 0.889988", \
            "0.0358797, 0.157445, 0.207795, 0.282981, 0.403512, 0.602327, 0.932944", \
            "0.0440158, 0.208389, 0.270554, 0.356658, 0.484856, 0.688969, 1.02027", \
            "0.0528258, 0.28116, 0.365864, 0.476747, 0.628993, 0.849309, 1.1899", \
            "0.0606624, 0.37607, 0.495959, 0.650157, 0.851834, 1.1224, 1.50482", \
            "0.0633103, 0.493936, 0.662417, 0.881255, 1.16523, 1.53229, 2.01718" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0153383, 0.0712697, 0.105569, 0.162164, 0.256888, 0.414604, 0.67765", \
            "0.0292627, 0.114798, 0.153067, 0.211593, 0.307082, 0.465068, 0.728348", \
            "0.037066, 0.147898, 0.192235, 0.256534, 0.355506, 0.514584, 0.777982", \
            "0.0476787, 0.198036, 0.2543, 0.33095, 0.441423, 0.608648, 0.877494", \
            "0.0615223, 0.271974, 0.349169, 0.449924, 0.586667, 0.778856, 1.06442", \
            "0.0791984, 0.373378, 0.482746, 0.623315, 0.807072, 1.0515, 1.3891", \
            "0.101787, 0.508088, 0.663551, 0.863797, 1.12262, 1.45728, 1.8968" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0097517, 0.100037, 0.162457, 0.265535, 0.439017, 0.726665, 1.20696", \
            "0.0231622, 0.109561, 0.16761, 0.26815, 0.439553, 0.727768, 1.20667", \
            "0.0329781, 0.127072, 0.18198, 0.276828, 0.443667, 0.728626, 1.20798", \
            "0.048441, 0.163407, 0.217606, 0.307277, 0.463861, 0.738255, 1.21236", \
            "0.0732346, 0.229358, 0.29026, 0.381619, 0.530602, 0.786891, 1.23647", \
            "0.116421, 0.332207, 0.414344, 0.521619, 0.680355, 0.928615, 1.34882", \
            "0.191739, 0.491721, 0.606075, 0.754565, 0.949917, 1.22471, 1.64206" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00829915, 0.0748601, 0.120983, 0.197506, 0.325796, 0.539614, 0.895534", \
            "0.0203936, 0.0892555, 0.131378, 0.203321, 0.328075, 0.540249, 0.896322", \
            "0.0297041, 0.10813, 0.149437, 0.218516, 0.337904, 0.544648, 0.897437", \
            "0.0446948, 0.14257, 0.186736, 0.255174, 0.369715, 0.566655, 0.908669", \
            "0.069177, 0.203233, 0.255253, 0.330231, 0.446297, 0.635907, 0.959738", \
            "0.111245, 0.299707, 0.368416, 0.462353, 0.594302, 0.791028, 1.10671", \
            "0.185014, 0.452584, 0.550882, 0.675221, 0.843917, 1.07132, 1.41192" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00458281, 0.00630167, 0.00643771, 0.00651274, 0.00653107, 0.00656812, 0.00661104", \
            "0.00493468, 0.00550531, 0.00576842, 0.00600594, 0.00619302, 0.00632516, 0.0064121", \
            "0.00586364, 0.00541115, 0.00558577, 0.0058027, 0.00601554, 0.00619025, 0.00632023", \
            "0.00807258, 0.00589916, 0.00580314, 0.00582386, 0.00593473, 0.00608461, 0.00622471", \
            "0.0129113, 0.00800139, 0.00731675, 0.00679615, 0.00647909, 0.0063407, 0.00632136", \
            "0.0231644, 0.0139749, 0.0121826, 0.0105358, 0.00914609, 0.00810003, 0.00740196", \
            "0.0443282, 0.0289162, 0.0251224, 0.0213334, 0.0177187, 0.0145059, 0.0119065" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00459264, 0.00623694, 0.0063048, 0.00634554, 0.00636036, 0.00638076, 0.0063924", \
            "0.00465708, 0.00554268, 0.0057891, 0.0059928, 0.00614184, 0.00624126, 0.00630468", \
            "0.0055011, 0.00539172, 0.00560832, 0.0058293, 0.00600942, 0.00614862, 0.00624768", \
            "0.00759912, 0.00573888, 0.00573456, 0.00582156, 0.00595278, 0.00608436, 0.00618828", \
            "0.0122837, 0.00757146, 0.00701484, 0.00663444, 0.0064197, 0.00633792, 0.00631926", \
            "0.0222269, 0.0131193, 0.0114479, 0.00997182, 0.0087825, 0.0079158, 0.00733956", \
            "0.0428584, 0.0273212, 0.0236033, 0.0199289, 0.0166001, 0.0137423, 0.0114556" \
          );
        }
      }
    }
  }
