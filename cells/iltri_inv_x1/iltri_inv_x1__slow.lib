  cell (iltri_inv_x1) {
    area : 7.2576;
    cell_footprint : "inv";
    cell_leakage_power : 303.455;
    leakage_power () {
      value : 474.996;
      when : "A";
    }
    leakage_power () {
      value : 131.914;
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
      capacitance : 0.00300644;
      rise_capacitance : 0.00300366;
      fall_capacitance : 0.00300922;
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
            "0.0284723, 0.1273, 0.194709, 0.305883, 0.492451, 0.803008, 1.32084", \
            "0.0548295, 0.171317, 0.239391, 0.351149, 0.537888, 0.848867, 1.36602", \
            "0.0706972, 0.211343, 0.282283, 0.394996, 0.581848, 0.892937, 1.41075", \
            "0.091536, 0.280009, 0.361429, 0.481305, 0.671145, 0.982565, 1.50056", \
            "0.11767, 0.384632, 0.490362, 0.63332, 0.840633, 1.16077, 1.68081", \
            "0.147442, 0.530833, 0.680596, 0.872581, 1.12934, 1.49006, 2.03373", \
            "0.176959, 0.721208, 0.939891, 1.21657, 1.5712, 2.0339, 2.66807" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0278926, 0.112404, 0.169587, 0.264207, 0.422666, 0.686411, 1.12672", \
            "0.0535622, 0.161017, 0.219935, 0.315163, 0.473638, 0.737853, 1.17761", \
            "0.0699829, 0.202733, 0.266569, 0.363325, 0.524126, 0.788255, 1.22875", \
            "0.0928618, 0.26992, 0.34597, 0.454956, 0.621435, 0.888187, 1.32857", \
            "0.123579, 0.373559, 0.473607, 0.608131, 0.798638, 1.08274, 1.53047", \
            "0.16307, 0.521995, 0.662845, 0.844546, 1.08701, 1.42194, 1.91067", \
            "0.213156, 0.724843, 0.929203, 1.18906, 1.52385, 1.96186, 2.55646" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190214, 0.156579, 0.253074, 0.412704, 0.679334, 1.12588, 1.86876", \
            "0.035959, 0.161163, 0.25483, 0.413299, 0.680508, 1.12632, 1.86806", \
            "0.0509682, 0.174392, 0.262986, 0.417011, 0.68129, 1.12637, 1.86901", \
            "0.0759664, 0.210402, 0.293048, 0.436841, 0.690819, 1.12884, 1.86681", \
            "0.114624, 0.284457, 0.36754, 0.502641, 0.738132, 1.15325, 1.87754", \
            "0.175549, 0.413771, 0.511767, 0.652568, 0.878319, 1.26379, 1.94232", \
            "0.274508, 0.62226, 0.756486, 0.930328, 1.17862, 1.55896, 2.18909" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165386, 0.125205, 0.201948, 0.328997, 0.541753, 0.896582, 1.48729", \
            "0.0327425, 0.134226, 0.206773, 0.330869, 0.542258, 0.896646, 1.48783", \
            "0.0468366, 0.151877, 0.220883, 0.339308, 0.545975, 0.897413, 1.48808", \
            "0.0702741, 0.189779, 0.257603, 0.370388, 0.566337, 0.906966, 1.49048", \
            "0.108412, 0.261774, 0.335104, 0.446929, 0.634317, 0.955398, 1.51553", \
            "0.168461, 0.384525, 0.47273, 0.600542, 0.789761, 1.1005, 1.62838", \
            "0.267242, 0.583995, 0.706218, 0.86284, 1.08435, 1.41246, 1.93191" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00134349, 0.00159057, 0.0016178, 0.00160143, 0.00160082, 0.00161358, 0.00158739", \
            "0.00121575, 0.00143955, 0.00148923, 0.00152784, 0.00155341, 0.00157088, 0.00158165", \
            "0.00125041, 0.00138174, 0.00143417, 0.00148232, 0.00152146, 0.00155024, 0.0015685", \
            "0.00139396, 0.0013569, 0.00139183, 0.00143529, 0.00147956, 0.00151755, 0.00154626", \
            "0.00177398, 0.00145579, 0.00143604, 0.00143925, 0.00146086, 0.00149165, 0.00152273", \
            "0.00268217, 0.00187639, 0.00174236, 0.00164008, 0.00157423, 0.00154486, 0.00154132", \
            "0.00470723, 0.00308439, 0.00272731, 0.00240081, 0.00212346, 0.00191099, 0.00176745" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00139897, 0.00160154, 0.00160438, 0.00158508, 0.00160677, 0.00158502, 0.00159041", \
            "0.00121947, 0.00147309, 0.00151618, 0.00154844, 0.00156863, 0.00158256, 0.00159225", \
            "0.00124925, 0.00141659, 0.00146851, 0.0015121, 0.00154365, 0.00156642, 0.00158156", \
            "0.00139256, 0.00138813, 0.00142865, 0.00147315, 0.00151353, 0.00154471, 0.00156742", \
            "0.00178521, 0.00148543, 0.00147336, 0.00148236, 0.00150597, 0.00153298, 0.00155671", \
            "0.00270822, 0.00192554, 0.00179444, 0.00169688, 0.00163562, 0.00160751, 0.00159777", \
            "0.00473283, 0.00319126, 0.0028327, 0.00250388, 0.00222758, 0.00201037, 0.00186128" \
          );
        }
      }
    }
  }
