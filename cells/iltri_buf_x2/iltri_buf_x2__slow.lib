  cell (iltri_buf_x2) {
    area : 12.096;
    cell_leakage_power : 910.231;
    leakage_power () {
      value : 738.572;
      when : "A";
    }
    leakage_power () {
      value : 1081.89;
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
      capacitance : 0.00330379;
      rise_capacitance : 0.00330265;
      fall_capacitance : 0.00330493;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0729609, 0.126839, 0.216871, 0.31019, 0.465539", \
            "0.112283, 0.166956, 0.257087, 0.350474, 0.505861", \
            "0.18505, 0.244738, 0.334852, 0.427922, 0.583288", \
            "0.24661, 0.314366, 0.404678, 0.497677, 0.652789", \
            "0.329118, 0.411965, 0.503578, 0.595945, 0.750576" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0779386, 0.128658, 0.20592, 0.285377, 0.417479", \
            "0.116056, 0.167677, 0.245112, 0.324614, 0.456739", \
            "0.188833, 0.24578, 0.324481, 0.404085, 0.536149", \
            "0.248368, 0.313009, 0.39257, 0.472066, 0.604075", \
            "0.323844, 0.402035, 0.484625, 0.563863, 0.695407" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0198807, 0.0855035, 0.212856, 0.346212, 0.568537", \
            "0.0227998, 0.0863696, 0.21306, 0.34629, 0.568572", \
            "0.0342857, 0.0908389, 0.214949, 0.347654, 0.569251", \
            "0.0472786, 0.098419, 0.217912, 0.349208, 0.570499", \
            "0.0674021, 0.115636, 0.224729, 0.352765, 0.57273" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0212503, 0.0736295, 0.173896, 0.279938, 0.45707", \
            "0.0233398, 0.0746083, 0.174126, 0.280018, 0.457112", \
            "0.0343266, 0.0807218, 0.177505, 0.281945, 0.458048", \
            "0.0475808, 0.0898677, 0.181981, 0.284681, 0.459983", \
            "0.0682799, 0.10835, 0.19178, 0.290404, 0.463509" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00711038, 0.00767595, 0.00780086, 0.00782544, 0.00783946", \
            "0.00677581, 0.00722787, 0.00742344, 0.00748469, 0.00752341", \
            "0.00681756, 0.0070926, 0.00729273, 0.0073839, 0.00745569", \
            "0.00720115, 0.00731968, 0.00751353, 0.00760685, 0.00769545", \
            "0.00821952, 0.00808256, 0.00822212, 0.00831476, 0.00840858" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00692838, 0.00751072, 0.00761764, 0.0076421, 0.00765708", \
            "0.00662157, 0.00711459, 0.00729062, 0.00734162, 0.00737509", \
            "0.00668867, 0.00699066, 0.00721856, 0.00730641, 0.00737013", \
            "0.00709369, 0.00720573, 0.00741954, 0.0075211, 0.00760317", \
            "0.00814019, 0.00794771, 0.00810406, 0.0082018, 0.00829469" \
          );
        }
      }
    }
  }
