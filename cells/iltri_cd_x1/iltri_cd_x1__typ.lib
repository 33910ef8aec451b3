  cell (iltri_cd_x1) {
    area : 9.6768;
    cell_footprint : "cd";
    cell_leakage_power : 50.3887;
    leakage_power () {
      value : 100.071;
      when : "XT&XF";
    }
    leakage_power () {
      value : 31.4305;
      when : "!XT&XF";
    }
    leakage_power () {
      value : 19.6645;
      when : "XT&!XF";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (XT) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00213253;
      rise_capacitance : 0.00213598;
      fall_capacitance : 0.00212907;
    }
    pin (XF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00204811;
      rise_capacitance : 0.00206015;
      fall_capacitance : 0.00203608;
    }
    pin (S) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(XT&XF)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "XT";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "XF";
        sdf_cond : "XF == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247005, 0.119107, 0.183797, 0.29071, 0.469628, 0.767989, 1.26514", \
            "0.0468901, 0.16197, 0.227411, 0.334482, 0.513652, 0.812119, 1.30941", \
            "0.0591688, 0.200281, 0.269374, 0.378023, 0.557339, 0.855606, 1.35329", \
            "0.0744162, 0.263151, 0.343684, 0.460868, 0.644413, 0.943686, 1.4408", \
            "0.0910086, 0.355654, 0.460819, 0.602333, 0.805699, 1.11623, 1.6167", \
            "0.104774, 0.479965, 0.627932, 0.818184, 1.07241, 1.42739, 1.95676", \
            "0.105127, 0.633031, 0.845745, 1.11729, 1.46746, 1.92532, 2.55095" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0369822, 0.206557, 0.323163, 0.516003, 0.838764, 1.37666, 2.27297", \
            "0.0623584, 0.247876, 0.364842, 0.557838, 0.880671, 1.41907, 2.31525", \
            "0.0789411, 0.287893, 0.406824, 0.600343, 0.923073, 1.46136, 2.35734", \
            "0.10324, 0.357018, 0.484963, 0.683225, 1.00755, 1.54575, 2.44223", \
            "0.13816, 0.467296, 0.618019, 0.836622, 1.1743, 1.71708, 2.61408", \
            "0.188926, 0.628006, 0.82058, 1.08549, 1.46732, 2.04282, 2.95386", \
            "0.264629, 0.854161, 1.11202, 1.45757, 1.93215, 2.60041, 3.58823" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170083, 0.14984, 0.243556, 0.398041, 0.657713, 1.0899, 1.81008", \
            "0.0342041, 0.155529, 0.245871, 0.399107, 0.657858, 1.08966, 1.80948", \
            "0.0483389, 0.170346, 0.255603, 0.403639, 0.659201, 1.08797, 1.81002", \
            "0.0707165, 0.207158, 0.287891, 0.426597, 0.670685, 1.09323, 1.80779", \
            "0.105948, 0.279344, 0.362873, 0.495512, 0.723775, 1.12371, 1.82112", \
            "0.163478, 0.403464, 0.503051, 0.6459, 0.868822, 1.24331, 1.89786", \
            "0.257172, 0.600052, 0.736058, 0.914118, 1.16434, 1.5403, 2.1588" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272576, 0.249864, 0.405799, 0.66345, 1.09507, 1.8135, 3.01258", \
            "0.0431306, 0.253155, 0.40681, 0.663459, 1.09467, 1.81454, 3.01302", \
            "0.0571217, 0.264655, 0.413221, 0.665944, 1.09541, 1.81421, 3.01315", \
            "0.0785668, 0.296965, 0.438735, 0.681681, 1.10202, 1.81588, 3.0123", \
            "0.113522, 0.366152, 0.507109, 0.739282, 1.13995, 1.83317, 3.01733", \
            "0.168971, 0.488206, 0.643015, 0.878487, 1.26607, 1.92525, 3.06662", \
            "0.260042, 0.684073, 0.873343, 1.14142, 1.54588, 2.19173, 3.27907" \
          );
        }
      }
      timing () {
        related_pin : "XF";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "XT";
        sdf_cond : "XT == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0269769, 0.121242, 0.185999, 0.292954, 0.471746, 0.770027, 1.26735", \
            "0.0520839, 0.164427, 0.2298, 0.336881, 0.515975, 0.814514, 1.31183", \
            "0.0668027, 0.203043, 0.271894, 0.380438, 0.559727, 0.858363, 1.35555", \
            "0.0855995, 0.266774, 0.34672, 0.463579, 0.646976, 0.946171, 1.44322", \
            "0.10764, 0.3608, 0.464779, 0.605501, 0.808398, 1.11868, 1.61905", \
            "0.129223, 0.487917, 0.633785, 0.822666, 1.0759, 1.43026, 1.95929", \
            "0.142834, 0.645755, 0.855429, 1.12457, 1.47301, 1.92969, 2.55459" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0406308, 0.209483, 0.325992, 0.518813, 0.841457, 1.3798, 2.27572", \
            "0.0663719, 0.246604, 0.363722, 0.556573, 0.879581, 1.41794, 2.31439", \
            "0.0837851, 0.281469, 0.400169, 0.593722, 0.916766, 1.45515, 2.35106", \
            "0.108509, 0.343111, 0.46839, 0.665981, 0.990663, 1.52943, 2.42631", \
            "0.143222, 0.445502, 0.588025, 0.800841, 1.1357, 1.67865, 2.57715", \
            "0.194011, 0.600556, 0.77737, 1.02555, 1.39353, 1.9611, 2.87111", \
            "0.271952, 0.827422, 1.063, 1.37862, 1.8195, 2.45685, 3.42406" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192331, 0.152568, 0.246226, 0.401077, 0.660215, 1.09241, 1.81306", \
            "0.0356532, 0.158107, 0.248645, 0.401425, 0.660589, 1.09282, 1.81316", \
            "0.0500202, 0.172684, 0.258129, 0.406293, 0.662133, 1.0931, 1.81352", \
            "0.0731504, 0.209339, 0.290296, 0.429214, 0.673539, 1.09612, 1.80987", \
            "0.108448, 0.281824, 0.364986, 0.497655, 0.726299, 1.12655, 1.82437", \
            "0.163931, 0.405377, 0.50511, 0.647907, 0.870881, 1.24588, 1.90053", \
            "0.252632, 0.601237, 0.738016, 0.916299, 1.16668, 1.5428, 2.16227" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266525, 0.249648, 0.405377, 0.663002, 1.09414, 1.81364, 3.01283", \
            "0.0367794, 0.251762, 0.4061, 0.663314, 1.09493, 1.81435, 3.01275", \
            "0.047427, 0.259171, 0.410312, 0.664991, 1.0952, 1.81417, 3.01306", \
            "0.0676133, 0.281322, 0.427532, 0.675244, 1.09938, 1.815, 3.01188", \
            "0.101355, 0.332534, 0.475675, 0.714388, 1.12526, 1.827, 3.01533", \
            "0.155164, 0.429784, 0.577883, 0.813694, 1.21107, 1.88819, 3.04777", \
            "0.238349, 0.599281, 0.767497, 1.02179, 1.41668, 2.0749, 3.19116" \
          );
        }
      }
      internal_power () {
        related_pin : "XT";
        when : "XF";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00127055, 0.00145333, 0.0014573, 0.00146156, 0.00146883, 0.00146612, 0.00146193", \
            "0.00113302, 0.00136103, 0.00139934, 0.00142536, 0.00144358, 0.00145499, 0.00146232", \
            "0.00119189, 0.00131652, 0.00136134, 0.00139809, 0.0014249, 0.00144331, 0.00145523", \
            "0.0014022, 0.00130857, 0.00133883, 0.00137316, 0.00140416, 0.00142829, 0.00144517", \
            "0.00193821, 0.00146003, 0.00142253, 0.0014121, 0.00141818, 0.00143124, 0.00144467", \
            "0.00316865, 0.00204827, 0.00185727, 0.00170728, 0.00160522, 0.00154395, 0.00151091", \
            "0.00583217, 0.00370943, 0.00321358, 0.0027614, 0.00237519, 0.00207383, 0.0018598" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00155126, 0.00173403, 0.0017231, 0.00175841, 0.00174745, 0.00175028, 0.00178339", \
            "0.00141455, 0.00162812, 0.00166681, 0.00169571, 0.00171517, 0.00172842, 0.00177731", \
            "0.00146906, 0.00158188, 0.00162634, 0.00166491, 0.00169375, 0.00171392, 0.00177056", \
            "0.00166061, 0.0015754, 0.00160326, 0.00163721, 0.00166932, 0.0016957, 0.00174008", \
            "0.00216475, 0.00172056, 0.00168381, 0.00167304, 0.00167931, 0.0016936, 0.00174523", \
            "0.00333217, 0.0022844, 0.00209901, 0.00195613, 0.00185686, 0.00179918, 0.00176915", \
            "0.00591431, 0.00384718, 0.00338851, 0.00296434, 0.00259249, 0.00230922, 0.00209921" \
          );
        }
      }
      internal_power () {
        related_pin : "XF";
        when : "XT";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00129509, 0.00140849, 0.00140084, 0.00140782, 0.00142177, 0.00140616, 0.00141778", \
            "0.00119714, 0.00133417, 0.00136069, 0.00137903, 0.00139367, 0.00140432, 0.00141293", \
            "0.00125035, 0.00131414, 0.00134124, 0.00136486, 0.00138349, 0.00139772, 0.00140866", \
            "0.00144731, 0.00133367, 0.00134508, 0.00136159, 0.00137854, 0.0013934, 0.00140542", \
            "0.00195958, 0.0015104, 0.00145795, 0.00142932, 0.00141691, 0.00141467, 0.00141731", \
            "0.00312968, 0.00212376, 0.0019223, 0.00175686, 0.00163576, 0.00155479, 0.00150472", \
            "0.00564094, 0.00383045, 0.00332618, 0.0028556, 0.00244737, 0.00212268, 0.00188577" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00233016, 0.00245044, 0.00244571, 0.00245925, 0.00245845, 0.00246413, 0.00248625", \
            "0.0021776, 0.00239056, 0.00238414, 0.00242267, 0.0024338, 0.00244324, 0.00250223", \
            "0.00216625, 0.0023337, 0.00236033, 0.00240217, 0.0024128, 0.00241926, 0.00254693", \
            "0.00224732, 0.00229238, 0.0023303, 0.00237373, 0.00240421, 0.0024166, 0.0024718", \
            "0.00257657, 0.00236449, 0.00235742, 0.00237116, 0.00238915, 0.00240836, 0.00242533", \
            "0.00356939, 0.00275298, 0.00263827, 0.00255619, 0.00250193, 0.0024731, 0.00246109", \
            "0.00590273, 0.00403782, 0.00366436, 0.00333514, 0.00306116, 0.00285346, 0.00270666" \
          );
        }
      }
    }
  }
