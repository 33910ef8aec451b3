  cell (iltri_inv_x1) {
    area : 7.2576;
    cell_leakage_power : 57.9978;
    leakage_power () {
      value : 78.5143;
      when : "A";
    }
    leakage_power () {
      value : 37.4813;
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
      capacitance : 0.00308141;
      rise_capacitance : 0.00307948;
      fall_capacitance : 0.00308335;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0203522, 0.0843371, 0.198426, 0.317343, 0.515507", \
            "0.0387777, 0.124882, 0.241431, 0.361118, 0.559396", \
            "0.0612928, 0.210468, 0.358761, 0.487008, 0.688915", \
            "0.0762795, 0.284102, 0.479351, 0.63169, 0.852214", \
            "0.0920305, 0.380244, 0.653501, 0.855282, 1.12599" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0194772, 0.0719075, 0.162715, 0.257372, 0.415112", \
            "0.038066, 0.115642, 0.212145, 0.307422, 0.465279", \
            "0.0639477, 0.200055, 0.332758, 0.443304, 0.610447", \
            "0.0838346, 0.274817, 0.4523, 0.588964, 0.781346", \
            "0.109435, 0.37721, 0.626401, 0.810011, 1.05437" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0133882, 0.100703, 0.266106, 0.438744, 0.726473", \
            "0.029076, 0.110355, 0.268226, 0.439268, 0.726534", \
            "0.0593626, 0.16462, 0.309399, 0.465489, 0.738759", \
            "0.0888923, 0.229895, 0.383367, 0.532481, 0.788588", \
            "0.137097, 0.334287, 0.523624, 0.681308, 0.929929" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0112847, 0.0754175, 0.198037, 0.326248, 0.539944", \
            "0.0255327, 0.0900399, 0.203861, 0.328536, 0.540474", \
            "0.0543206, 0.143598, 0.256998, 0.370993, 0.567345", \
            "0.0830844, 0.204003, 0.33125, 0.44758, 0.637062", \
            "0.130267, 0.301386, 0.462307, 0.593166, 0.790525" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00150999, 0.0018744, 0.00191482, 0.00192213, 0.00192562", \
            "0.00149586, 0.00166447, 0.00179151, 0.00183843, 0.0018721", \
            "0.0021537, 0.00175481, 0.00174572, 0.00177399, 0.00181106", \
            "0.00326784, 0.0022736, 0.00198531, 0.00190749, 0.00187328", \
            "0.00570832, 0.00376285, 0.0029156, 0.00257124, 0.00231103" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00154966, 0.00187883, 0.00190559, 0.00191126, 0.00191462", \
            "0.00146356, 0.00170339, 0.00181852, 0.00185555, 0.00188077", \
            "0.00206626, 0.00173923, 0.00177762, 0.00181453, 0.00184811", \
            "0.00313544, 0.00218906, 0.00196679, 0.00191753, 0.0018983", \
            "0.00549643, 0.00355826, 0.00278717, 0.00249436, 0.00228073" \
          );
        }
      }
    }
  }
