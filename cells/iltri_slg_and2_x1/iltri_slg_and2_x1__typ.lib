  cell (iltri_slg_and2_x1) {
    area : 33.8688;
    cell_leakage_power : 250.612;
    leakage_power () {
      value : 297.871;
      when : "!AT&AF&!BT&BF&PC&EV";
    }
    leakage_power () {
      value : 199.403;
      when : "!AT&AF&!BT&BF&!PC&!EV";
    }
    leakage_power () {
      value : 312.532;
      when : "!AT&AF&BT&!BF&PC&EV";
    }
    leakage_power () {
      value : 199.403;
      when : "!AT&AF&BT&!BF&!PC&!EV";
    }
    leakage_power () {
      value : 286.593;
      when : "AT&!AF&!BT&BF&PC&EV";
    }
    leakage_power () {
      value : 199.403;
      when : "AT&!AF&!BT&BF&!PC&!EV";
    }
    leakage_power () {
      value : 310.291;
      when : "AT&!AF&BT&!BF&PC&EV";
    }
    leakage_power () {
      value : 199.403;
      when : "AT&!AF&BT&!BF&!PC&!EV";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (AT) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00290673;
      rise_capacitance : 0.0031059;
      fall_capacitance : 0.00270757;
    }
    pin (AF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00306289;
      rise_capacitance : 0.00357258;
      fall_capacitance : 0.0025532;
    }
    pin (BT) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00246326;
      rise_capacitance : 0.00275709;
      fall_capacitance : 0.00216943;
    }
    pin (BF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00259238;
      rise_capacitance : 0.00295877;
      fall_capacitance : 0.00222599;
    }
    pin (PC) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00193542;
      rise_capacitance : 0.00178847;
      fall_capacitance : 0.00208238;
    }
    pin (EV) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00146908;
      rise_capacitance : 0.00164976;
      fall_capacitance : 0.00128841;
    }
    pin (QT) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.18;
      timing () {
        related_pin : "EV";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "AT&!AF&BT&!BF&PC";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0942321, 0.16558, 0.280499, 0.399612, 0.597896", \
            "0.12877, 0.200934, 0.315841, 0.43493, 0.63324", \
            "0.188642, 0.26442, 0.379816, 0.498947, 0.697197", \
            "0.234617, 0.316572, 0.43279, 0.552013, 0.750275", \
            "0.277533, 0.373607, 0.491747, 0.610984, 0.809181" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.020597, 0.105609, 0.269461, 0.44192, 0.729601", \
            "0.0212457, 0.106, 0.269524, 0.441946, 0.729621", \
            "0.0248125, 0.108098, 0.270439, 0.442469, 0.729884", \
            "0.0303141, 0.111832, 0.271632, 0.442934, 0.730209", \
            "0.0410331, 0.121772, 0.275121, 0.444139, 0.730814" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "AT&!AF&BT&!BF&!EV";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0";
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0767838, 0.136963, 0.230565, 0.326365, 0.485055", \
            "0.117199, 0.177452, 0.270895, 0.366668, 0.525327", \
            "0.193406, 0.25692, 0.350977, 0.446664, 0.605012", \
            "0.252128, 0.321301, 0.415517, 0.510916, 0.669407", \
            "0.310774, 0.391619, 0.48659, 0.582065, 0.740482" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0182176, 0.0825043, 0.204302, 0.332057, 0.545291", \
            "0.0190272, 0.0825082, 0.204141, 0.33195, 0.545224", \
            "0.0251492, 0.0847614, 0.205016, 0.332421, 0.545497", \
            "0.0331195, 0.0888379, 0.206857, 0.333464, 0.546147", \
            "0.0467699, 0.098483, 0.210606, 0.335426, 0.547643" \
          );
        }
      }
      timing () {
        related_pin : "AT";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AF&BT&!BF&PC&EV";
        sdf_cond : "AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0718938, 0.143147, 0.258014, 0.377111, 0.575382", \
            "0.102434, 0.174495, 0.28953, 0.408643, 0.606961", \
            "0.149216, 0.224702, 0.340358, 0.459553, 0.657926", \
            "0.174817, 0.257085, 0.372479, 0.491763, 0.690278", \
            "0.178097, 0.275628, 0.390682, 0.509428, 0.707572" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0205591, 0.105514, 0.269425, 0.44191, 0.729601", \
            "0.0222004, 0.106276, 0.269629, 0.44199, 0.729629", \
            "0.0300521, 0.10864, 0.27118, 0.443092, 0.730385", \
            "0.0397598, 0.112505, 0.272263, 0.443921, 0.731193", \
            "0.0556099, 0.12372, 0.274874, 0.444889, 0.732045" \
          );
        }
      }
      timing () {
        related_pin : "BT";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "AT&!AF&!BF&PC&EV";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0823002, 0.153674, 0.268575, 0.387674, 0.585944", \
            "0.111017, 0.183523, 0.298574, 0.417666, 0.615972", \
            "0.161736, 0.237815, 0.353499, 0.472806, 0.671213", \
            "0.195861, 0.277938, 0.393967, 0.513487, 0.712086", \
            "0.216301, 0.312062, 0.428409, 0.547561, 0.745976" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0205957, 0.105588, 0.269452, 0.441916, 0.7296", \
            "0.0218927, 0.10629, 0.269665, 0.442, 0.72963", \
            "0.0275281, 0.10873, 0.271134, 0.443114, 0.730354", \
            "0.035353, 0.112136, 0.272279, 0.444024, 0.731336", \
            "0.0487465, 0.121535, 0.274738, 0.444911, 0.732049" \
          );
        }
      }
      internal_power () {
        related_pin : "EV";
        when : "AT&!AF&BT&!BF&PC";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00519284, 0.00558792, 0.00570828, 0.0057432, 0.0057672", \
            "0.00518831, 0.00556428, 0.00569376, 0.0057348, 0.0057612", \
            "0.00518993, 0.00549612, 0.00561504, 0.0057264, 0.0057672", \
            "0.00522466, 0.0054384, 0.00567384, 0.005712, 0.0057636", \
            "0.00535229, 0.00538884, 0.0055428, 0.0056472, 0.0057084" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        when : "AT&!AF&BT&!BF&!EV";
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0134258, 0.0139762, 0.0142096, 0.0143168, 0.0144185", \
            "0.0134458, 0.0139219, 0.0141769, 0.0142956, 0.0144036", \
            "0.0135658, 0.013858, 0.0141307, 0.0142676, 0.0143752", \
            "0.0137562, 0.0138599, 0.0141066, 0.0142216, 0.0143507", \
            "0.0141364, 0.0139376, 0.014101, 0.014217, 0.014341" \
          );
        }
      }
      internal_power () {
        related_pin : "AT";
        when : "!AF&BT&!BF&PC&EV";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00460172, 0.00502668, 0.0051618, 0.0052056, 0.0052392", \
            "0.00459498, 0.00494412, 0.00511548, 0.0051768, 0.0052224", \
            "0.00465761, 0.00484008, 0.00503412, 0.005094, 0.0051648", \
            "0.00478948, 0.00480456, 0.00498492, 0.0050712, 0.005154", \
            "0.00510755, 0.00482412, 0.00492144, 0.0050004, 0.0050832" \
          );
        }
      }
      internal_power () {
        related_pin : "BT";
        when : "AT&!AF&!BF&PC&EV";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00493189, 0.00534228, 0.00546108, 0.0054936, 0.005514", \
            "0.00492458, 0.00528792, 0.0054306, 0.0054744, 0.005502", \
            "0.00495187, 0.00518412, 0.00536448, 0.0054192, 0.0054708", \
            "0.0050367, 0.0051288, 0.00532848, 0.0054372, 0.0055008", \
            "0.00526009, 0.00511272, 0.00523236, 0.0053076, 0.0053796" \
          );
        }
      }
    }
    pin (QF) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.18;
      timing () {
        related_pin : "EV";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AT&AF&!BT&BF&PC";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.112411, 0.191449, 0.307376, 0.426613, 0.624972", \
            "0.14755, 0.227312, 0.343232, 0.462448, 0.660827", \
            "0.211111, 0.294944, 0.412158, 0.531467, 0.729764", \
            "0.262998, 0.353584, 0.471716, 0.591026, 0.789375", \
            "0.318433, 0.42388, 0.544934, 0.664421, 0.862714" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0284658, 0.110141, 0.271466, 0.443351, 0.73089", \
            "0.0291119, 0.110561, 0.27155, 0.443384, 0.730909", \
            "0.0332891, 0.113301, 0.272656, 0.443873, 0.731193", \
            "0.0398324, 0.117861, 0.274533, 0.444638, 0.731473", \
            "0.0530306, 0.129512, 0.279365, 0.446663, 0.732209" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AT&AF&!BT&BF&!EV";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0";
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0936028, 0.156345, 0.250273, 0.34616, 0.504933", \
            "0.135446, 0.198324, 0.292126, 0.388002, 0.546757", \
            "0.220479, 0.286976, 0.381555, 0.477302, 0.635902", \
            "0.289926, 0.362766, 0.457674, 0.553438, 0.712007", \
            "0.366587, 0.45222, 0.548827, 0.644411, 0.802879" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0210345, 0.0844603, 0.205541, 0.333236, 0.5465", \
            "0.0216723, 0.0846297, 0.205432, 0.333148, 0.546454", \
            "0.0276689, 0.0871726, 0.206524, 0.333592, 0.546595", \
            "0.0358708, 0.0919435, 0.208385, 0.334562, 0.547239", \
            "0.050127, 0.103122, 0.21309, 0.33704, 0.548677" \
          );
        }
      }
      timing () {
        related_pin : "EV";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AT&AF&BT&!BF&PC";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.112485, 0.191525, 0.307453, 0.42669, 0.625049", \
            "0.147621, 0.227385, 0.343306, 0.462522, 0.660901", \
            "0.211197, 0.295037, 0.412253, 0.53156, 0.729858", \
            "0.263118, 0.353714, 0.471848, 0.591162, 0.789508", \
            "0.318612, 0.424075, 0.545134, 0.664627, 0.862917" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0284587, 0.110144, 0.271467, 0.443351, 0.73089", \
            "0.0291044, 0.11056, 0.271552, 0.443385, 0.730909", \
            "0.0332814, 0.113308, 0.272656, 0.443875, 0.731194", \
            "0.0398258, 0.117878, 0.274541, 0.444638, 0.731471", \
            "0.0530166, 0.129525, 0.279376, 0.446663, 0.732206" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AT&AF&BT&!BF&!EV";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0";
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0936472, 0.156406, 0.250342, 0.346231, 0.505004", \
            "0.135493, 0.198388, 0.292196, 0.388075, 0.546832", \
            "0.220549, 0.287061, 0.381649, 0.477417, 0.636025", \
            "0.29003, 0.362883, 0.4578, 0.553567, 0.712137", \
            "0.366745, 0.452392, 0.549014, 0.644597, 0.803065" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0210425, 0.0844751, 0.205552, 0.333244, 0.546505", \
            "0.0216808, 0.0846468, 0.205445, 0.333156, 0.54646", \
            "0.027678, 0.087182, 0.206535, 0.33355, 0.546668", \
            "0.035877, 0.091952, 0.208395, 0.334572, 0.547248", \
            "0.0501312, 0.103137, 0.213108, 0.337062, 0.548685" \
          );
        }
      }
      timing () {
        related_pin : "EV";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "AT&!AF&!BT&BF&PC";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.107365, 0.182166, 0.29762, 0.416827, 0.615173", \
            "0.142395, 0.217874, 0.333316, 0.452514, 0.650877", \
            "0.205131, 0.284227, 0.400557, 0.519706, 0.718012", \
            "0.255611, 0.340756, 0.457921, 0.577165, 0.775496", \
            "0.30774, 0.406668, 0.526147, 0.64549, 0.843753" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.02406, 0.108316, 0.27102, 0.443244, 0.730873", \
            "0.0246273, 0.108743, 0.271074, 0.443276, 0.730888", \
            "0.0281681, 0.11102, 0.272028, 0.443686, 0.731102", \
            "0.0336991, 0.115186, 0.273583, 0.444387, 0.731495", \
            "0.0447627, 0.125614, 0.277705, 0.44601, 0.732113" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "AT&!AF&!BT&BF&!EV";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0";
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0879108, 0.150292, 0.244063, 0.339874, 0.498572", \
            "0.129261, 0.1918, 0.285435, 0.381232, 0.539908", \
            "0.21092, 0.277381, 0.37176, 0.467262, 0.625792", \
            "0.276102, 0.349231, 0.443861, 0.539638, 0.698123", \
            "0.345443, 0.431852, 0.528258, 0.623508, 0.781868" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.02068, 0.0841942, 0.205328, 0.33303, 0.546293", \
            "0.0214312, 0.0843546, 0.205191, 0.33293, 0.546239", \
            "0.0278304, 0.0871445, 0.206396, 0.3333, 0.546449", \
            "0.0363028, 0.0921694, 0.208235, 0.334256, 0.547027", \
            "0.0508434, 0.103901, 0.213205, 0.33693, 0.548524" \
          );
        }
      }
      timing () {
        related_pin : "AT";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AF&!BT&BF&PC&EV";
        sdf_cond : "AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0854341, 0.160117, 0.27553, 0.39472, 0.593052", \
            "0.118153, 0.193606, 0.309145, 0.428359, 0.626734", \
            "0.172788, 0.252544, 0.368844, 0.488229, 0.686652", \
            "0.207312, 0.294899, 0.411277, 0.530598, 0.729167", \
            "0.225464, 0.329802, 0.446918, 0.565719, 0.76392" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0239968, 0.108227, 0.270996, 0.44324, 0.730874", \
            "0.0255448, 0.108985, 0.271182, 0.443304, 0.730902", \
            "0.0335866, 0.112048, 0.272924, 0.444362, 0.731584", \
            "0.0436167, 0.116892, 0.27428, 0.44534, 0.732429", \
            "0.0600128, 0.130452, 0.278162, 0.446775, 0.733265" \
          );
        }
      }
      timing () {
        related_pin : "AF";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AT&BT&!BF&PC&EV";
        sdf_cond : "AT == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0930025, 0.17136, 0.287279, 0.406496, 0.604834", \
            "0.125124, 0.205052, 0.321262, 0.440522, 0.6389", \
            "0.178934, 0.264755, 0.382716, 0.502567, 0.701222", \
            "0.214708, 0.307733, 0.42634, 0.546321, 0.745435", \
            "0.235299, 0.342723, 0.46433, 0.58382, 0.782735" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0267004, 0.109987, 0.271461, 0.443353, 0.73089", \
            "0.0285371, 0.111144, 0.271789, 0.443476, 0.730927", \
            "0.0341587, 0.115814, 0.274575, 0.445456, 0.732151", \
            "0.0432663, 0.122491, 0.277202, 0.447153, 0.733835", \
            "0.0593526, 0.136502, 0.282937, 0.44944, 0.735217" \
          );
        }
      }
      timing () {
        related_pin : "AF";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AT&!BT&BF&PC&EV";
        sdf_cond : "AT == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1 && EV == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0929413, 0.171298, 0.287215, 0.406431, 0.604768", \
            "0.125052, 0.204989, 0.321197, 0.440456, 0.638833", \
            "0.17882, 0.264673, 0.382634, 0.502482, 0.701136", \
            "0.214558, 0.307623, 0.426235, 0.546215, 0.745328", \
            "0.23509, 0.342545, 0.464191, 0.583681, 0.782592" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0267083, 0.109985, 0.27146, 0.443352, 0.73089", \
            "0.0285498, 0.111144, 0.271788, 0.443477, 0.730927", \
            "0.0341661, 0.115831, 0.274573, 0.445457, 0.732152", \
            "0.0432719, 0.122537, 0.277215, 0.447154, 0.733835", \
            "0.0593712, 0.136576, 0.282973, 0.449452, 0.73522" \
          );
        }
      }
      timing () {
        related_pin : "BT";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AT&AF&!BF&PC&EV";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BF == 1'b0 && PC == 1'b1 && EV == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.099597, 0.178475, 0.294384, 0.413613, 0.611963", \
            "0.129831, 0.209764, 0.325777, 0.445011, 0.643388", \
            "0.187696, 0.272673, 0.389956, 0.509443, 0.707887", \
            "0.231375, 0.324299, 0.442195, 0.561742, 0.760336", \
            "0.269188, 0.378498, 0.498415, 0.61771, 0.816133" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0282174, 0.11007, 0.271451, 0.443348, 0.730889", \
            "0.0296095, 0.110789, 0.271627, 0.443417, 0.730908", \
            "0.0365846, 0.11423, 0.273462, 0.444472, 0.731535", \
            "0.046307, 0.119375, 0.275405, 0.445428, 0.732329", \
            "0.063104, 0.132392, 0.279769, 0.447295, 0.733248" \
          );
        }
      }
      timing () {
        related_pin : "BF";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "AT&!AF&!BT&PC&EV";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0972368, 0.172091, 0.287539, 0.406728, 0.605056", \
            "0.127363, 0.203193, 0.318774, 0.437971, 0.636326", \
            "0.184231, 0.264043, 0.380639, 0.500168, 0.698629", \
            "0.226398, 0.312616, 0.42967, 0.549192, 0.74792", \
            "0.26097, 0.361436, 0.479535, 0.598829, 0.797393" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0240647, 0.108308, 0.27102, 0.443244, 0.730873", \
            "0.0252238, 0.108995, 0.271211, 0.443323, 0.730897", \
            "0.0308185, 0.111882, 0.273039, 0.444445, 0.731645", \
            "0.0387305, 0.116069, 0.274345, 0.445506, 0.732592", \
            "0.0525353, 0.126767, 0.277849, 0.446892, 0.733555" \
          );
        }
      }
      timing () {
        related_pin : "BF";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!AT&AF&!BT&PC&EV";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && PC == 1'b1 && EV == 1'b1";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.102136, 0.181133, 0.297054, 0.416275, 0.614616", \
            "0.132526, 0.212586, 0.328642, 0.447873, 0.646243", \
            "0.190935, 0.275984, 0.393367, 0.512988, 0.711452", \
            "0.235433, 0.328223, 0.446287, 0.565916, 0.764622", \
            "0.274711, 0.383597, 0.503547, 0.622927, 0.821509" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0282928, 0.110106, 0.271463, 0.443351, 0.73089", \
            "0.0296693, 0.110899, 0.271646, 0.443412, 0.730917", \
            "0.0364754, 0.114303, 0.273688, 0.444572, 0.731573", \
            "0.0460254, 0.119425, 0.275461, 0.445727, 0.732587", \
            "0.0626209, 0.132021, 0.279732, 0.44751, 0.733521" \
          );
        }
      }
      internal_power () {
        related_pin : "EV";
        when : "!AT&AF&!BT&BF&PC";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00541721, 0.00581784, 0.00597012, 0.006018, 0.0060492", \
            "0.00541778, 0.00579864, 0.00595644, 0.0060096, 0.0060444", \
            "0.00544066, 0.00572448, 0.0060306, 0.0060276, 0.006078", \
            "0.00550926, 0.00567288, 0.00585924, 0.0059832, 0.0060408", \
            "0.00572045, 0.00564516, 0.00580176, 0.0058752, 0.0059448" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        when : "!AT&AF&!BT&BF&!EV";
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0169781, 0.0175765, 0.0178642, 0.017995, 0.0181177", \
            "0.0170098, 0.0175268, 0.0178308, 0.0179725, 0.0181016", \
            "0.0171522, 0.0174649, 0.0177836, 0.0179335, 0.0180773", \
            "0.0173678, 0.017474, 0.0177437, 0.0179017, 0.0180583", \
            "0.0177901, 0.0175724, 0.0177524, 0.0178842, 0.018028" \
          );
        }
      }
      internal_power () {
        related_pin : "EV";
        when : "!AT&AF&BT&!BF&PC";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00542291, 0.00582372, 0.00597588, 0.0060228, 0.0060552", \
            "0.0054235, 0.0058044, 0.00596232, 0.0060156, 0.0060504", \
            "0.0054464, 0.00573024, 0.00603672, 0.0060336, 0.006084", \
            "0.00551504, 0.00567876, 0.00586488, 0.0059892, 0.006048", \
            "0.00572621, 0.00565092, 0.0058074, 0.0058812, 0.0059496" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        when : "!AT&AF&BT&!BF&!EV";
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.016988, 0.0175864, 0.0178739, 0.0180047, 0.0181272", \
            "0.0170197, 0.0175378, 0.0178405, 0.0179821, 0.0181111", \
            "0.0171622, 0.0174748, 0.0177934, 0.0179476, 0.0180917", \
            "0.0173779, 0.0174839, 0.0177535, 0.0179113, 0.0180677", \
            "0.0178001, 0.0175823, 0.0177623, 0.0178936, 0.0180373" \
          );
        }
      }
      internal_power () {
        related_pin : "EV";
        when : "AT&!AF&!BT&BF&PC";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.005405, 0.00581628, 0.00596772, 0.0060144, 0.0060468", \
            "0.00540401, 0.00579396, 0.00595104, 0.0060036, 0.0060384", \
            "0.00541627, 0.00572376, 0.00595176, 0.0060084, 0.0060624", \
            "0.00546317, 0.0056658, 0.00588456, 0.0060252, 0.0060852", \
            "0.00561476, 0.00562032, 0.00578496, 0.005868, 0.0059376" \
          );
        }
      }
      internal_power () {
        related_pin : "PC";
        when : "AT&!AF&!BT&BF&!EV";
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0158087, 0.0164022, 0.0166637, 0.01678, 0.0168876", \
            "0.0158334, 0.0163457, 0.0166276, 0.016756, 0.0168708", \
            "0.0159629, 0.0162725, 0.0165768, 0.0166946, 0.0168252", \
            "0.0161669, 0.0162721, 0.0165259, 0.0166778, 0.016821", \
            "0.0165746, 0.0163554, 0.0165232, 0.0166398, 0.0167748" \
          );
        }
      }
      internal_power () {
        related_pin : "AT";
        when : "!AF&!BT&BF&PC&EV";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0048639, 0.00530184, 0.00546684, 0.0055212, 0.0055632", \
            "0.00486654, 0.00522216, 0.0054162, 0.0054888, 0.0055416", \
            "0.00494618, 0.00511992, 0.00530352, 0.0054144, 0.0054948", \
            "0.00509653, 0.00508932, 0.00525924, 0.0053748, 0.0054648", \
            "0.00544438, 0.00512292, 0.0052176, 0.005298, 0.005388" \
          );
        }
      }
      internal_power () {
        related_pin : "AF";
        when : "!AT&BT&!BF&PC&EV";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00528691, 0.00570972, 0.00585804, 0.0058992, 0.0059256", \
            "0.00528763, 0.00563304, 0.00581496, 0.0058752, 0.0059124", \
            "0.00535724, 0.00552312, 0.00576312, 0.0059196, 0.0059856", \
            "0.0054965, 0.00548736, 0.00564864, 0.0057264, 0.0058044", \
            "0.00582616, 0.00551028, 0.00559368, 0.0056664, 0.0057492" \
          );
        }
      }
      internal_power () {
        related_pin : "AF";
        when : "!AT&!BT&BF&PC&EV";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00528475, 0.00570732, 0.00585528, 0.0058968, 0.0059232", \
            "0.00528545, 0.00563064, 0.0058122, 0.0058728, 0.0059088", \
            "0.0053551, 0.00552072, 0.00576024, 0.005916, 0.005982", \
            "0.00549444, 0.00548508, 0.00564624, 0.005724, 0.005802", \
            "0.00582433, 0.005508, 0.00559116, 0.005664, 0.0057456" \
          );
        }
      }
      internal_power () {
        related_pin : "BT";
        when : "!AT&AF&!BF&PC&EV";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00505386, 0.00546168, 0.00561276, 0.005658, 0.0056892", \
            "0.00505678, 0.00541296, 0.00558048, 0.0056376, 0.0056748", \
            "0.00512005, 0.00531084, 0.00553452, 0.0056556, 0.0057144", \
            "0.00526142, 0.0052728, 0.00542496, 0.0055404, 0.0056088", \
            "0.00560434, 0.00529788, 0.00539232, 0.0054576, 0.0055332" \
          );
        }
      }
      internal_power () {
        related_pin : "BF";
        when : "AT&!AF&!BT&PC&EV";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0052312, 0.0056604, 0.00581064, 0.0058536, 0.0058812", \
            "0.0052305, 0.00560664, 0.00577908, 0.0058344, 0.005868", \
            "0.00527093, 0.00550104, 0.00570636, 0.0058392, 0.0059004", \
            "0.00536947, 0.00544776, 0.00562656, 0.0057612, 0.0058344", \
            "0.00561648, 0.00544044, 0.00556368, 0.0056472, 0.00573" \
          );
        }
      }
      internal_power () {
        related_pin : "BF";
        when : "!AT&AF&!BT&PC&EV";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00524312, 0.0056616, 0.0058128, 0.005856, 0.0058836", \
            "0.00524592, 0.00561012, 0.00578292, 0.005838, 0.0058728", \
            "0.00530653, 0.00550524, 0.0057312, 0.0058908, 0.0059244", \
            "0.00544356, 0.0054636, 0.00562512, 0.0057396, 0.0058116", \
            "0.00577835, 0.00548556, 0.0055818, 0.005652, 0.0057312" \
          );
        }
      }
    }
    pin (XT) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.18;
      timing () {
        related_pin : "EV";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "AT&!AF&BT&!BF&PC";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1";
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0719683, 0.206318, 0.452707, 0.709514, 1.13731", \
            "0.106206, 0.243062, 0.489553, 0.746357, 1.17415", \
            "0.164533, 0.322503, 0.576939, 0.835091, 1.2632", \
            "0.20872, 0.401668, 0.676676, 0.942668, 1.37484", \
            "0.249671, 0.516235, 0.839763, 1.13005, 1.58224" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0576907, 0.233055, 0.558154, 0.897594, 1.4634", \
            "0.0614673, 0.234166, 0.558278, 0.89762, 1.4634", \
            "0.0808018, 0.252023, 0.567543, 0.901989, 1.4647", \
            "0.109587, 0.28635, 0.596329, 0.922851, 1.47614", \
            "0.168431, 0.361766, 0.67088, 0.989851, 1.52796" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "AT&!AF&BT&!BF&!EV";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0534568, 0.152458, 0.326478, 0.506396, 0.805308", \
            "0.0934108, 0.196643, 0.370903, 0.550836, 0.849746", \
            "0.165855, 0.308329, 0.499291, 0.682378, 0.982035", \
            "0.220834, 0.416694, 0.647138, 0.846897, 1.15612", \
            "0.274791, 0.563184, 0.875291, 1.12108, 1.47109" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.062503, 0.195448, 0.443467, 0.702366, 1.13376", \
            "0.0727275, 0.198732, 0.44388, 0.702426, 1.13378", \
            "0.118531, 0.242552, 0.468116, 0.714758, 1.13791", \
            "0.173675, 0.314501, 0.532911, 0.764478, 1.16758", \
            "0.269801, 0.449311, 0.681523, 0.905501, 1.28331" \
          );
        }
      }
    }
    pin (XF) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.18;
      timing () {
        related_pin : "EV";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!AT&AF&!BT&BF&PC";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1";
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0807957, 0.215688, 0.463183, 0.720936, 1.14992", \
            "0.115582, 0.252508, 0.500044, 0.757792, 1.18678", \
            "0.176863, 0.332664, 0.587671, 0.846622, 1.2758", \
            "0.225685, 0.413289, 0.68796, 0.954364, 1.38751", \
            "0.276344, 0.531207, 0.852592, 1.14267, 1.59533" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.082689, 0.257543, 0.582553, 0.921953, 1.48772", \
            "0.0862543, 0.25857, 0.582661, 0.921981, 1.48773", \
            "0.107388, 0.276342, 0.591648, 0.926217, 1.48903", \
            "0.140137, 0.31151, 0.620497, 0.946951, 1.50033", \
            "0.207959, 0.389304, 0.695544, 1.01403, 1.55194" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!AT&AF&!BT&BF&!EV";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.065654, 0.163739, 0.337704, 0.517636, 0.816574", \
            "0.107069, 0.207984, 0.382127, 0.562078, 0.86101", \
            "0.187856, 0.321917, 0.51093, 0.693668, 0.993289", \
            "0.252652, 0.434361, 0.660309, 0.858854, 1.16756", \
            "0.323048, 0.588494, 0.892223, 1.13529, 1.48355" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0774832, 0.210568, 0.458634, 0.717575, 1.14902", \
            "0.0864234, 0.213421, 0.458999, 0.717628, 1.14904", \
            "0.133701, 0.255768, 0.48218, 0.729431, 1.15301", \
            "0.192673, 0.327878, 0.546063, 0.778264, 1.18208", \
            "0.295953, 0.464558, 0.69448, 0.918526, 1.29681" \
          );
        }
      }
      timing () {
        related_pin : "EV";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!AT&AF&BT&!BF&PC";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && PC == 1'b1";
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0808772, 0.215769, 0.463262, 0.721013, 1.15", \
            "0.115658, 0.25258, 0.500113, 0.757859, 1.18684", \
            "0.176955, 0.332733, 0.587731, 0.846678, 1.27586", \
            "0.225808, 0.41337, 0.688023, 0.954421, 1.38756", \
            "0.27653, 0.531313, 0.852668, 1.14273, 1.59539" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0826974, 0.257554, 0.582564, 0.921963, 1.48773", \
            "0.086261, 0.25858, 0.582672, 0.921991, 1.48774", \
            "0.107402, 0.276352, 0.591658, 0.926226, 1.48904", \
            "0.140164, 0.311525, 0.620506, 0.94696, 1.50035", \
            "0.208004, 0.389323, 0.695558, 1.01404, 1.55194" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!AT&AF&BT&!BF&!EV";
        sdf_cond : "AT == 1'b0 && AF == 1'b1 && BT == 1'b1 && BF == 1'b0 && EV == 1'b0";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0656874, 0.163776, 0.337744, 0.517678, 0.816617", \
            "0.107106, 0.208022, 0.382167, 0.562119, 0.861053", \
            "0.187918, 0.321963, 0.510971, 0.693708, 0.993329", \
            "0.252747, 0.434421, 0.660357, 0.858899, 1.1676", \
            "0.323197, 0.588583, 0.892285, 1.13534, 1.48359" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0775302, 0.210615, 0.458682, 0.717624, 1.14908", \
            "0.0864628, 0.213467, 0.459047, 0.717677, 1.14909", \
            "0.133737, 0.255805, 0.482222, 0.729478, 1.15306", \
            "0.192713, 0.327913, 0.546101, 0.778306, 1.18213", \
            "0.296004, 0.464593, 0.694518, 0.918567, 1.29686" \
          );
        }
      }
      timing () {
        related_pin : "EV";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "AT&!AF&!BT&BF&PC";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && PC == 1'b1";
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0802287, 0.21447, 0.460918, 0.717772, 1.14563", \
            "0.114973, 0.251249, 0.497778, 0.754631, 1.18249", \
            "0.175974, 0.331248, 0.585289, 0.843417, 1.27155", \
            "0.224265, 0.411567, 0.685395, 0.951067, 1.38323", \
            "0.273428, 0.528683, 0.849513, 1.13903, 1.59086" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0724548, 0.247428, 0.57246, 0.911879, 1.47767", \
            "0.0759746, 0.248431, 0.572581, 0.911906, 1.47768", \
            "0.09604, 0.266065, 0.581627, 0.916159, 1.47894", \
            "0.126687, 0.300605, 0.610194, 0.936799, 1.49028", \
            "0.189902, 0.376902, 0.684886, 1.00369, 1.54182" \
          );
        }
      }
      timing () {
        related_pin : "PC";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "AT&!AF&!BT&BF&!EV";
        sdf_cond : "AT == 1'b1 && AF == 1'b0 && BT == 1'b0 && BF == 1'b1 && EV == 1'b0";
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.060511, 0.158725, 0.332652, 0.512563, 0.811483", \
            "0.101366, 0.202943, 0.377075, 0.557002, 0.85592", \
            "0.178682, 0.315907, 0.505725, 0.688559, 0.988198", \
            "0.239317, 0.426562, 0.654421, 0.853478, 1.16237", \
            "0.302714, 0.577332, 0.884638, 1.12891, 1.47793" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0736451, 0.206328, 0.454194, 0.713037, 1.14439", \
            "0.0832756, 0.209372, 0.45458, 0.713094, 1.14441", \
            "0.131022, 0.252574, 0.478365, 0.725097, 1.14846", \
            "0.18978, 0.325072, 0.542701, 0.774423, 1.17786", \
            "0.292422, 0.461894, 0.691586, 0.915157, 1.2931" \
          );
        }
      }
    }
  }
