  cell (iltri_inv_x2) {
    area : 9.6768;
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
      capacitance : 0.0059507;
      rise_capacitance : 0.00594439;
      fall_capacitance : 0.00595701;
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
            "0.0171233, 0.0511396, 0.108459, 0.167978, 0.267092", \
            "0.0319214, 0.0868494, 0.150572, 0.211194, 0.310649", \
            "0.0489066, 0.148608, 0.246207, 0.322804, 0.433509", \
            "0.059513, 0.197487, 0.333267, 0.434198, 0.569909", \
            "0.0694877, 0.258453, 0.449824, 0.59139, 0.77495" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0166183, 0.0455168, 0.0912537, 0.138639, 0.21754", \
            "0.0317791, 0.081735, 0.137265, 0.187371, 0.267312", \
            "0.0524206, 0.143673, 0.232157, 0.300854, 0.397472", \
            "0.0680296, 0.195809, 0.31947, 0.411333, 0.533814", \
            "0.0879181, 0.265235, 0.440777, 0.569866, 0.737043" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0105309, 0.0530537, 0.135491, 0.221795, 0.365656", \
            "0.0246446, 0.0683983, 0.142526, 0.22499, 0.366602", \
            "0.0510659, 0.11861, 0.19651, 0.270791, 0.398259", \
            "0.0773618, 0.17133, 0.266139, 0.344998, 0.469101", \
            "0.121297, 0.252377, 0.381854, 0.479223, 0.61601" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00922651, 0.0408494, 0.101514, 0.165524, 0.272353", \
            "0.0218315, 0.0583074, 0.113557, 0.172957, 0.275687", \
            "0.0472468, 0.105116, 0.169772, 0.227909, 0.322229", \
            "0.0730024, 0.154219, 0.234878, 0.300435, 0.39916", \
            "0.116022, 0.231766, 0.342071, 0.424958, 0.539754" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00242099, 0.00313124, 0.00330206, 0.00333856, 0.00335704", \
            "0.0025315, 0.00268579, 0.00293306, 0.00306079, 0.00316587", \
            "0.00400882, 0.00319218, 0.00301739, 0.00300751, 0.00304733", \
            "0.00637143, 0.0046304, 0.00387217, 0.00358142, 0.0033854", \
            "0.0114113, 0.00830624, 0.00650827, 0.00564809, 0.00489951" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00238629, 0.00310659, 0.00322096, 0.00324468, 0.00325976", \
            "0.00236909, 0.00266101, 0.00293095, 0.00304436, 0.00312841", \
            "0.0037546, 0.00301603, 0.00296711, 0.00298514, 0.0030475", \
            "0.00603809, 0.00432155, 0.00366385, 0.00344089, 0.00330643", \
            "0.0109302, 0.00779243, 0.00605741, 0.00527738, 0.00462932" \
          );
        }
      }
    }
  }
