  cell (iltri_buf_x4) {
    area : 16.9344;
    cell_footprint : "buf";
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
      capacitance : 0.0033709;
      rise_capacitance : 0.00336773;
      fall_capacitance : 0.00337408;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0610987, 0.13289, 0.17619, 0.247402, 0.366482, 0.565143, 0.895849", \
            "0.0986053, 0.171712, 0.215018, 0.286311, 0.405445, 0.603867, 0.934057", \
            "0.125052, 0.20036, 0.243639, 0.314779, 0.433807, 0.631959, 0.962577", \
            "0.164084, 0.244094, 0.2871, 0.358139, 0.477068, 0.675126, 1.00508", \
            "0.219233, 0.308032, 0.350795, 0.421368, 0.540077, 0.738018, 1.06783", \
            "0.294318, 0.398038, 0.441263, 0.511143, 0.628987, 0.826433, 1.15612", \
            "0.395333, 0.521196, 0.568506, 0.638773, 0.755863, 0.952599, 1.28177" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0684735, 0.134201, 0.169338, 0.226434, 0.321405, 0.479425, 0.742596", \
            "0.104951, 0.171749, 0.206933, 0.263948, 0.358979, 0.516841, 0.780186", \
            "0.13159, 0.200753, 0.236006, 0.293093, 0.387956, 0.545779, 0.809033", \
            "0.170865, 0.244904, 0.280416, 0.337449, 0.432239, 0.589944, 0.852676", \
            "0.223665, 0.30653, 0.342569, 0.399628, 0.494326, 0.651661, 0.914108", \
            "0.291845, 0.38877, 0.42666, 0.484018, 0.578218, 0.735197, 0.997268", \
            "0.37673, 0.493981, 0.536995, 0.597236, 0.691869, 0.848375, 1.10973" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0164333, 0.103959, 0.166225, 0.269147, 0.442006, 0.730317, 1.2114", \
            "0.0202564, 0.104587, 0.166284, 0.269255, 0.442671, 0.731145, 1.21144", \
            "0.0245635, 0.105477, 0.167023, 0.269861, 0.442713, 0.730211, 1.20972", \
            "0.0321588, 0.108203, 0.168415, 0.270551, 0.443285, 0.731457, 1.2104", \
            "0.0445752, 0.114566, 0.171649, 0.272226, 0.444497, 0.732317, 1.21011", \
            "0.0638793, 0.129443, 0.180814, 0.27716, 0.446535, 0.733932, 1.21116", \
            "0.0938553, 0.160672, 0.203901, 0.290603, 0.453432, 0.738157, 1.21677" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0189806, 0.0846697, 0.129749, 0.20558, 0.333466, 0.54733, 0.903446", \
            "0.0216758, 0.0853648, 0.130075, 0.205706, 0.333535, 0.547087, 0.903701", \
            "0.0258851, 0.0870819, 0.131127, 0.206218, 0.33376, 0.547311, 0.903731", \
            "0.0337799, 0.0912817, 0.133985, 0.207854, 0.334492, 0.547551, 0.903753", \
            "0.0471629, 0.100187, 0.140126, 0.211722, 0.337016, 0.548989, 0.904128", \
            "0.0676587, 0.117893, 0.153339, 0.220114, 0.341802, 0.552126, 0.906374", \
            "0.0987485, 0.1511, 0.181309, 0.240361, 0.354478, 0.559683, 0.911245" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0149548, 0.0165296, 0.0167131, 0.016822, 0.0168999, 0.0169456, 0.0169672", \
            "0.0148205, 0.0158901, 0.0161615, 0.0163485, 0.016495, 0.0165851, 0.0166427", \
            "0.0150473, 0.0157176, 0.015975, 0.0162238, 0.0164031, 0.01652, 0.0166089", \
            "0.0157948, 0.015792, 0.0160431, 0.0162695, 0.0164834, 0.0166516, 0.0167631", \
            "0.0176922, 0.016444, 0.0166111, 0.0168306, 0.0170585, 0.0172464, 0.0173907", \
            "0.0217998, 0.018429, 0.018467, 0.0185908, 0.018778, 0.0189754, 0.019148", \
            "0.0298083, 0.0233155, 0.0230939, 0.0230441, 0.0231013, 0.0232401, 0.0233874" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0147422, 0.0162919, 0.0164564, 0.0165611, 0.0166271, 0.0166614, 0.0166918", \
            "0.0146217, 0.0157526, 0.01599, 0.0161571, 0.0162734, 0.0163445, 0.0163868", \
            "0.0149454, 0.0156321, 0.0158838, 0.016095, 0.0162632, 0.0163725, 0.0164134", \
            "0.0158846, 0.0157514, 0.0160012, 0.016237, 0.0164164, 0.0165444, 0.0166231", \
            "0.0180222, 0.0164402, 0.0166504, 0.0168801, 0.017078, 0.0172608, 0.0173685", \
            "0.0223671, 0.0185343, 0.0185942, 0.0187469, 0.0189275, 0.0191206, 0.0192543", \
            "0.0307411, 0.0236181, 0.0234191, 0.0233558, 0.0234435, 0.0235991, 0.0237308" \
          );
        }
      }
    }
  }
