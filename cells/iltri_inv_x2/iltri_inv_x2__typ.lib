  cell (iltri_inv_x2) {
    area : 9.6768;
    cell_footprint : "inv";
    cell_leakage_power : 115.996;
    leakage_power () {
      value : 157.029;
      when : "A";
    }
    leakage_power () {
      value : 74.9623;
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
      capacitance : 0.00598278;
      rise_capacitance : 0.00596829;
      fall_capacitance : 0.00599728;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0171702, 0.0836837, 0.126722, 0.197939, 0.317009, 0.51532, 0.845906", \
            "0.0319029, 0.12427, 0.169414, 0.241152, 0.360594, 0.559226, 0.889731", \
            "0.0394998, 0.157043, 0.207037, 0.282093, 0.40252, 0.602248, 0.93332", \
            "0.0488561, 0.20887, 0.271132, 0.357343, 0.48564, 0.687682, 1.01895", \
            "0.0593367, 0.281512, 0.36632, 0.477282, 0.629609, 0.850034, 1.19071", \
            "0.0693678, 0.376579, 0.49634, 0.650555, 0.85236, 1.12302, 1.50557", \
            "0.0748902, 0.494383, 0.662837, 0.881517, 1.16562, 1.5328, 2.01764" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0165917, 0.0713983, 0.105699, 0.162282, 0.257009, 0.414791, 0.677925", \
            "0.0317352, 0.114996, 0.153036, 0.211741, 0.307159, 0.46511, 0.728246", \
            "0.0404528, 0.147976, 0.192288, 0.256264, 0.355179, 0.514579, 0.777659", \
            "0.0523134, 0.198324, 0.254659, 0.331369, 0.441828, 0.60893, 0.8753", \
            "0.0679159, 0.272511, 0.349704, 0.450442, 0.587149, 0.779485, 1.06518", \
            "0.0876197, 0.373676, 0.483038, 0.623518, 0.806983, 1.05138, 1.38909", \
            "0.113027, 0.508415, 0.663685, 0.86372, 1.12261, 1.45702, 1.89626" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0105197, 0.0998251, 0.162087, 0.265689, 0.438577, 0.727241, 1.20822", \
            "0.0248886, 0.109304, 0.167484, 0.267826, 0.439353, 0.727566, 1.20579", \
            "0.0351812, 0.126582, 0.181358, 0.276352, 0.443165, 0.728611, 1.20839", \
            "0.051395, 0.163571, 0.217945, 0.307447, 0.463865, 0.73799, 1.21078", \
            "0.0774447, 0.228882, 0.290435, 0.381963, 0.53046, 0.786963, 1.23619", \
            "0.122304, 0.332208, 0.41451, 0.521514, 0.68042, 0.928866, 1.34852", \
            "0.200013, 0.49187, 0.607, 0.754184, 0.949542, 1.22562, 1.64218" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00920776, 0.0750088, 0.121142, 0.197643, 0.326044, 0.539547, 0.895832", \
            "0.0220794, 0.0893604, 0.131426, 0.203526, 0.328235, 0.540377, 0.896492", \
            "0.0318465, 0.107997, 0.149412, 0.218458, 0.337999, 0.544678, 0.897191", \
            "0.0477439, 0.14296, 0.186805, 0.255291, 0.369828, 0.566808, 0.908315", \
            "0.0733936, 0.203406, 0.255667, 0.33125, 0.446523, 0.636177, 0.96032", \
            "0.117164, 0.300253, 0.368891, 0.46244, 0.593639, 0.788967, 1.10626", \
            "0.192396, 0.452926, 0.550669, 0.676253, 0.843454, 1.07106, 1.41343" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00242291, 0.00328789, 0.00331589, 0.00337448, 0.00335548, 0.00342735, 0.00341677", \
            "0.00253891, 0.00284353, 0.00297836, 0.00310133, 0.00319576, 0.00326321, 0.0033078", \
            "0.00297651, 0.00279259, 0.00288412, 0.00299585, 0.00310519, 0.00319425, 0.00326088", \
            "0.00403378, 0.00303794, 0.00299079, 0.0030034, 0.00306098, 0.00313794, 0.00321062", \
            "0.00639647, 0.00408487, 0.0037458, 0.00348718, 0.00333095, 0.00326394, 0.00325728", \
            "0.0114553, 0.00707636, 0.00617771, 0.00535636, 0.00466309, 0.00414118, 0.00379426", \
            "0.0219654, 0.0145475, 0.0126479, 0.0107545, 0.00894857, 0.00734704, 0.00604703" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00239582, 0.00318166, 0.00329245, 0.00323287, 0.00326199, 0.00326533, 0.00326939", \
            "0.00237415, 0.00283738, 0.0029629, 0.00307349, 0.00314421, 0.00319209, 0.00322483", \
            "0.00277488, 0.00275864, 0.00286894, 0.00298114, 0.00307297, 0.00314582, 0.00319372", \
            "0.00377125, 0.00292876, 0.00292856, 0.0029747, 0.00304398, 0.00311282, 0.00316819", \
            "0.00607531, 0.00384242, 0.00356488, 0.00337634, 0.0032768, 0.00323588, 0.00323201", \
            "0.0109795, 0.0065975, 0.0057719, 0.00503732, 0.00445525, 0.0040207, 0.00373258", \
            "0.0212071, 0.0136968, 0.0118158, 0.0100195, 0.00835093, 0.00691898, 0.00579421" \
          );
        }
      }
    }
  }
