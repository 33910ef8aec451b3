  cell (iltri_inv_x2) {
    area : 9.6768;
    cell_footprint : "inv";
    cell_leakage_power : 606.774;
    leakage_power () {
      value : 949.975;
      when : "A";
    }
    leakage_power () {
      value : 263.573;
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
      capacitance : 0.0057748;
      rise_capacitance : 0.00577568;
      fall_capacitance : 0.00577392;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0238792, 0.12571, 0.193185, 0.304582, 0.490786, 0.801504, 1.31939", \
            "0.0458159, 0.16975, 0.237893, 0.349663, 0.536315, 0.847243, 1.36456", \
            "0.0583879, 0.210029, 0.281371, 0.394037, 0.581151, 0.891693, 1.41034", \
            "0.0744381, 0.277364, 0.358984, 0.478918, 0.670723, 0.980259, 1.49885", \
            "0.0933668, 0.38143, 0.487742, 0.630988, 0.838441, 1.1586, 1.67865", \
            "0.114035, 0.526369, 0.677035, 0.869648, 1.1268, 1.48761, 2.03129", \
            "0.131951, 0.715113, 0.935041, 1.21281, 1.56811, 2.03132, 2.66576" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0233443, 0.110817, 0.16808, 0.262698, 0.421047, 0.684823, 1.12523", \
            "0.0449772, 0.159384, 0.21839, 0.313529, 0.472136, 0.736256, 1.17628", \
            "0.058285, 0.200563, 0.264669, 0.362898, 0.522293, 0.786485, 1.22693", \
            "0.0765725, 0.267082, 0.34335, 0.452273, 0.620873, 0.887778, 1.32798", \
            "0.100472, 0.369949, 0.470519, 0.605084, 0.795787, 1.07981, 1.52757", \
            "0.130999, 0.516827, 0.658408, 0.840531, 1.08288, 1.41772, 1.90633", \
            "0.169505, 0.717525, 0.922868, 1.18286, 1.51788, 1.95521, 2.54896" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0142754, 0.154388, 0.251056, 0.410844, 0.678127, 1.12386, 1.86679", \
            "0.030173, 0.159124, 0.252902, 0.411264, 0.678418, 1.12216, 1.86608", \
            "0.0435375, 0.172688, 0.261395, 0.415019, 0.679228, 1.12363, 1.86756", \
            "0.0654141, 0.208194, 0.29092, 0.434697, 0.688582, 1.12561, 1.86757", \
            "0.0991454, 0.28224, 0.365435, 0.500477, 0.736056, 1.15162, 1.87701", \
            "0.153443, 0.411384, 0.509004, 0.650418, 0.877022, 1.26128, 1.94036", \
            "0.244339, 0.619088, 0.753291, 0.928018, 1.17734, 1.557, 2.18704" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0123621, 0.123174, 0.200011, 0.327108, 0.53977, 0.894333, 1.48506", \
            "0.0273844, 0.13243, 0.204967, 0.328934, 0.540329, 0.894561, 1.48583", \
            "0.0402205, 0.150091, 0.219068, 0.337681, 0.54405, 0.895307, 1.48596", \
            "0.0608341, 0.188185, 0.255558, 0.368176, 0.564754, 0.904955, 1.48846", \
            "0.0938117, 0.259338, 0.33329, 0.445477, 0.631957, 0.953114, 1.51367", \
            "0.147032, 0.381832, 0.469247, 0.597569, 0.78935, 1.09731, 1.62504", \
            "0.237123, 0.579099, 0.701905, 0.86165, 1.08379, 1.41242, 1.92755" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00211671, 0.00270751, 0.0027604, 0.00276241, 0.00276252, 0.00278965, 0.00272617", \
            "0.00195987, 0.00243639, 0.00253657, 0.00261257, 0.00266526, 0.00269911, 0.00272296", \
            "0.00206735, 0.00232072, 0.00242613, 0.00252215, 0.00260044, 0.00265703, 0.00269408", \
            "0.00241811, 0.00227578, 0.00234407, 0.00243098, 0.00251791, 0.00259391, 0.00265072", \
            "0.00325749, 0.00247617, 0.00243483, 0.00244009, 0.0024819, 0.0025429, 0.00260433", \
            "0.00519947, 0.00332518, 0.0030503, 0.00284342, 0.00271059, 0.00265071, 0.00264264", \
            "0.00941571, 0.0057558, 0.00503009, 0.00437058, 0.003811, 0.00338489, 0.00309634" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00212285, 0.00268223, 0.00269149, 0.00268977, 0.0027046, 0.00269328, 0.00269635", \
            "0.00189051, 0.00243123, 0.00251899, 0.00258022, 0.00262564, 0.00265104, 0.00267041", \
            "0.00198872, 0.00232022, 0.00242364, 0.00251127, 0.00257693, 0.0026207, 0.00265178", \
            "0.00233748, 0.00226663, 0.00234717, 0.00243579, 0.0025148, 0.00257764, 0.00262253", \
            "0.00320352, 0.002467, 0.00244032, 0.00245647, 0.00250171, 0.00255364, 0.0026022", \
            "0.00514658, 0.00335569, 0.00308537, 0.00288421, 0.00276106, 0.00269944, 0.00268211", \
            "0.00932746, 0.00588513, 0.00516239, 0.00450589, 0.00393848, 0.00350841, 0.00320919" \
          );
        }
      }
    }
  }
