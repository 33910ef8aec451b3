  cell (iltri_inv_x4) {
    area : 14.5152;
    cell_footprint : "inv";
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
      capacitance : 0.0112941;
      rise_capacitance : 0.0112972;
      fall_capacitance : 0.0112909;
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
            "0.0224042, 0.126091, 0.193503, 0.304768, 0.4912, 0.802318, 1.32037", \
            "0.0421183, 0.169678, 0.237886, 0.349535, 0.536359, 0.847548, 1.36482", \
            "0.0534504, 0.210048, 0.281476, 0.394175, 0.581317, 0.891925, 1.41091", \
            "0.0677031, 0.278154, 0.360309, 0.480544, 0.671117, 0.982309, 1.50084", \
            "0.0842842, 0.381103, 0.487442, 0.630612, 0.838019, 1.15818, 1.67826", \
            "0.101234, 0.525625, 0.676332, 0.868965, 1.12586, 1.48657, 2.03014", \
            "0.114973, 0.714062, 0.934331, 1.21201, 1.56734, 2.03046, 2.66472" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0215917, 0.110417, 0.167636, 0.262308, 0.420595, 0.684445, 1.12484", \
            "0.0417868, 0.158669, 0.217512, 0.312662, 0.471199, 0.735246, 1.17507", \
            "0.0538213, 0.19994, 0.263682, 0.361613, 0.520999, 0.785197, 1.22516", \
            "0.0705331, 0.26703, 0.342946, 0.451379, 0.617349, 0.883805, 1.32421", \
            "0.0921452, 0.370445, 0.470777, 0.604812, 0.794604, 1.07754, 1.52457", \
            "0.119453, 0.518206, 0.659946, 0.841636, 1.08319, 1.41677, 1.90267", \
            "0.153804, 0.718642, 0.924242, 1.18428, 1.51829, 1.95415, 2.54393" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0132926, 0.154784, 0.251631, 0.411277, 0.678677, 1.12341, 1.86543", \
            "0.0282381, 0.15968, 0.253266, 0.411388, 0.67798, 1.12409, 1.86621", \
            "0.0411744, 0.17317, 0.26189, 0.415127, 0.67958, 1.12406, 1.86777", \
            "0.0614718, 0.209191, 0.291886, 0.435626, 0.689335, 1.12583, 1.86817", \
            "0.0934543, 0.282331, 0.365917, 0.500757, 0.736357, 1.15161, 1.87402", \
            "0.145321, 0.410752, 0.508842, 0.651713, 0.876565, 1.26148, 1.94043", \
            "0.234669, 0.618947, 0.75385, 0.9286, 1.17634, 1.5562, 2.18688" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0110042, 0.123005, 0.19981, 0.326936, 0.539578, 0.894175, 1.48489", \
            "0.0257533, 0.131826, 0.2044, 0.328615, 0.54007, 0.894509, 1.48545", \
            "0.0376623, 0.149264, 0.218089, 0.336757, 0.543533, 0.895299, 1.48522", \
            "0.0572899, 0.186965, 0.254329, 0.366669, 0.562629, 0.903911, 1.48795", \
            "0.0890652, 0.259582, 0.331883, 0.443215, 0.629314, 0.950253, 1.51085", \
            "0.13966, 0.382045, 0.471109, 0.595491, 0.785328, 1.09249, 1.61894", \
            "0.227281, 0.580037, 0.702304, 0.860417, 1.07683, 1.40437, 1.91743" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00399514, 0.00527871, 0.00536584, 0.00536631, 0.00533299, 0.00539128, 0.00528351", \
            "0.00375182, 0.00470447, 0.00489932, 0.00504722, 0.00514915, 0.00521952, 0.00526107", \
            "0.00400319, 0.00447821, 0.00468423, 0.00487148, 0.00502308, 0.00513357, 0.00520734", \
            "0.00473389, 0.00439563, 0.00452659, 0.00469383, 0.00486405, 0.00501101, 0.00512198", \
            "0.00651768, 0.004802, 0.00471483, 0.00472033, 0.00479853, 0.00491571, 0.00503413", \
            "0.0105014, 0.00650081, 0.00594767, 0.00553082, 0.00526118, 0.00513632, 0.00511557", \
            "0.0190953, 0.0113556, 0.00990527, 0.00858788, 0.00746191, 0.00660721, 0.00602666" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00400405, 0.00524615, 0.00526414, 0.00525733, 0.00526127, 0.00525701, 0.00524885", \
            "0.00365818, 0.00474871, 0.00491918, 0.00504295, 0.00512071, 0.00517639, 0.00520922", \
            "0.00391333, 0.00453011, 0.00473434, 0.00490498, 0.00502891, 0.00511461, 0.00517617", \
            "0.00464951, 0.00443032, 0.00458968, 0.00475907, 0.00491103, 0.00503242, 0.00512206", \
            "0.0064584, 0.00485249, 0.00478742, 0.00481091, 0.00489553, 0.00499365, 0.00507892", \
            "0.0104792, 0.00666814, 0.00611064, 0.00570769, 0.00543332, 0.00530361, 0.00526241", \
            "0.018985, 0.0117755, 0.0103084, 0.0089647, 0.00782914, 0.00694316, 0.00633172" \
          );
        }
      }
    }
  }
