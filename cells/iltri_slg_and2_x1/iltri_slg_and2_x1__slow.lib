  cell (iltri_slg_and2_x1) {
    area : 33.8688;
    cell_leakage_power : 1126.41;
    leakage_power () {
      value : 1076.63;
      when : "!AT&AF&!BT&BF&PC&EV";
    }
    leakage_power () {
      value : 1073.6;
      when : "!AT&AF&!BT&BF&!PC&!EV";
    }
    leakage_power () {
      value : 1171.82;
      when : "!AT&AF&BT&!BF&PC&EV";
    }
    leakage_power () {
      value : 1073.6;
      when : "!AT&AF&BT&!BF&!PC&!EV";
    }
    leakage_power () {
      value : 1155.25;
      when : "AT&!AF&!BT&BF&PC&EV";
    }
    leakage_power () {
      value : 1073.6;
      when : "AT&!AF&!BT&BF&!PC&!EV";
    }
    leakage_power () {
      value : 1313.17;
      when : "AT&!AF&BT&!BF&PC&EV";
    }
    leakage_power () {
      value : 1073.6;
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
      capacitance : 0.00294028;
      rise_capacitance : 0.00312397;
      fall_capacitance : 0.00275659;
    }
    pin (AF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00301943;
      rise_capacitance : 0.00350667;
      fall_capacitance : 0.00253219;
    }
    pin (BT) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00239619;
      rise_capacitance : 0.0026959;
      fall_capacitance : 0.00209649;
    }
    pin (BF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00253944;
      rise_capacitance : 0.00292008;
      fall_capacitance : 0.00215879;
    }
    pin (PC) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00189554;
      rise_capacitance : 0.00175054;
      fall_capacitance : 0.00204054;
    }
    pin (EV) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00144388;
      rise_capacitance : 0.00162253;
      fall_capacitance : 0.00126523;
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
            "0.150708, 0.262574, 0.442617, 0.629244, 0.939929", \
            "0.192865, 0.305135, 0.485175, 0.67179, 0.982494", \
            "0.277018, 0.392326, 0.573177, 0.759906, 1.07056", \
            "0.352572, 0.473561, 0.65476, 0.841505, 1.15217", \
            "0.44914, 0.583895, 0.766464, 0.953153, 1.26384" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0333098, 0.16446, 0.417614, 0.684153, 1.12879", \
            "0.0336354, 0.164623, 0.41764, 0.684174, 1.1288", \
            "0.0368318, 0.166269, 0.418222, 0.684496, 1.12896", \
            "0.0422889, 0.169487, 0.419081, 0.684935, 1.12924", \
            "0.0542215, 0.178177, 0.421932, 0.686137, 1.12997" \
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
            "0.116495, 0.21501, 0.371134, 0.531237, 0.796609", \
            "0.161707, 0.259867, 0.415899, 0.575992, 0.841362", \
            "0.264238, 0.364312, 0.5206, 0.680531, 0.945757", \
            "0.357261, 0.462386, 0.618556, 0.778448, 1.04347", \
            "0.476366, 0.593288, 0.74967, 0.909369, 1.1744" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0294209, 0.136307, 0.33872, 0.550783, 0.904654", \
            "0.0295467, 0.136111, 0.338546, 0.550685, 0.904599", \
            "0.0348929, 0.137043, 0.338646, 0.550634, 0.904521", \
            "0.0435648, 0.140275, 0.339691, 0.551263, 0.904792", \
            "0.0596722, 0.148723, 0.342784, 0.553277, 0.906246" \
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
            "0.115177, 0.226899, 0.406835, 0.59342, 0.904054", \
            "0.15095, 0.263047, 0.443118, 0.629729, 0.940407", \
            "0.221036, 0.336113, 0.517156, 0.703998, 1.01468", \
            "0.274366, 0.395525, 0.576456, 0.763502, 1.07441", \
            "0.323848, 0.461211, 0.641445, 0.828086, 1.13898" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0332224, 0.164284, 0.417556, 0.684139, 1.12879", \
            "0.0341787, 0.164665, 0.417633, 0.684166, 1.12881", \
            "0.0415885, 0.167116, 0.418998, 0.685036, 1.12921", \
            "0.0530687, 0.170495, 0.420471, 0.686305, 1.13023", \
            "0.0733838, 0.180001, 0.422848, 0.68778, 1.13183" \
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
            "0.132383, 0.244275, 0.424261, 0.610847, 0.921481", \
            "0.166273, 0.278774, 0.458837, 0.645424, 0.956081", \
            "0.239176, 0.355188, 0.536402, 0.723219, 1.03389", \
            "0.302026, 0.423464, 0.604982, 0.792122, 1.10305", \
            "0.372785, 0.507869, 0.689451, 0.876438, 1.18758" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0332892, 0.164408, 0.417594, 0.684146, 1.12879", \
            "0.0340803, 0.164745, 0.417651, 0.684176, 1.1288", \
            "0.0393201, 0.167197, 0.419039, 0.685038, 1.1292", \
            "0.047681, 0.170333, 0.42056, 0.686344, 1.13022", \
            "0.0640614, 0.178293, 0.422829, 0.687866, 1.13189" \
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
            "0.00998618, 0.0102969, 0.0103901, 0.0104184, 0.0104383", \
            "0.00998402, 0.0102885, 0.0103859, 0.010416, 0.0104379", \
            "0.00997545, 0.0102496, 0.0103533, 0.0103774, 0.010405", \
            "0.00997521, 0.01021, 0.010332, 0.0103793, 0.0104137", \
            "0.010001, 0.010161, 0.0102901, 0.0103445, 0.0103882" \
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
            "0.0057099, 0.00607238, 0.00618733, 0.00623258, 0.00627183", \
            "0.00571036, 0.00604234, 0.00617099, 0.00622175, 0.00626493", \
            "0.00572637, 0.00597919, 0.00613536, 0.00618622, 0.00623911", \
            "0.00577737, 0.00594519, 0.00609569, 0.00616877, 0.00623759", \
            "0.00589929, 0.00593391, 0.00606187, 0.00613327, 0.00620236" \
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
            "0.00579405, 0.00612915, 0.006226, 0.0062561, 0.00627836", \
            "0.00578524, 0.00608549, 0.00620438, 0.00624284, 0.00627107", \
            "0.0057874, 0.00600521, 0.00614739, 0.00620284, 0.00624599", \
            "0.00582272, 0.00596082, 0.00609904, 0.00616551, 0.00622035", \
            "0.00592504, 0.00593412, 0.00604883, 0.00611717, 0.00618148" \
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
            "0.00714578, 0.00747061, 0.00756066, 0.00758556, 0.00760207", \
            "0.00713959, 0.00744731, 0.00755019, 0.0075795, 0.00759916", \
            "0.00713213, 0.00737729, 0.00750732, 0.00753951, 0.00757007", \
            "0.0071479, 0.00732562, 0.00746096, 0.00751736, 0.0075595", \
            "0.00721153, 0.00728269, 0.00740598, 0.00747021, 0.0075246" \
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
            "0.183316, 0.308005, 0.489702, 0.676537, 0.987354", \
            "0.225759, 0.350757, 0.53244, 0.719268, 1.0301", \
            "0.313279, 0.441493, 0.624161, 0.811118, 1.12189", \
            "0.394745, 0.52944, 0.712926, 0.899884, 1.21069", \
            "0.504612, 0.654449, 0.84042, 1.02746, 1.33827" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.047097, 0.172207, 0.42115, 0.686737, 1.13114", \
            "0.0473681, 0.172403, 0.421181, 0.68675, 1.13115", \
            "0.0510589, 0.174367, 0.421849, 0.687006, 1.13124", \
            "0.0576441, 0.178577, 0.423379, 0.687624, 1.13154", \
            "0.0722185, 0.189054, 0.427449, 0.689364, 1.13231" \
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
            "0.144098, 0.246499, 0.403098, 0.563368, 0.828914", \
            "0.189816, 0.29201, 0.448552, 0.608824, 0.874375", \
            "0.300527, 0.404808, 0.561648, 0.721869, 0.987325", \
            "0.405689, 0.515701, 0.672592, 0.832605, 1.09791", \
            "0.546317, 0.669556, 0.827187, 0.987274, 1.25249" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0341633, 0.139429, 0.34089, 0.55294, 0.906885", \
            "0.0342456, 0.139373, 0.340798, 0.552874, 0.906849", \
            "0.0391596, 0.140584, 0.340799, 0.552758, 0.906756", \
            "0.0479593, 0.14444, 0.341993, 0.553294, 0.906944", \
            "0.0647375, 0.154343, 0.34569, 0.555356, 0.908219" \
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
            "0.183452, 0.308144, 0.489843, 0.676679, 0.987496", \
            "0.225889, 0.350888, 0.532575, 0.719403, 1.03024", \
            "0.313418, 0.441638, 0.624308, 0.811265, 1.12204", \
            "0.39492, 0.529627, 0.713117, 0.900075, 1.21088", \
            "0.504864, 0.654723, 0.840702, 1.02774, 1.33856" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0470786, 0.172213, 0.421152, 0.686739, 1.13114", \
            "0.0473508, 0.172411, 0.421183, 0.686752, 1.13115", \
            "0.0510435, 0.174373, 0.421855, 0.687005, 1.13124", \
            "0.0576261, 0.17858, 0.423387, 0.687629, 1.13154", \
            "0.0721986, 0.189063, 0.427455, 0.689371, 1.13231" \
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
            "0.144171, 0.246601, 0.403209, 0.563477, 0.829015", \
            "0.189888, 0.29211, 0.448662, 0.608932, 0.874475", \
            "0.300617, 0.404923, 0.56177, 0.72199, 0.987437", \
            "0.40581, 0.515845, 0.672744, 0.832738, 1.09805", \
            "0.546486, 0.669749, 0.827385, 0.987467, 1.25266" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0341814, 0.139456, 0.34091, 0.552953, 0.906895", \
            "0.0342626, 0.139398, 0.340819, 0.552889, 0.906859", \
            "0.0391761, 0.140608, 0.340818, 0.552772, 0.906767", \
            "0.0479705, 0.144464, 0.342021, 0.553279, 0.906905", \
            "0.0647511, 0.15438, 0.345726, 0.555381, 0.908237" \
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
            "0.174503, 0.292301, 0.473261, 0.660054, 0.970856", \
            "0.216909, 0.335008, 0.515957, 0.702743, 1.01356", \
            "0.303762, 0.424729, 0.606533, 0.793438, 1.1042", \
            "0.383983, 0.510614, 0.692979, 0.879875, 1.19065", \
            "0.490913, 0.631009, 0.815281, 1.0022, 1.31296" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0394532, 0.169239, 0.420429, 0.686564, 1.13111", \
            "0.0396909, 0.169421, 0.420451, 0.686585, 1.13112", \
            "0.042793, 0.1712, 0.421047, 0.686791, 1.13124", \
            "0.0482757, 0.174894, 0.422276, 0.687367, 1.13152", \
            "0.0604435, 0.184213, 0.425674, 0.688833, 1.13222" \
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
            "0.135755, 0.237611, 0.393924, 0.554042, 0.81943", \
            "0.181333, 0.282935, 0.43919, 0.599307, 0.8647", \
            "0.289317, 0.393283, 0.549819, 0.709879, 0.975149", \
            "0.390197, 0.500268, 0.656842, 0.816737, 1.08187", \
            "0.522953, 0.646902, 0.804229, 0.964096, 1.22909" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0336648, 0.138995, 0.340488, 0.552532, 0.906468", \
            "0.0337827, 0.138919, 0.340368, 0.552461, 0.906428", \
            "0.0391795, 0.140184, 0.34043, 0.55237, 0.906309", \
            "0.0484387, 0.144345, 0.341669, 0.552894, 0.906513", \
            "0.0657981, 0.154765, 0.345455, 0.554978, 0.907794" \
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
            "0.139853, 0.257489, 0.438378, 0.625137, 0.9359", \
            "0.17694, 0.294815, 0.475806, 0.662598, 0.973402", \
            "0.255583, 0.37708, 0.558995, 0.746, 1.05682", \
            "0.319809, 0.448575, 0.630719, 0.817897, 1.1289", \
            "0.388097, 0.53507, 0.717446, 0.904298, 1.21531" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0393236, 0.169083, 0.420393, 0.68656, 1.13111", \
            "0.0400983, 0.169434, 0.420448, 0.686589, 1.13113", \
            "0.0475658, 0.172184, 0.421782, 0.687322, 1.13146", \
            "0.0593801, 0.176637, 0.423546, 0.688503, 1.13236", \
            "0.0805007, 0.188604, 0.426897, 0.690339, 1.13395" \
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
            "0.15123, 0.274424, 0.456078, 0.642875, 0.953648", \
            "0.187932, 0.311593, 0.493409, 0.680241, 0.991048", \
            "0.265233, 0.394751, 0.578338, 0.765601, 1.0765", \
            "0.329896, 0.467157, 0.651792, 0.839706, 1.15118", \
            "0.400635, 0.554701, 0.740898, 0.92876, 1.2408" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0433106, 0.171787, 0.421107, 0.686733, 1.13114", \
            "0.0441308, 0.172257, 0.42122, 0.686771, 1.13115", \
            "0.0506529, 0.176528, 0.423538, 0.68808, 1.13172", \
            "0.0598545, 0.182622, 0.426549, 0.690479, 1.13355", \
            "0.0797336, 0.197017, 0.431568, 0.693562, 1.13654" \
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
            "0.151162, 0.274357, 0.456005, 0.642799, 0.953566", \
            "0.187863, 0.311529, 0.49334, 0.680168, 0.990969", \
            "0.265122, 0.394686, 0.578268, 0.765526, 1.07642", \
            "0.329747, 0.467079, 0.651712, 0.83962, 1.15109", \
            "0.400435, 0.554586, 0.740796, 0.928651, 1.24068" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0433293, 0.171784, 0.421105, 0.686732, 1.13114", \
            "0.0441532, 0.172254, 0.421219, 0.68677, 1.13115", \
            "0.0506811, 0.176539, 0.423538, 0.688079, 1.13172", \
            "0.0598601, 0.182663, 0.426555, 0.690478, 1.13355", \
            "0.0797456, 0.197119, 0.431592, 0.693564, 1.13654" \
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
            "0.163006, 0.287234, 0.46888, 0.655691, 0.966478", \
            "0.197716, 0.322373, 0.504067, 0.690886, 1.0017", \
            "0.277527, 0.406687, 0.589543, 0.776568, 1.08738", \
            "0.350747, 0.48764, 0.671285, 0.858565, 1.16958", \
            "0.441334, 0.596051, 0.781335, 0.968517, 1.27969" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0463155, 0.172022, 0.421113, 0.68673, 1.13114", \
            "0.0470221, 0.17234, 0.421167, 0.686755, 1.13114", \
            "0.0534374, 0.175302, 0.422487, 0.687373, 1.13144", \
            "0.0638806, 0.180162, 0.42439, 0.688603, 1.13225", \
            "0.0844477, 0.191887, 0.42848, 0.690676, 1.13377" \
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
            "0.159443, 0.277327, 0.458261, 0.645016, 0.955775", \
            "0.194229, 0.312519, 0.493524, 0.68029, 0.991068", \
            "0.273393, 0.395405, 0.577593, 0.764612, 1.07543", \
            "0.345559, 0.473565, 0.656377, 0.843727, 1.15486", \
            "0.433711, 0.5761, 0.759728, 0.94705, 1.25844" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.039449, 0.169214, 0.420425, 0.686564, 1.13111", \
            "0.0400416, 0.169495, 0.420488, 0.686581, 1.13112", \
            "0.0451852, 0.172262, 0.421891, 0.68739, 1.13149", \
            "0.0535482, 0.176211, 0.423716, 0.688801, 1.13254", \
            "0.0702976, 0.185646, 0.426853, 0.690653, 1.1343" \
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
            "0.167664, 0.292106, 0.473771, 0.660567, 0.971339", \
            "0.20255, 0.32741, 0.509152, 0.69596, 1.00676", \
            "0.282943, 0.412304, 0.595342, 0.782385, 1.09323", \
            "0.357165, 0.494081, 0.678021, 0.865387, 1.17653", \
            "0.449562, 0.603847, 0.789312, 0.976713, 1.28812" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0464641, 0.172091, 0.421135, 0.686735, 1.13114", \
            "0.0471524, 0.17243, 0.421182, 0.686762, 1.13115", \
            "0.0534294, 0.175453, 0.422673, 0.687529, 1.1315", \
            "0.0636077, 0.180268, 0.424822, 0.688989, 1.1325", \
            "0.0837729, 0.191663, 0.428728, 0.69115, 1.13425" \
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
            "0.0121166, 0.0124448, 0.0125648, 0.0126032, 0.0126307", \
            "0.0121162, 0.0124365, 0.012559, 0.0125994, 0.0126286", \
            "0.0121158, 0.0123983, 0.0125336, 0.0125799, 0.0126153", \
            "0.0121265, 0.012358, 0.012499, 0.0125553, 0.012598", \
            "0.0121785, 0.0123106, 0.0124535, 0.0125165, 0.0125694" \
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
            "0.00694907, 0.00734908, 0.00749796, 0.00755532, 0.00760541", \
            "0.00695534, 0.00732348, 0.00748195, 0.0075445, 0.00759744", \
            "0.00698062, 0.00725775, 0.00743388, 0.00751452, 0.00757932", \
            "0.00703988, 0.00722159, 0.00739531, 0.00747743, 0.00755198", \
            "0.00717703, 0.00721203, 0.00735573, 0.00744205, 0.00752305" \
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
            "0.0121293, 0.0124576, 0.0125779, 0.0126166, 0.0126445", \
            "0.0121289, 0.0124494, 0.0125722, 0.0126128, 0.0126424", \
            "0.0121284, 0.0124111, 0.0125469, 0.0125933, 0.0126292", \
            "0.0121394, 0.012371, 0.0125124, 0.0125689, 0.012612", \
            "0.0121915, 0.0123236, 0.012467, 0.0125303, 0.0125837" \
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
            "0.00695083, 0.00735058, 0.00749946, 0.00755639, 0.00760539", \
            "0.0069571, 0.00732514, 0.00748334, 0.00754556, 0.00759849", \
            "0.00698241, 0.00725935, 0.00743528, 0.00751557, 0.00758037", \
            "0.00704166, 0.0072232, 0.0073967, 0.0074785, 0.00756165", \
            "0.00717883, 0.00721365, 0.00735701, 0.00744311, 0.00752411" \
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
            "0.0111396, 0.0114729, 0.0115926, 0.011631, 0.0116587", \
            "0.0111388, 0.0114648, 0.011587, 0.0116274, 0.0116567", \
            "0.0111358, 0.0114258, 0.0115608, 0.011609, 0.0116445", \
            "0.0111415, 0.0113848, 0.011527, 0.0115842, 0.0116271", \
            "0.0111777, 0.0113344, 0.0114802, 0.0115448, 0.0115982" \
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
            "0.00680132, 0.00720674, 0.00734611, 0.00739914, 0.00744381", \
            "0.00680485, 0.00717692, 0.00732837, 0.00738616, 0.00743584", \
            "0.00682511, 0.00710622, 0.0072791, 0.00735403, 0.00741559", \
            "0.00688119, 0.00706682, 0.00723913, 0.00731911, 0.00740331", \
            "0.0070147, 0.00705295, 0.00719642, 0.00728047, 0.0073593" \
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
            "0.00698279, 0.00733793, 0.00746228, 0.00750267, 0.00753319", \
            "0.00697929, 0.00729786, 0.00743935, 0.00748803, 0.00752431", \
            "0.00698999, 0.00721707, 0.00737637, 0.00744406, 0.00749631", \
            "0.00703351, 0.00717249, 0.00732521, 0.00740118, 0.00746576", \
            "0.00715034, 0.00714887, 0.00727275, 0.00734916, 0.00742301" \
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
            "0.00734358, 0.00769507, 0.00781171, 0.00784547, 0.00786921", \
            "0.00733943, 0.0076571, 0.00779423, 0.00783634, 0.00786478", \
            "0.0073464, 0.00757285, 0.00773184, 0.0077936, 0.00783953", \
            "0.00738491, 0.00752461, 0.00767604, 0.00775001, 0.00781031", \
            "0.00749262, 0.00749569, 0.0076193, 0.00769485, 0.00776646" \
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
            "0.0073347, 0.00768597, 0.00780202, 0.00783527, 0.00785821", \
            "0.00733049, 0.00764789, 0.00778444, 0.00782606, 0.00785371", \
            "0.00733732, 0.00756349, 0.00772195, 0.00778317, 0.0078283", \
            "0.00737567, 0.0075151, 0.007666, 0.00773946, 0.00779896", \
            "0.00748308, 0.00748585, 0.00760896, 0.00768402, 0.00775482" \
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
            "0.00919683, 0.00953267, 0.00965089, 0.00968757, 0.00971382", \
            "0.0091944, 0.00951038, 0.00963712, 0.00967836, 0.0097079", \
            "0.00919979, 0.00944239, 0.00958786, 0.00964657, 0.0096879", \
            "0.00923321, 0.00939347, 0.00954004, 0.00960682, 0.00965901", \
            "0.0093379, 0.00936015, 0.0094861, 0.00955692, 0.00962024" \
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
            "0.00831351, 0.00866374, 0.00878136, 0.00881559, 0.00883949", \
            "0.00831058, 0.0086412, 0.0087712, 0.00881041, 0.00883708", \
            "0.00831076, 0.00856963, 0.0087232, 0.00878004, 0.00881991", \
            "0.008333, 0.00851665, 0.00867202, 0.00874059, 0.00879336", \
            "0.00840789, 0.0084747, 0.0086117, 0.00868677, 0.00875302" \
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
            "0.00924121, 0.00958624, 0.00970412, 0.00973831, 0.00976187", \
            "0.00923884, 0.00956383, 0.00969402, 0.00973319, 0.00975948", \
            "0.00924363, 0.00949286, 0.00964444, 0.00970405, 0.00974364", \
            "0.0092751, 0.00944193, 0.00959415, 0.00966378, 0.00971605", \
            "0.0093756, 0.00940591, 0.00953667, 0.00960961, 0.00967463" \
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
            "0.112378, 0.334943, 0.743735, 1.16987, 1.87976", \
            "0.154364, 0.377917, 0.786712, 1.21284, 1.92273", \
            "0.236679, 0.476797, 0.888827, 1.31522, 2.02514", \
            "0.309515, 0.583218, 1.01044, 1.44005, 2.15087", \
            "0.401611, 0.750961, 1.22381, 1.6719, 2.39334" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0932567, 0.38342, 0.918672, 1.47755, 2.40913", \
            "0.0954578, 0.383674, 0.91869, 1.47756, 2.40913", \
            "0.11379, 0.394796, 0.92193, 1.47852, 2.40929", \
            "0.143012, 0.425253, 0.940437, 1.48828, 2.41261", \
            "0.204473, 0.499826, 1.00535, 1.53746, 2.44135" \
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
            "0.0772976, 0.232391, 0.503885, 0.782499, 1.24264", \
            "0.12253, 0.278607, 0.550121, 0.828742, 1.2889", \
            "0.220801, 0.408439, 0.68696, 0.96609, 1.42629", \
            "0.308148, 0.551758, 0.860779, 1.14759, 1.61019", \
            "0.419141, 0.767783, 1.15735, 1.48088, 1.96724" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0942046, 0.301078, 0.684528, 1.08493, 1.75212", \
            "0.099571, 0.301838, 0.684576, 1.08494, 1.75213", \
            "0.145077, 0.331527, 0.6948, 1.08847, 1.75281", \
            "0.205352, 0.39926, 0.740549, 1.11585, 1.76435", \
            "0.312829, 0.542667, 0.877361, 1.22752, 1.83805" \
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
            "0.127538, 0.35094, 0.761328, 1.18884, 1.90057", \
            "0.169824, 0.393948, 0.80432, 1.23183, 1.94356", \
            "0.2549, 0.493201, 0.906513, 1.33425, 2.046", \
            "0.33237, 0.600911, 1.0284, 1.45914, 2.17172", \
            "0.434727, 0.771888, 1.24304, 1.69155, 2.41434" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.137401, 0.425582, 0.960652, 1.51945, 2.45096", \
            "0.139248, 0.425812, 0.960673, 1.51946, 2.45097", \
            "0.157973, 0.43654, 0.963799, 1.52034, 2.45114", \
            "0.190373, 0.467258, 0.981971, 1.52992, 2.45437", \
            "0.260932, 0.543849, 1.04688, 1.57872, 2.48284" \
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
            "0.096625, 0.250223, 0.521172, 0.799268, 1.25884", \
            "0.142343, 0.296436, 0.567408, 0.845515, 1.3051", \
            "0.24868, 0.427518, 0.704333, 0.982854, 1.44248", \
            "0.347207, 0.574583, 0.87903, 1.1646, 1.62641", \
            "0.477695, 0.798848, 1.17888, 1.49937, 1.98391" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.118885, 0.325274, 0.708798, 1.10927, 1.77657", \
            "0.123036, 0.325893, 0.708834, 1.10929, 1.77658", \
            "0.167321, 0.353545, 0.718432, 1.11261, 1.77719", \
            "0.230939, 0.420077, 0.762784, 1.1392, 1.78845", \
            "0.346362, 0.564306, 0.898325, 1.24951, 1.86125" \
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
            "0.127691, 0.351093, 0.761477, 1.18899, 1.90071", \
            "0.169969, 0.39409, 0.804459, 1.23197, 1.94369", \
            "0.255053, 0.49333, 0.90663, 1.33436, 2.0461", \
            "0.332556, 0.601045, 1.02852, 1.45924, 2.17182", \
            "0.434995, 0.772054, 1.24317, 1.69166, 2.41444" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.137413, 0.425597, 0.960667, 1.51946, 2.45098", \
            "0.139257, 0.425826, 0.960688, 1.51947, 2.45098", \
            "0.157986, 0.436552, 0.963813, 1.52035, 2.45115", \
            "0.190401, 0.467272, 0.981984, 1.52993, 2.45439", \
            "0.260985, 0.543873, 1.0469, 1.57873, 2.48285" \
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
            "0.0966771, 0.250283, 0.521236, 0.799332, 1.2589", \
            "0.142395, 0.296497, 0.567472, 0.845579, 1.30516", \
            "0.248753, 0.427581, 0.704396, 0.982917, 1.44254", \
            "0.347311, 0.574658, 0.879095, 1.16466, 1.62647", \
            "0.477847, 0.798948, 1.17896, 1.49943, 1.98397" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.118973, 0.325355, 0.708882, 1.10936, 1.77666", \
            "0.123116, 0.325973, 0.708918, 1.10937, 1.77666", \
            "0.167391, 0.353618, 0.718514, 1.1127, 1.77728", \
            "0.231016, 0.420145, 0.762861, 1.13928, 1.78853", \
            "0.346473, 0.56438, 0.8984, 1.24959, 1.86133" \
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
            "0.126833, 0.349317, 0.758227, 1.18445, 1.89447", \
            "0.169104, 0.392303, 0.801221, 1.22744, 1.93746", \
            "0.254001, 0.491507, 0.903369, 1.32984, 2.03989", \
            "0.331122, 0.598994, 1.02517, 1.45471, 2.16561", \
            "0.432505, 0.769376, 1.23946, 1.68693, 2.40818" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.119937, 0.408852, 0.943968, 1.5028, 2.43436", \
            "0.121799, 0.409077, 0.943989, 1.50282, 2.43436", \
            "0.140043, 0.419778, 0.947125, 1.50372, 2.43453", \
            "0.170772, 0.450108, 0.965279, 1.5133, 2.43777", \
            "0.236802, 0.52534, 1.02988, 1.562, 2.46623" \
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
            "0.0890599, 0.242803, 0.513865, 0.792131, 1.2519", \
            "0.134625, 0.289011, 0.560098, 0.838376, 1.29816", \
            "0.237912, 0.4196, 0.696991, 0.97574, 1.43556", \
            "0.332058, 0.56513, 0.871297, 1.15738, 1.61948", \
            "0.454818, 0.785994, 1.16981, 1.49152, 1.97676" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.113336, 0.319213, 0.702382, 1.10268, 1.76979", \
            "0.118021, 0.31989, 0.702427, 1.10269, 1.7698", \
            "0.163722, 0.348511, 0.712275, 1.10611, 1.77046", \
            "0.227603, 0.415915, 0.757286, 1.13306, 1.78185", \
            "0.342798, 0.560854, 0.893703, 1.24406, 1.85508" \
          );
        }
      }
    }
  }
