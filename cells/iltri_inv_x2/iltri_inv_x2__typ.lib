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
            "0.00670937, 0.00742128, 0.00759288, 0.0076296, 0.0076476", \
            "0.00682294, 0.00697668, 0.00722508, 0.0073536, 0.0074592", \
            "0.00830036, 0.0074838, 0.007314, 0.0073068, 0.0073476", \
            "0.010663, 0.008922, 0.0081648, 0.0078744, 0.0076788", \
            "0.015702, 0.0125977, 0.0108, 0.0099396, 0.009192" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "-0.00190265, -0.00118398, -0.00107005, -0.00104651, -0.00103161", \
            "-0.00192232, -0.0016328, -0.00136433, -0.00125156, -0.00116771", \
            "-0.000536938, -0.00127608, -0.00135671, -0.00132517, -0.00126457", \
            "0.001747, 2.98674e-05, -0.000631116, -0.000855019, -0.000989864", \
            "0.00664159, 0.00350136, 0.00176519, 0.00098503, 0.000336883" \
          );
        }
      }
    }
  }
