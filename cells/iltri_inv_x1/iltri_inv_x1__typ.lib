  cell (iltri_inv_x1) {
    area : 7.2576;
    cell_footprint : "inv";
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
      capacitance : 0.00309521;
      rise_capacitance : 0.00308949;
      fall_capacitance : 0.00310093;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0203298, 0.0844956, 0.127591, 0.198608, 0.317824, 0.515864, 0.846338", \
            "0.0388574, 0.125069, 0.169954, 0.241738, 0.360985, 0.559608, 0.890353", \
            "0.0485806, 0.158511, 0.208442, 0.283477, 0.403914, 0.602464, 0.93309", \
            "0.061189, 0.21056, 0.272626, 0.358722, 0.486992, 0.68903, 1.02028", \
            "0.0761182, 0.283786, 0.368149, 0.478857, 0.631079, 0.851439, 1.19211", \
            "0.091735, 0.379592, 0.498854, 0.652571, 0.854087, 1.12464, 1.50717", \
            "0.104556, 0.498888, 0.666296, 0.884307, 1.16789, 1.53482, 2.01954" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0194743, 0.0719069, 0.106159, 0.162776, 0.257531, 0.415267, 0.678408", \
            "0.0380925, 0.11568, 0.153629, 0.212363, 0.307764, 0.465447, 0.728719", \
            "0.0488925, 0.148589, 0.192652, 0.256555, 0.355233, 0.51442, 0.77763", \
            "0.0637252, 0.199799, 0.255904, 0.332479, 0.442946, 0.609997, 0.87654", \
            "0.0835716, 0.274636, 0.351553, 0.452089, 0.588654, 0.78098, 1.06669", \
            "0.109253, 0.376956, 0.485951, 0.626199, 0.809904, 1.05426, 1.39215", \
            "0.141692, 0.512964, 0.667568, 0.867203, 1.1259, 1.46049, 1.89996" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133417, 0.100976, 0.16344, 0.266552, 0.439891, 0.727597, 1.2079", \
            "0.0295597, 0.110305, 0.168522, 0.268971, 0.440502, 0.728178, 1.20896", \
            "0.0413776, 0.127741, 0.182625, 0.277627, 0.444072, 0.729567, 1.20808", \
            "0.0599161, 0.16481, 0.218929, 0.308646, 0.465073, 0.739307, 1.21091", \
            "0.0895785, 0.230703, 0.291999, 0.38282, 0.531979, 0.788208, 1.23747", \
            "0.137602, 0.334455, 0.416001, 0.524373, 0.681419, 0.930254, 1.35019", \
            "0.220698, 0.495812, 0.609392, 0.756128, 0.950732, 1.2265, 1.64398" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112896, 0.0754744, 0.121598, 0.198147, 0.326485, 0.5403, 0.896746", \
            "0.0257961, 0.0898841, 0.131943, 0.204031, 0.328807, 0.540762, 0.896819", \
            "0.0368869, 0.108382, 0.149741, 0.218728, 0.338297, 0.544987, 0.898035", \
            "0.0547726, 0.143783, 0.187567, 0.256114, 0.370407, 0.567439, 0.909055", \
            "0.0836774, 0.204604, 0.256893, 0.332784, 0.447504, 0.63707, 0.961147", \
            "0.131767, 0.301977, 0.370532, 0.463823, 0.594504, 0.791736, 1.10803", \
            "0.212182, 0.455874, 0.553186, 0.678537, 0.846093, 1.07325, 1.41597" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00150628, 0.00188752, 0.00189804, 0.0019176, 0.0019257, 0.00193635, 0.00195043", \
            "0.00150048, 0.00166236, 0.00172991, 0.00179065, 0.00183867, 0.00187242, 0.00189473", \
            "0.00169063, 0.00163514, 0.00168145, 0.00173757, 0.00179222, 0.00183751, 0.0018709", \
            "0.00216444, 0.00175634, 0.00173346, 0.00174079, 0.00176982, 0.00180861, 0.00184537", \
            "0.00328567, 0.00227641, 0.00210907, 0.00198143, 0.00190377, 0.00187132, 0.00186831", \
            "0.00572879, 0.00376443, 0.00332016, 0.00291357, 0.00256865, 0.00230951, 0.00213654", \
            "0.0108896, 0.00749083, 0.0065522, 0.00561037, 0.0047128, 0.00391385, 0.00326554" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00153366, 0.00187723, 0.0018964, 0.00191207, 0.00191095, 0.00192765, 0.00191156", \
            "0.00147179, 0.00169952, 0.00176266, 0.00181496, 0.00185058, 0.00187718, 0.00189377", \
            "0.00162832, 0.00165752, 0.00171421, 0.00176987, 0.00181672, 0.00185347, 0.00187696", \
            "0.00207362, 0.00174064, 0.00174316, 0.00176538, 0.00180068, 0.00183522, 0.00186298", \
            "0.00315212, 0.00219413, 0.00205819, 0.00196618, 0.00191706, 0.00189656, 0.00189545", \
            "0.00553846, 0.00357187, 0.00316317, 0.00279817, 0.00250631, 0.00229144, 0.00214853", \
            "0.0105594, 0.00711386, 0.00618414, 0.00529098, 0.00445906, 0.00374351, 0.00318057" \
          );
        }
      }
    }
  }
