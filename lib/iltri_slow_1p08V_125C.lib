/*
 * Iltri library, corner slow: cornerMOSlv.lib mos_ss, 1.08 V, 125 C (Iltri specification, section 5).
 * Written by the project's characteriser from its own ngspice runs;
 * regenerate with: python3 -m iltri.char --commit
 * Netlist: iltri_slg_and2_x1: extracted netlist (Magic, C only, RC corner max), pre_layout=0.
 * Delays 50 % to 50 %, transitions 20-80 %; each input driven through an sg13_lv inverter whose load is set by bisection so that the pin sees the index transition within 1%.
 * internal_power: energy (pJ) drawn from VDD from the start of the input edge until the output has settled, less C_load * VDD^2 when the output rises; written once per arc, with its last output (XT/XF timing arcs carry no energy of their own).
 * Pin capacitance: charge through an ideal source ramping the pin / VDD. Leakage: the power of VDD and of the inputs held high at the DC operating point of each state that an arc leaves; cell_leakage_power is the mean of the states listed.
 * Area: width x height of the cell's prBoundary.
 * The Verilog view's specify delays come from the typical corner's tables, read at 0.1 ns and 0.01 pF.
 */
library (iltri_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_transition : 1.263;
  default_operating_conditions : iltri_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (iltri_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  lu_table_template (iltri_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
  }
  power_lut_template (iltri_power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
  }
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
            "0.00431213, 0.0046224, 0.00471571, 0.00474444, 0.00476388", \
            "0.00430944, 0.00461171, 0.00470902, 0.00474012, 0.00476172", \
            "0.00430082, 0.00457412, 0.00467035, 0.0047628, 0.00479196", \
            "0.00430058, 0.00453427, 0.00466009, 0.00470232, 0.00473688", \
            "0.00432672, 0.00448513, 0.00461376, 0.00466884, 0.00471312" \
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
            "0.0107004, 0.0111853, 0.0114069, 0.0115149, 0.01162", \
            "0.0107234, 0.011164, 0.0113938, 0.0115052, 0.0116138", \
            "0.0107959, 0.0111312, 0.011372, 0.0114862, 0.0116006", \
            "0.0109029, 0.0111319, 0.0113565, 0.0114764, 0.0115874", \
            "0.0110986, 0.0111737, 0.011357, 0.0114659, 0.011583" \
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
            "0.00389011, 0.00423684, 0.00434614, 0.0043848, 0.00441612", \
            "0.0038816, 0.00419386, 0.00432475, 0.00437184, 0.00440856", \
            "0.00388678, 0.00411437, 0.00426946, 0.00432972, 0.00438156", \
            "0.00392564, 0.00407192, 0.00422118, 0.00429408, 0.0043578", \
            "0.00403411, 0.00404881, 0.00417247, 0.00424764, 0.00432" \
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
            "0.00408539, 0.00441007, 0.00450079, 0.00452628, 0.00454356", \
            "0.00407892, 0.00438599, 0.00448924, 0.0045198, 0.00454032", \
            "0.00407135, 0.0043159, 0.00444647, 0.00449064, 0.00452304", \
            "0.00408713, 0.00426406, 0.00439906, 0.00445608, 0.00449928", \
            "0.00415146, 0.00422107, 0.00434462, 0.00440964, 0.00446472" \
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
            "0.0341633, 0.139429, 0.34089, 0.552939, 0.906885", \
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
            "0.0341814, 0.139456, 0.34091, 0.552953, 0.906894", \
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
            "0.0463156, 0.172022, 0.421113, 0.68673, 1.13114", \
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
            "0.00450346, 0.00483127, 0.00495158, 0.00499068, 0.00501876", \
            "0.00450246, 0.00482134, 0.00494381, 0.00498528, 0.00501444", \
            "0.00450193, 0.00478278, 0.0049113, 0.00497124, 0.00500688", \
            "0.00451284, 0.00474271, 0.00488711, 0.00494964, 0.00499284", \
            "0.00456526, 0.00469606, 0.00483689, 0.0049086, 0.00496152" \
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
            "0.013649, 0.0141912, 0.0144647, 0.0145962, 0.0147233", \
            "0.0136808, 0.0141754, 0.0144526, 0.0145868, 0.0147172", \
            "0.0137702, 0.0141443, 0.0144257, 0.0145695, 0.0147069", \
            "0.013894, 0.0141481, 0.0144097, 0.0145479, 0.0146877", \
            "0.0141173, 0.0142005, 0.0144084, 0.0145437, 0.0146829" \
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
            "0.00450856, 0.00483656, 0.00495709, 0.00499608, 0.00502416", \
            "0.00450756, 0.00482674, 0.00494942, 0.00499068, 0.00502092", \
            "0.0045071, 0.00478818, 0.00491702, 0.00497664, 0.00501336", \
            "0.0045181, 0.00474811, 0.00489272, 0.00495504, 0.00499932", \
            "0.00457067, 0.00470146, 0.00484261, 0.004914, 0.004968" \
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
            "0.013658, 0.0141998, 0.0144728, 0.0146039, 0.0147301", \
            "0.0136896, 0.0141841, 0.0144607, 0.0145945, 0.0147239", \
            "0.0137791, 0.0141529, 0.0144338, 0.0145771, 0.0147136", \
            "0.0139026, 0.0141565, 0.0144177, 0.0145552, 0.0146944", \
            "0.014126, 0.0142088, 0.0144161, 0.0145509, 0.0146894" \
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
            "0.00449642, 0.00482933, 0.0049491, 0.00498744, 0.00501552", \
            "0.00449517, 0.00481896, 0.004941, 0.00498204, 0.0050112", \
            "0.00449204, 0.00478105, 0.00491432, 0.0049572, 0.00499284", \
            "0.00449767, 0.0047399, 0.004883, 0.00493668, 0.00497988", \
            "0.0045343, 0.00468947, 0.00483462, 0.00489996, 0.00495396" \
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
            "0.0127597, 0.0132888, 0.0135354, 0.0136515, 0.0137623", \
            "0.0127857, 0.0132677, 0.0135208, 0.0136406, 0.0137552", \
            "0.0128625, 0.013227, 0.0134905, 0.0136192, 0.0137418", \
            "0.0129747, 0.0132221, 0.013469, 0.0135997, 0.0137265", \
            "0.0131823, 0.0132615, 0.0134593, 0.0135861, 0.0137136" \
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
            "0.00412922, 0.00449582, 0.00463244, 0.00468072, 0.00472068", \
            "0.00412592, 0.0044563, 0.00460966, 0.00466668, 0.00471204", \
            "0.00413955, 0.00437627, 0.00454669, 0.00462348, 0.00468504", \
            "0.00418656, 0.00433361, 0.0044969, 0.00458028, 0.00465372", \
            "0.00430947, 0.00431352, 0.00444625, 0.00452952, 0.0046116" \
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
            "0.00438073, 0.00473202, 0.00484931, 0.00488376, 0.0049086", \
            "0.00437628, 0.0046939, 0.00483149, 0.00487404, 0.00490428", \
            "0.00438318, 0.00460922, 0.00477014, 0.00482976, 0.0048762", \
            "0.00442179, 0.00456084, 0.00471053, 0.00478656, 0.00484812", \
            "0.00453037, 0.0045319, 0.00465642, 0.00473364, 0.004806" \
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
            "0.00438009, 0.00473126, 0.00484801, 0.0048816, 0.00490644", \
            "0.00437559, 0.00469303, 0.00482998, 0.00487296, 0.00490104", \
            "0.00438237, 0.00460814, 0.00476874, 0.0048276, 0.00487404", \
            "0.00442084, 0.00455954, 0.0047088, 0.0047844, 0.00484596", \
            "0.00452916, 0.00453049, 0.00465448, 0.0047304, 0.00480276" \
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
            "0.00418267, 0.0045184, 0.00463741, 0.00467532, 0.00470232", \
            "0.00417997, 0.00449507, 0.0046224, 0.00466452, 0.00469584", \
            "0.00418529, 0.00442735, 0.0045832, 0.0046224, 0.00466452", \
            "0.00421883, 0.00437821, 0.00453114, 0.00459108, 0.00464508", \
            "0.0043244, 0.00434516, 0.00447433, 0.00454572, 0.00461052" \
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
            "0.00434556, 0.00469562, 0.00481378, 0.00484812, 0.00487404", \
            "0.00434235, 0.00467219, 0.00480254, 0.00484272, 0.00486972", \
            "0.0043424, 0.00460058, 0.00475416, 0.00481356, 0.00485352", \
            "0.00436465, 0.00454745, 0.00470286, 0.00477144, 0.00482544", \
            "0.00444021, 0.00450544, 0.0046427, 0.00471852, 0.00478548" \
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
            "0.00435213, 0.00469714, 0.00481594, 0.00485136, 0.0048762", \
            "0.00434949, 0.00467348, 0.00480416, 0.00484488, 0.00487188", \
            "0.0043542, 0.00460361, 0.00476334, 0.004806, 0.00484704", \
            "0.00438587, 0.00455177, 0.00470826, 0.00476928, 0.00482328", \
            "0.00448725, 0.00451602, 0.00464854, 0.004725, 0.00479196" \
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
            "0.312829, 0.542666, 0.877361, 1.22752, 1.83805" \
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
            "0.260931, 0.543849, 1.04688, 1.57872, 2.48284" \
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
            "0.0890599, 0.242803, 0.513865, 0.792132, 1.2519", \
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
  cell (iltri_tap) {
    area : 2.4192;
    is_tap_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (iltri_fill1) {
    area : 2.4192;
    is_filler_cell : true;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
