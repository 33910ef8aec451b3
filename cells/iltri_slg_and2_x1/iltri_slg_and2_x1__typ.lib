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
            "0.277533, 0.373608, 0.491747, 0.610984, 0.809181" \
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
            "0.252128, 0.321301, 0.415516, 0.510916, 0.669406", \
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
            "0.0124573, 0.0128529, 0.0129733, 0.0130087, 0.0130319", \
            "0.0124534, 0.0128287, 0.0129585, 0.0129978, 0.013026", \
            "0.012455, 0.012764, 0.0128798, 0.0129236, 0.0129575", \
            "0.0124897, 0.0127058, 0.012843, 0.0128969, 0.0129443", \
            "0.0126165, 0.0126561, 0.0128106, 0.0128818, 0.0129424" \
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
            "0.00689963, 0.00733332, 0.00746489, 0.00751207, 0.00754997", \
            "0.00689646, 0.00727048, 0.00742825, 0.00748746, 0.00753428", \
            "0.00696013, 0.00717734, 0.00736499, 0.0074233, 0.00748192", \
            "0.00709582, 0.00714497, 0.00731975, 0.00739594, 0.00746445", \
            "0.00740665, 0.00717103, 0.00727949, 0.00735679, 0.00743481" \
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
            "0.00696608, 0.00738075, 0.00750473, 0.00754145, 0.00756683", \
            "0.00695942, 0.00729814, 0.00745921, 0.00751253, 0.00755074", \
            "0.00701974, 0.00719407, 0.00735475, 0.00742475, 0.00748372", \
            "0.00714872, 0.007157, 0.00731068, 0.007393, 0.00746537", \
            "0.00746114, 0.00717359, 0.00726374, 0.00733739, 0.00741367" \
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
            "0.0088232, 0.00923405, 0.00935282, 0.00938524, 0.00940571", \
            "0.00881631, 0.00918394, 0.00932659, 0.00936867, 0.00939715", \
            "0.00884364, 0.00907804, 0.00922171, 0.00927191, 0.0093177", \
            "0.00892826, 0.00902244, 0.00917288, 0.00924515, 0.00930548", \
            "0.00915023, 0.00900614, 0.00912604, 0.00920424, 0.00927588" \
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
            "0.0936472, 0.156406, 0.250342, 0.346231, 0.505005", \
            "0.135493, 0.198388, 0.292196, 0.388075, 0.546832", \
            "0.220549, 0.287061, 0.381649, 0.477417, 0.636025", \
            "0.29003, 0.362883, 0.4578, 0.553567, 0.712137", \
            "0.366745, 0.452392, 0.549014, 0.644597, 0.803064" \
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
            "0.0151085, 0.0155097, 0.0156621, 0.0157096, 0.0157416", \
            "0.0151099, 0.0154855, 0.015644, 0.0156963, 0.0157324", \
            "0.0151327, 0.0154233, 0.0155835, 0.0156398, 0.0156857", \
            "0.0152013, 0.0153684, 0.0155487, 0.0156089, 0.0156674", \
            "0.0154117, 0.0153394, 0.0154885, 0.0155689, 0.0156378" \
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
            "0.00826454, 0.00872856, 0.00889781, 0.00895772, 0.00900642", \
            "0.00827045, 0.00867012, 0.0088606, 0.00893312, 0.00898955", \
            "0.00834914, 0.00857407, 0.0087899, 0.00887927, 0.00895492", \
            "0.0085021, 0.00854384, 0.00872866, 0.00883103, 0.00889135", \
            "0.00884323, 0.00858214, 0.00869647, 0.00878204, 0.00887207" \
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
            "0.0151224, 0.0155237, 0.0156761, 0.0157236, 0.0157556", \
            "0.0151237, 0.0154995, 0.015658, 0.0157105, 0.0157465", \
            "0.0151467, 0.0154373, 0.0155976, 0.0156536, 0.0156995", \
            "0.0152152, 0.0153824, 0.0155627, 0.015623, 0.0156816", \
            "0.0154256, 0.0153533, 0.0155026, 0.0155831, 0.015652" \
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
            "0.00826638, 0.00873035, 0.00889949, 0.00896011, 0.00900761", \
            "0.0082723, 0.00867167, 0.00886239, 0.00893431, 0.00899074", \
            "0.00835102, 0.00857586, 0.00879146, 0.00889861, 0.00897425", \
            "0.008504, 0.00854563, 0.00873033, 0.00883222, 0.00889373", \
            "0.00884515, 0.00858394, 0.00869826, 0.00878443, 0.00887326" \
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
            "0.0138579, 0.0142696, 0.0144212, 0.0144682, 0.0144998", \
            "0.0138575, 0.0142463, 0.0144041, 0.014456, 0.0144917", \
            "0.0138699, 0.0141807, 0.0143317, 0.0143827, 0.0144289", \
            "0.0139166, 0.0141216, 0.0142821, 0.0143464, 0.0144045", \
            "0.0140675, 0.0140759, 0.014241, 0.0143242, 0.0143947" \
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
            "0.00809443, 0.0085706, 0.00872989, 0.00878547, 0.00882937", \
            "0.00809608, 0.00850559, 0.0086903, 0.00875851, 0.00881253", \
            "0.00816913, 0.00840311, 0.0086207, 0.00867922, 0.00875125", \
            "0.00831838, 0.00836858, 0.00855387, 0.00865037, 0.00871663", \
            "0.00865651, 0.00840016, 0.00851536, 0.00859882, 0.00868646" \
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
            "0.00839386, 0.00882167, 0.00897567, 0.00902326, 0.00905651", \
            "0.00839666, 0.00874195, 0.00892558, 0.00899047, 0.00903606", \
            "0.00847402, 0.00863975, 0.00881573, 0.00890071, 0.00896953", \
            "0.0086215, 0.00860764, 0.00876901, 0.00886048, 0.00894206", \
            "0.00896371, 0.00863818, 0.00872515, 0.00880113, 0.00888444" \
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
            "0.00901809, 0.00944142, 0.00958984, 0.00963098, 0.00965734", \
            "0.00901921, 0.00936431, 0.0095467, 0.00960595, 0.00964369", \
            "0.00908891, 0.00925682, 0.0094417, 0.00952067, 0.00958421", \
            "0.00922798, 0.00922028, 0.00938401, 0.0094719, 0.00955119", \
            "0.00955618, 0.00924356, 0.00933251, 0.00940882, 0.00949166" \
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
            "0.00900578, 0.00942894, 0.00957691, 0.00961793, 0.00964405", \
            "0.00900688, 0.00935177, 0.00953378, 0.00959291, 0.00963041", \
            "0.00907662, 0.00924431, 0.00942899, 0.00950779, 0.0095711", \
            "0.00921577, 0.00920782, 0.00937131, 0.009459, 0.00953806", \
            "0.00954421, 0.00923115, 0.00931985, 0.00939596, 0.00947851" \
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
            "0.0114156, 0.0118239, 0.011975, 0.0120204, 0.0120508", \
            "0.0114189, 0.0117748, 0.0119425, 0.0119983, 0.0120364", \
            "0.0114822, 0.0116774, 0.0118568, 0.0119129, 0.0119682", \
            "0.0116234, 0.0116358, 0.011806, 0.0118842, 0.0119536", \
            "0.0119649, 0.011662, 0.0117531, 0.0118287, 0.0119036" \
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
            "0.0102406, 0.0106705, 0.0108206, 0.0108631, 0.0108903", \
            "0.0102404, 0.0106205, 0.0107931, 0.010847, 0.0108817", \
            "0.0102809, 0.0105133, 0.0106842, 0.0107508, 0.0108054", \
            "0.0103792, 0.0104596, 0.0106408, 0.0107204, 0.0107925", \
            "0.0106248, 0.0104521, 0.0105759, 0.0106606, 0.0107431" \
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
            "0.0114649, 0.011884, 0.0120351, 0.012078, 0.0121058", \
            "0.0114682, 0.0118339, 0.0120069, 0.0120614, 0.0120965", \
            "0.0115288, 0.0117321, 0.0119192, 0.0119866, 0.0120334", \
            "0.0116657, 0.011688, 0.0118651, 0.0119438, 0.0120149", \
            "0.011999, 0.0117093, 0.0118076, 0.0118868, 0.0119648" \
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
            "0.274791, 0.563184, 0.875292, 1.12108, 1.47109" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.062503, 0.195448, 0.443467, 0.702366, 1.13376", \
            "0.0727275, 0.198732, 0.44388, 0.702426, 1.13378", \
            "0.118531, 0.242552, 0.468115, 0.714757, 1.13791", \
            "0.173675, 0.314501, 0.53291, 0.764477, 1.16758", \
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
            "0.252652, 0.434361, 0.66031, 0.858854, 1.16756", \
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
            "0.192673, 0.327878, 0.546062, 0.778264, 1.18208", \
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
            "0.252747, 0.434421, 0.660358, 0.858899, 1.1676", \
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
            "0.192713, 0.327913, 0.5461, 0.778306, 1.18213", \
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
            "0.060511, 0.158725, 0.332652, 0.512562, 0.811483", \
            "0.101366, 0.202943, 0.377075, 0.557002, 0.85592", \
            "0.178682, 0.315907, 0.505726, 0.688559, 0.988198", \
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
            "0.131022, 0.252574, 0.478364, 0.725096, 1.14846", \
            "0.18978, 0.325072, 0.542701, 0.774423, 1.17786", \
            "0.292422, 0.461894, 0.691586, 0.915157, 1.2931" \
          );
        }
      }
    }
  }
