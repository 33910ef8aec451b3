  cell (iltri_stagectl_x1) {
    area : 38.7072;
    cell_footprint : "stagectl";
    cell_leakage_power : 225.703;
    leakage_power () {
      value : 238.499;
      when : "S&!T&!P&G";
    }
    leakage_power () {
      value : 199.778;
      when : "!S&T&!P&!G";
    }
    leakage_power () {
      value : 259.954;
      when : "S&T&P&!G";
    }
    leakage_power () {
      value : 204.58;
      when : "!S&!T&!P&G";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("S T", "P G") {
      table : "L L : L - : L H, \
               L L : H - : L H, \
               L H : L - : L N, \
               L H : H - : L L, \
               H L : L - : N H, \
               H L : H - : N L, \
               H H : L H : H L, \
               H H : L L : N N, \
               H H : H - : N L";
    }
    pin (P) {
      direction : internal;
      internal_node : "P";
    }
    pin (G) {
      direction : internal;
      internal_node : "G";
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00348255;
      rise_capacitance : 0.00340452;
      fall_capacitance : 0.00356057;
    }
    pin (T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00346499;
      rise_capacitance : 0.00372124;
      fall_capacitance : 0.00320873;
    }
    pin (PC) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      state_function : "!P";
      max_capacitance : 0.3;
      timing () {
        related_pin : "T";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "S&G";
        sdf_cond : "S == 1'b1 && G == 1'b1";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0689204, 0.228843, 0.338355, 0.518944, 0.820726, 1.32323, 2.16022", \
            "0.0998326, 0.264632, 0.3744, 0.555068, 0.857002, 1.35952, 2.19655", \
            "0.122493, 0.297397, 0.408315, 0.589513, 0.891515, 1.39416, 2.23128", \
            "0.155963, 0.355694, 0.471959, 0.656591, 0.959986, 1.46308, 2.30025", \
            "0.201068, 0.451206, 0.582211, 0.780057, 1.09292, 1.60022, 2.43854", \
            "0.256585, 0.592529, 0.754762, 0.985399, 1.3292, 1.86009, 2.71103", \
            "0.32379, 0.784026, 1.00048, 1.29562, 1.70915, 2.30743, 3.21366" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0599491, 0.266488, 0.405014, 0.638575, 1.02562, 1.66905, 2.74066", \
            "0.0678206, 0.268059, 0.405592, 0.638723, 1.02574, 1.66899, 2.74079", \
            "0.0792221, 0.274176, 0.409178, 0.640098, 1.02604, 1.66895, 2.74089", \
            "0.102934, 0.293618, 0.424471, 0.649618, 1.03018, 1.67008, 2.74119", \
            "0.147755, 0.340179, 0.468024, 0.68458, 1.05411, 1.6823, 2.74381", \
            "0.222448, 0.430989, 0.561481, 0.77212, 1.12954, 1.73801, 2.77567", \
            "0.322798, 0.58334, 0.727516, 0.949138, 1.30079, 1.89311, 2.90189" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "T&G";
        sdf_cond : "T == 1'b1 && G == 1'b1";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0595347, 0.220023, 0.329441, 0.509919, 0.811489, 1.31383, 2.15059", \
            "0.0898839, 0.257295, 0.367025, 0.547624, 0.849415, 1.35177, 2.18863", \
            "0.111801, 0.293667, 0.404876, 0.58584, 0.887625, 1.39007, 2.22693", \
            "0.143219, 0.357438, 0.47598, 0.661424, 0.964583, 1.46699, 2.30372", \
            "0.185148, 0.45647, 0.594198, 0.797327, 1.11281, 1.61995, 2.45707", \
            "0.239581, 0.5982, 0.772738, 1.01735, 1.37377, 1.91237, 2.76465", \
            "0.3061, 0.78532, 1.01677, 1.33386, 1.77505, 2.40107, 3.32763" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0598751, 0.266323, 0.404843, 0.638365, 1.02534, 1.66923, 2.74077", \
            "0.0725196, 0.268711, 0.405655, 0.638569, 1.02564, 1.66883, 2.74074", \
            "0.0880551, 0.278376, 0.411303, 0.640757, 1.02604, 1.66879, 2.74046", \
            "0.116441, 0.307672, 0.435173, 0.655666, 1.03244, 1.67093, 2.74024", \
            "0.163436, 0.371352, 0.499242, 0.709445, 1.06926, 1.68871, 2.74653", \
            "0.239728, 0.491065, 0.630032, 0.841226, 1.18819, 1.77833, 2.79635", \
            "0.359668, 0.687347, 0.852132, 1.08902, 1.45016, 2.02796, 3.00031" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "P&T";
        sdf_cond : "P == 1'b1 && T == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391248, 0.148267, 0.223101, 0.346592, 0.553149, 0.897321, 1.47069", \
            "0.0698396, 0.19125, 0.266657, 0.390465, 0.597237, 0.94157, 1.51503", \
            "0.090193, 0.231438, 0.309333, 0.434101, 0.641283, 0.985582, 1.55915", \
            "0.118874, 0.300167, 0.387601, 0.518867, 0.728743, 1.07388, 1.64761", \
            "0.157838, 0.40613, 0.516305, 0.669391, 0.895798, 1.2491, 1.82503", \
            "0.209569, 0.555759, 0.706724, 0.906454, 1.18037, 1.57274, 2.17138", \
            "0.27774, 0.75651, 0.969344, 1.24784, 1.61503, 2.10604, 2.79252" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350885, 0.191683, 0.290229, 0.445663, 0.700878, 1.12053, 1.81408", \
            "0.0527447, 0.195637, 0.291751, 0.446105, 0.700988, 1.12005, 1.81435", \
            "0.0712276, 0.208247, 0.29954, 0.449603, 0.701951, 1.12043, 1.81535", \
            "0.102782, 0.242642, 0.327529, 0.468405, 0.711369, 1.12373, 1.8153", \
            "0.152695, 0.313416, 0.396471, 0.529089, 0.755673, 1.14845, 1.82454", \
            "0.227039, 0.431555, 0.525964, 0.662457, 0.882514, 1.24908, 1.88481", \
            "0.329623, 0.604418, 0.727492, 0.899372, 1.13682, 1.50578, 2.10697" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "P&!T";
        sdf_cond : "P == 1'b1 && T == 1'b0";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0392443, 0.148366, 0.223264, 0.346637, 0.553317, 0.897592, 1.47123", \
            "0.069806, 0.191265, 0.266676, 0.390521, 0.597302, 0.941714, 1.51546", \
            "0.0901912, 0.231453, 0.309349, 0.434126, 0.641285, 0.98571, 1.55952", \
            "0.118872, 0.300166, 0.38758, 0.51887, 0.728761, 1.07394, 1.64779", \
            "0.157789, 0.406125, 0.516297, 0.669401, 0.895804, 1.24911, 1.82525", \
            "0.209595, 0.555693, 0.706751, 0.906437, 1.18038, 1.57275, 2.17141", \
            "0.277797, 0.756524, 0.969386, 1.24784, 1.61507, 2.10603, 2.79253" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.035029, 0.191162, 0.288306, 0.442069, 0.698302, 1.11932, 1.81734", \
            "0.0527439, 0.195118, 0.289858, 0.442371, 0.698585, 1.11973, 1.81682", \
            "0.0713368, 0.207697, 0.297598, 0.446001, 0.699454, 1.1198, 1.81577", \
            "0.102737, 0.241893, 0.325411, 0.464883, 0.708803, 1.12271, 1.81666", \
            "0.153026, 0.312034, 0.39376, 0.525406, 0.753613, 1.14749, 1.82383", \
            "0.226037, 0.428776, 0.522118, 0.659616, 0.880164, 1.24897, 1.88657", \
            "0.326891, 0.599901, 0.725491, 0.896344, 1.13523, 1.50466, 2.10896" \
          );
        }
      }
      internal_power () {
        related_pin : "T";
        when : "S&G";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161547, 0.0161852, 0.0163625, 0.0167374, 0.0174075, 0.0188047, 0.0211642", \
            "0.0160232, 0.0161351, 0.0163195, 0.0166966, 0.0174131, 0.0187753, 0.0211455", \
            "0.0159687, 0.0161184, 0.0163137, 0.0166709, 0.0173965, 0.0187392, 0.0211302", \
            "0.0159549, 0.016122, 0.0163248, 0.0166824, 0.0173897, 0.0187314, 0.0211694", \
            "0.0161041, 0.0162158, 0.0164048, 0.0167656, 0.0174409, 0.0187325, 0.0211365", \
            "0.0167214, 0.016674, 0.016794, 0.0170816, 0.0177034, 0.0189307, 0.0212407", \
            "0.0182692, 0.0180876, 0.0180422, 0.018165, 0.0186029, 0.0196674, 0.0217601" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "T&G";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166615, 0.0167495, 0.0169343, 0.0173352, 0.018004, 0.0193251, 0.0217195", \
            "0.0163566, 0.0166174, 0.0168171, 0.0171809, 0.0179387, 0.0192703, 0.0216246", \
            "0.0164205, 0.0166587, 0.0168699, 0.0172575, 0.0179743, 0.0193507, 0.0216996", \
            "0.0167716, 0.0169166, 0.0171112, 0.0174827, 0.0181992, 0.0195456, 0.0219833", \
            "0.0177838, 0.0176929, 0.0178457, 0.0181836, 0.018842, 0.0201424, 0.0225231", \
            "0.0202123, 0.0197112, 0.019762, 0.0200005, 0.0205315, 0.0216834, 0.0239249", \
            "0.0255519, 0.0243662, 0.0242232, 0.0242212, 0.024536, 0.0254586, 0.0273989" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "P&T";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00914997, 0.00928656, 0.00940241, 0.00964951, 0.0101466, 0.0109205, 0.012433", \
            "0.00884261, 0.00914716, 0.00930419, 0.00957831, 0.0100789, 0.0109485, 0.0124604", \
            "0.00894041, 0.00916408, 0.00934188, 0.00962599, 0.0101171, 0.0110117, 0.0125358", \
            "0.00937601, 0.00941191, 0.00956419, 0.00984053, 0.0103354, 0.0112149, 0.0127459", \
            "0.0105372, 0.0102486, 0.0103263, 0.010527, 0.0109716, 0.0118198, 0.0133098", \
            "0.0132032, 0.0124095, 0.0123375, 0.0123912, 0.012674, 0.0133634, 0.0147434", \
            "0.0185335, 0.0173816, 0.0170477, 0.0168169, 0.0168019, 0.0171732, 0.0182131" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "P&!T";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157341, 0.0158023, 0.0158868, 0.0160901, 0.0165567, 0.0174572, 0.0189692", \
            "0.0153819, 0.0156289, 0.0157819, 0.0160623, 0.0165395, 0.0174099, 0.0189847", \
            "0.0154633, 0.0156477, 0.0158033, 0.0161037, 0.016583, 0.0174722, 0.0190394", \
            "0.015885, 0.0158722, 0.0160257, 0.0162958, 0.0167952, 0.0176745, 0.0192703", \
            "0.0170379, 0.0167138, 0.0168087, 0.017001, 0.0174162, 0.0182749, 0.0198297", \
            "0.019627, 0.0188583, 0.0187839, 0.0188512, 0.0191349, 0.0198178, 0.021209", \
            "0.0248755, 0.023805, 0.0234832, 0.0232677, 0.0232717, 0.0236357, 0.0246649" \
          );
        }
      }
    }
    pin (EV) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!S";
      max_capacitance : 0.3;
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02434, 0.133067, 0.207716, 0.331273, 0.537739, 0.882397, 1.45569", \
            "0.0470133, 0.176214, 0.251458, 0.374984, 0.581968, 0.925858, 1.50032", \
            "0.0599042, 0.215824, 0.294135, 0.41879, 0.625679, 0.970416, 1.54465", \
            "0.0766385, 0.282223, 0.371382, 0.503376, 0.713278, 1.05821, 1.63232", \
            "0.0971643, 0.382674, 0.496773, 0.652259, 0.879857, 1.23344, 1.80929", \
            "0.119626, 0.521001, 0.679478, 0.884464, 1.16183, 1.55605, 2.15535", \
            "0.140205, 0.699111, 0.925164, 1.21414, 1.58903, 2.0851, 2.7745" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237865, 0.115184, 0.17744, 0.280505, 0.452504, 0.739713, 1.21873", \
            "0.0470259, 0.163063, 0.226883, 0.330228, 0.502595, 0.789632, 1.26855", \
            "0.0613124, 0.204286, 0.27319, 0.379525, 0.552732, 0.840182, 1.3184", \
            "0.0811879, 0.271079, 0.352677, 0.470073, 0.65054, 0.940466, 1.41935", \
            "0.108064, 0.371396, 0.477028, 0.620029, 0.824624, 1.13177, 1.61805", \
            "0.143958, 0.515987, 0.662459, 0.852959, 1.10987, 1.46831, 1.99577", \
            "0.190412, 0.712943, 0.921953, 1.18942, 1.53817, 1.99916, 2.63207" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0171403, 0.171238, 0.278422, 0.457268, 0.75595, 1.25351, 2.08312", \
            "0.0341215, 0.175984, 0.28066, 0.456711, 0.755756, 1.25316, 2.08407", \
            "0.048011, 0.189816, 0.289044, 0.461555, 0.755389, 1.25429, 2.08285", \
            "0.0695549, 0.225859, 0.319193, 0.4811, 0.765765, 1.25649, 2.08382", \
            "0.102696, 0.299375, 0.393536, 0.546687, 0.813119, 1.28025, 2.092", \
            "0.156781, 0.42584, 0.536022, 0.696353, 0.952416, 1.38886, 2.15406", \
            "0.245342, 0.62562, 0.773686, 0.969006, 1.25012, 1.67969, 2.39694" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0152564, 0.134916, 0.219859, 0.360401, 0.595464, 0.987813, 1.6418", \
            "0.0316962, 0.144192, 0.224636, 0.362153, 0.595878, 0.987857, 1.64171", \
            "0.0443791, 0.162188, 0.239058, 0.370938, 0.599777, 0.988905, 1.64144", \
            "0.0654142, 0.200489, 0.276432, 0.402105, 0.620314, 0.998181, 1.64378", \
            "0.0986477, 0.270788, 0.352524, 0.478491, 0.687784, 1.04601, 1.66908", \
            "0.152119, 0.390629, 0.489393, 0.630151, 0.843072, 1.1907, 1.78105", \
            "0.240324, 0.579169, 0.710184, 0.889393, 1.13163, 1.50203, 2.08148" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00920876, 0.00944785, 0.00947569, 0.0094867, 0.00949578, 0.00949861, 0.00948973", \
            "0.00885306, 0.00904099, 0.00909067, 0.00912433, 0.00915418, 0.00917521, 0.00919117", \
            "0.0089425, 0.00903153, 0.00907307, 0.00911082, 0.00914824, 0.0091774, 0.00920015", \
            "0.00936065, 0.00923852, 0.00926021, 0.00927853, 0.00930866, 0.0093619, 0.00936947", \
            "0.0105095, 0.01001, 0.0099582, 0.0099289, 0.00992946, 0.00994144, 0.00995536", \
            "0.0130863, 0.0119623, 0.0117661, 0.011596, 0.0114908, 0.0114075, 0.0113819", \
            "0.0182255, 0.0161224, 0.0156289, 0.0151805, 0.01478, 0.0144721, 0.0142563" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00154453, 0.00175642, 0.0017501, 0.00174984, 0.00178108, 0.00179519, 0.00180311", \
            "0.00146249, 0.00165913, 0.00170085, 0.00173706, 0.00176788, 0.00179564, 0.00182199", \
            "0.00152426, 0.00163051, 0.00167533, 0.00171739, 0.00175403, 0.00178756, 0.00181625", \
            "0.00172856, 0.00163906, 0.00166827, 0.00170504, 0.0017426, 0.00177799, 0.00181042", \
            "0.00224148, 0.00178957, 0.00176074, 0.00175592, 0.00176825, 0.00178994, 0.00181538", \
            "0.00342346, 0.00233942, 0.0021713, 0.0020416, 0.0019558, 0.00190887, 0.00188989", \
            "0.00597386, 0.00386909, 0.00342201, 0.00301517, 0.00267421, 0.0024145, 0.00222721" \
          );
        }
      }
    }
  }
