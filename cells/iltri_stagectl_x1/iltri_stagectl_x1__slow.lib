  cell (iltri_stagectl_x1) {
    area : 38.7072;
    cell_footprint : "stagectl";
    cell_leakage_power : 973.701;
    leakage_power () {
      value : 1043.16;
      when : "S&!T&!P&G";
    }
    leakage_power () {
      value : 1011.23;
      when : "!S&T&!P&!G";
    }
    leakage_power () {
      value : 1111.06;
      when : "S&T&P&!G";
    }
    leakage_power () {
      value : 729.343;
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
      capacitance : 0.00343178;
      rise_capacitance : 0.0033597;
      fall_capacitance : 0.00350385;
    }
    pin (T) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00336888;
      rise_capacitance : 0.00362655;
      fall_capacitance : 0.00311121;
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
            "0.110608, 0.377058, 0.559712, 0.860767, 1.36389, 2.20156, 3.59672", \
            "0.147889, 0.416671, 0.599403, 0.900504, 1.40375, 2.24149, 3.63671", \
            "0.177935, 0.4532, 0.636266, 0.937479, 1.44073, 2.27867, 3.67388", \
            "0.226491, 0.522551, 0.708103, 1.0104, 1.51403, 2.35212, 3.74753", \
            "0.298267, 0.645544, 0.8427, 1.15277, 1.65988, 2.49887, 3.8946", \
            "0.393305, 0.842892, 1.07093, 1.40958, 1.93798, 2.78745, 4.18658", \
            "0.510827, 1.13356, 1.42572, 1.83318, 2.42796, 3.33054, 4.76054" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.099575, 0.445412, 0.674008, 1.06567, 1.71162, 2.78585, 4.57341", \
            "0.104171, 0.445782, 0.674051, 1.06566, 1.71194, 2.78498, 4.57393", \
            "0.114078, 0.448371, 0.675021, 1.06588, 1.71198, 2.78588, 4.57397", \
            "0.137519, 0.461399, 0.682879, 1.06903, 1.71261, 2.78618, 4.57333", \
            "0.186687, 0.503547, 0.7168, 1.091, 1.72278, 2.78804, 4.57432", \
            "0.277694, 0.602372, 0.810031, 1.16745, 1.77719, 2.81787, 4.58424", \
            "0.425087, 0.790065, 1.00867, 1.35535, 1.94137, 2.94398, 4.65944" \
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
            "0.0957533, 0.362544, 0.544845, 0.845575, 1.34832, 2.18555, 3.58028", \
            "0.129514, 0.399797, 0.582497, 0.883461, 1.38637, 2.22379, 3.61854", \
            "0.158378, 0.437603, 0.620578, 0.921685, 1.4246, 2.26208, 3.65693", \
            "0.203157, 0.51106, 0.696939, 0.998791, 1.50182, 2.3393, 3.73423", \
            "0.266335, 0.637918, 0.839041, 1.15053, 1.65682, 2.49423, 3.88894", \
            "0.349649, 0.833777, 1.07328, 1.42158, 1.95486, 2.80383, 4.19989", \
            "0.453804, 1.10916, 1.42053, 1.85089, 2.46753, 3.38381, 4.81567" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10011, 0.445148, 0.673654, 1.06518, 1.71141, 2.78459, 4.57312", \
            "0.107384, 0.445532, 0.673716, 1.0652, 1.71163, 2.78474, 4.5735", \
            "0.122269, 0.449558, 0.675138, 1.06548, 1.71133, 2.78558, 4.57324", \
            "0.153812, 0.469734, 0.687263, 1.07039, 1.71265, 2.78597, 4.5734", \
            "0.21176, 0.53085, 0.738298, 1.10329, 1.72764, 2.79002, 4.57379", \
            "0.308174, 0.663114, 0.872989, 1.21855, 1.80989, 2.83313, 4.58859", \
            "0.46418, 0.905334, 1.13797, 1.48842, 2.05965, 3.02845, 4.70458" \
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
            "0.0576174, 0.227841, 0.34484, 0.536759, 0.854426, 1.40273, 2.3025", \
            "0.0952534, 0.272925, 0.390462, 0.583337, 0.902415, 1.44885, 2.34873", \
            "0.123648, 0.316887, 0.435225, 0.628726, 0.94902, 1.49418, 2.39413", \
            "0.16639, 0.399776, 0.523701, 0.719904, 1.04241, 1.58556, 2.48557", \
            "0.225813, 0.539046, 0.683127, 0.894417, 1.22572, 1.76893, 2.66927", \
            "0.304789, 0.75081, 0.940444, 1.19719, 1.56623, 2.12941, 3.03609", \
            "0.408, 1.04896, 1.31893, 1.66832, 2.1348, 2.78304, 3.74525" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.054848, 0.300058, 0.458119, 0.704874, 1.10597, 1.7638, 2.85055", \
            "0.0677975, 0.301178, 0.458374, 0.705048, 1.10611, 1.76476, 2.85032", \
            "0.0870488, 0.307851, 0.461308, 0.70579, 1.10614, 1.76466, 2.85003", \
            "0.124106, 0.334878, 0.478678, 0.71414, 1.10873, 1.76397, 2.85033", \
            "0.187226, 0.407004, 0.539181, 0.757023, 1.13182, 1.77309, 2.8512", \
            "0.289187, 0.551432, 0.681196, 0.885423, 1.23182, 1.83332, 2.87637", \
            "0.437706, 0.787141, 0.938641, 1.15616, 1.49541, 2.05435, 3.02396" \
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
            "0.057837, 0.227912, 0.345338, 0.538794, 0.862966, 1.40299, 2.30266", \
            "0.0952802, 0.272988, 0.390552, 0.584641, 0.908795, 1.44905, 2.3489", \
            "0.123611, 0.316924, 0.435294, 0.62954, 0.954029, 1.49422, 2.39415", \
            "0.166368, 0.399789, 0.52374, 0.720234, 1.04528, 1.58557, 2.48572", \
            "0.225812, 0.539031, 0.683118, 0.89449, 1.2267, 1.76892, 2.66931", \
            "0.304784, 0.750792, 0.94039, 1.19717, 1.56636, 2.1294, 3.03617", \
            "0.408114, 1.04895, 1.31893, 1.66835, 2.13481, 2.78308, 3.74524" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0545923, 0.299804, 0.456341, 0.700478, 1.10256, 1.76338, 2.85373", \
            "0.0677726, 0.300952, 0.456752, 0.700664, 1.10291, 1.76363, 2.8536", \
            "0.0869965, 0.307535, 0.459539, 0.701325, 1.10287, 1.76355, 2.85354", \
            "0.124445, 0.334554, 0.476965, 0.709755, 1.10546, 1.76365, 2.85343", \
            "0.187359, 0.406516, 0.537035, 0.752482, 1.12847, 1.77186, 2.85447", \
            "0.288821, 0.550171, 0.678102, 0.880587, 1.22855, 1.83254, 2.87965", \
            "0.435159, 0.782416, 0.934282, 1.15041, 1.49245, 2.05495, 3.02796" \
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
            "0.0132321, 0.0132116, 0.0133229, 0.0135572, 0.013901, 0.0145599, 0.0157721", \
            "0.0131503, 0.0131768, 0.0132894, 0.0135044, 0.0139104, 0.0145702, 0.0158135", \
            "0.0131123, 0.0131685, 0.0132762, 0.0135078, 0.0139104, 0.0146046, 0.0158476", \
            "0.0130751, 0.01316, 0.0132701, 0.0135005, 0.0139112, 0.0146778, 0.0159093", \
            "0.0130801, 0.0131626, 0.013281, 0.0135182, 0.0139327, 0.0147216, 0.0160528", \
            "0.0132263, 0.0132693, 0.013374, 0.0135871, 0.014007, 0.0147954, 0.0162245", \
            "0.0137354, 0.0136798, 0.0137338, 0.0138987, 0.0142712, 0.0150286, 0.0164428" \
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
            "0.0137858, 0.0138012, 0.0138771, 0.0140908, 0.0144517, 0.0151113, 0.0162876", \
            "0.0134893, 0.0136235, 0.0137407, 0.0139524, 0.0143554, 0.0150179, 0.0162696", \
            "0.0134348, 0.0135961, 0.0137191, 0.0139479, 0.0143572, 0.0150554, 0.0162787", \
            "0.0134884, 0.0136303, 0.0137623, 0.0139978, 0.0144213, 0.0151818, 0.0164297", \
            "0.0137995, 0.0138414, 0.0139599, 0.0142019, 0.0146308, 0.0154162, 0.0167413", \
            "0.0146707, 0.0145133, 0.0145906, 0.0147835, 0.0151729, 0.0159549, 0.0173516", \
            "0.0167005, 0.0162331, 0.0162084, 0.0163037, 0.0166094, 0.017294, 0.0186805" \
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
            "0.00779168, 0.00780031, 0.00787917, 0.00802699, 0.00835841, 0.00880677, 0.00962751", \
            "0.00746202, 0.00766335, 0.00777177, 0.00800189, 0.00844096, 0.00877409, 0.00967203", \
            "0.00740065, 0.0076221, 0.00775126, 0.00801911, 0.00855223, 0.00877663, 0.00967708", \
            "0.00747041, 0.00762823, 0.00776821, 0.00808251, 0.00875205, 0.00880404, 0.00974379", \
            "0.00781651, 0.0078198, 0.0079428, 0.00826419, 0.00906349, 0.00895734, 0.00989133", \
            "0.00876337, 0.00849309, 0.00854882, 0.0088214, 0.0096343, 0.00941672, 0.0103285", \
            "0.0108855, 0.0102416, 0.0101793, 0.0103255, 0.0110276, 0.0106621, 0.0114578" \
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
            "0.0131606, 0.0130998, 0.0131541, 0.0132639, 0.0135544, 0.0140912, 0.0150444", \
            "0.0127969, 0.0129446, 0.0130258, 0.0131835, 0.0134695, 0.0140089, 0.0149437", \
            "0.0127302, 0.0129039, 0.0129997, 0.0131568, 0.0134682, 0.0140107, 0.01492", \
            "0.0127829, 0.0128885, 0.013002, 0.0131818, 0.013486, 0.0140448, 0.015011", \
            "0.0130984, 0.0130773, 0.013167, 0.0133283, 0.0136371, 0.0141845, 0.0151464", \
            "0.0140205, 0.0137355, 0.0137692, 0.0138782, 0.0141301, 0.0146359, 0.0155879", \
            "0.0160835, 0.0154662, 0.0153705, 0.015361, 0.0155057, 0.0158953, 0.0167233" \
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
            "0.0345169, 0.203728, 0.320869, 0.514382, 0.838371, 1.37901, 2.27824", \
            "0.0654537, 0.248926, 0.366268, 0.560213, 0.883851, 1.42395, 2.32445", \
            "0.0853544, 0.292982, 0.41117, 0.605016, 0.929331, 1.47012, 2.36883", \
            "0.112828, 0.374462, 0.49949, 0.696011, 1.0207, 1.56062, 2.46146", \
            "0.147599, 0.508713, 0.656507, 0.869619, 1.20222, 1.74407, 2.64409", \
            "0.188829, 0.709301, 0.906796, 1.16868, 1.54058, 2.10453, 3.01116", \
            "0.23017, 0.984415, 1.26951, 1.62976, 2.1034, 2.75578, 3.71967" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0347998, 0.187245, 0.292664, 0.466942, 0.758628, 1.24436, 2.05521", \
            "0.0665717, 0.237903, 0.3436, 0.517828, 0.809595, 1.29642, 2.10563", \
            "0.0878045, 0.28616, 0.394151, 0.569144, 0.860916, 1.34724, 2.15706", \
            "0.119232, 0.371114, 0.489353, 0.670267, 0.963986, 1.44986, 2.26046", \
            "0.162857, 0.507433, 0.650998, 0.854447, 1.16353, 1.65526, 2.46654", \
            "0.220963, 0.713334, 0.90476, 1.15951, 1.5177, 2.04676, 2.87516", \
            "0.299003, 1.00947, 1.28137, 1.6295, 2.09098, 2.7237, 3.63826" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256826, 0.266265, 0.433232, 0.709537, 1.17078, 1.94344, 3.22483", \
            "0.0420421, 0.268101, 0.433423, 0.70951, 1.17186, 1.94308, 3.22732", \
            "0.0588945, 0.275886, 0.436251, 0.70936, 1.1723, 1.94287, 3.22447", \
            "0.0876192, 0.305207, 0.455619, 0.718687, 1.17494, 1.94215, 3.22753", \
            "0.131513, 0.379444, 0.51998, 0.764501, 1.19788, 1.94911, 3.22808", \
            "0.201744, 0.525916, 0.671075, 0.903689, 1.30417, 2.01231, 3.25414", \
            "0.311631, 0.77795, 0.954295, 1.20515, 1.59531, 2.25232, 3.40709" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237767, 0.227464, 0.370228, 0.606353, 1.00176, 1.66041, 2.75841", \
            "0.0411754, 0.231263, 0.371351, 0.60645, 1.00169, 1.66109, 2.759", \
            "0.0574002, 0.244321, 0.378963, 0.609469, 1.00222, 1.66089, 2.75931", \
            "0.0842416, 0.280688, 0.408028, 0.627521, 1.01008, 1.66259, 2.75965", \
            "0.128467, 0.35891, 0.484136, 0.692462, 1.05418, 1.68412, 2.76584", \
            "0.196995, 0.500233, 0.640121, 0.848262, 1.19469, 1.78794, 2.82278", \
            "0.308279, 0.740847, 0.910755, 1.15031, 1.50821, 2.08588, 3.06112" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00785966, 0.0080304, 0.00803261, 0.00803766, 0.00806546, 0.00806232, 0.00807203", \
            "0.00747975, 0.00768119, 0.00771358, 0.007742, 0.00776244, 0.00777901, 0.00779252", \
            "0.0074156, 0.00758016, 0.00761856, 0.00765399, 0.00767795, 0.00769997, 0.00771673", \
            "0.00747925, 0.00755755, 0.0075877, 0.00763611, 0.00766508, 0.00769093, 0.00770998", \
            "0.00780569, 0.00772884, 0.00774443, 0.00776773, 0.00779613, 0.00782388, 0.00784908", \
            "0.00872271, 0.00834923, 0.00831265, 0.008293, 0.00828889, 0.00830029, 0.00831792", \
            "0.0108034, 0.00991566, 0.00976314, 0.0096385, 0.00954289, 0.0094861, 0.00945517" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00142357, 0.0015462, 0.00155078, 0.00156634, 0.00159565, 0.00161746, 0.00167773", \
            "0.00130375, 0.00149203, 0.00152552, 0.00155329, 0.0015829, 0.00161002, 0.00165504", \
            "0.00130509, 0.00146783, 0.00150611, 0.00154131, 0.0015746, 0.0016048, 0.00166902", \
            "0.00136281, 0.0014442, 0.00148457, 0.00152444, 0.00156239, 0.0015975, 0.00165813", \
            "0.00153965, 0.00146061, 0.00148439, 0.00151736, 0.00155399, 0.001591, 0.00164975", \
            "0.00197063, 0.00160999, 0.00158196, 0.00157405, 0.0015857, 0.00160749, 0.00163593", \
            "0.0029445, 0.0021086, 0.00196352, 0.00184807, 0.00176903, 0.00172677, 0.0017118" \
          );
        }
      }
    }
  }
