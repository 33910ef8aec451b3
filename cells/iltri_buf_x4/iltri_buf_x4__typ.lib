  cell (iltri_buf_x4) {
    area : 16.9344;
    cell_leakage_power : 289.989;
    leakage_power () {
      value : 228.439;
      when : "A";
    }
    leakage_power () {
      value : 351.54;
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
      capacitance : 0.00337487;
      rise_capacitance : 0.0033735;
      fall_capacitance : 0.00337623;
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
            "0.0611263, 0.0825777, 0.112732, 0.142892, 0.192716", \
            "0.0986659, 0.12162, 0.151864, 0.181957, 0.231731", \
            "0.164248, 0.192427, 0.224565, 0.254799, 0.304036", \
            "0.219464, 0.252906, 0.288505, 0.319315, 0.368286", \
            "0.294676, 0.33461, 0.37646, 0.409255, 0.458559" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0684937, 0.0904032, 0.117381, 0.142394, 0.182612", \
            "0.104904, 0.127711, 0.155043, 0.180133, 0.220361", \
            "0.17084, 0.197915, 0.228021, 0.254145, 0.294567", \
            "0.223989, 0.255671, 0.28877, 0.316046, 0.357054", \
            "0.292302, 0.329754, 0.368872, 0.398699, 0.441258" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0164155, 0.0361906, 0.0754965, 0.118048, 0.189707", \
            "0.0201847, 0.0393589, 0.0767642, 0.118568, 0.189921", \
            "0.0319586, 0.0496831, 0.0837728, 0.123052, 0.192213", \
            "0.0443672, 0.0622146, 0.0938101, 0.129863, 0.196077", \
            "0.0637327, 0.0828468, 0.111406, 0.142682, 0.204124" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0189197, 0.0354928, 0.0642277, 0.0949018, 0.14717", \
            "0.0215853, 0.0380327, 0.065584, 0.0957171, 0.147519", \
            "0.0336065, 0.0485063, 0.0752858, 0.103486, 0.152504", \
            "0.0469156, 0.0615673, 0.0856588, 0.111701, 0.157854", \
            "0.0674018, 0.0826276, 0.105367, 0.12796, 0.170113" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0149574, 0.0157444, 0.0163532, 0.0165895, 0.0167532", \
            "0.0147799, 0.0151985, 0.0156875, 0.015966, 0.0162086", \
            "0.0157527, 0.0153845, 0.0156113, 0.0158137, 0.0160406", \
            "0.0176371, 0.0163582, 0.0164011, 0.0164935, 0.0166618", \
            "0.0216683, 0.018907, 0.0185145, 0.0184671, 0.0185197" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0147492, 0.0155514, 0.0161412, 0.0163512, 0.0164933", \
            "0.014605, 0.014994, 0.0155656, 0.0158335, 0.0160472", \
            "0.0158273, 0.0152486, 0.0154529, 0.0164159, 0.016532", \
            "0.0179661, 0.016335, 0.0163564, 0.0169881, 0.0170745", \
            "0.0222914, 0.0190938, 0.0186854, 0.0188342, 0.0189828" \
          );
        }
      }
    }
  }
