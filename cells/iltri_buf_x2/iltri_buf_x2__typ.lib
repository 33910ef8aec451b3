  cell (iltri_buf_x2) {
    area : 12.096;
    cell_footprint : "buf";
    cell_leakage_power : 173.994;
    leakage_power () {
      value : 153.477;
      when : "A";
    }
    leakage_power () {
      value : 194.51;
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
      capacitance : 0.00336384;
      rise_capacitance : 0.00336557;
      fall_capacitance : 0.00336212;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0479503, 0.115091, 0.158168, 0.229476, 0.348572, 0.546605, 0.877264", \
            "0.0797193, 0.147909, 0.191117, 0.262353, 0.38141, 0.5799, 0.910187", \
            "0.100826, 0.170554, 0.213752, 0.284897, 0.403976, 0.602307, 0.933022", \
            "0.130854, 0.204025, 0.247021, 0.318163, 0.437233, 0.635377, 0.965418", \
            "0.171999, 0.252288, 0.294956, 0.365904, 0.484799, 0.68306, 1.01302", \
            "0.227268, 0.320864, 0.363549, 0.434069, 0.552532, 0.750293, 1.08089", \
            "0.301023, 0.416551, 0.461893, 0.532798, 0.651674, 0.849647, 1.17987" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0517908, 0.109556, 0.144057, 0.200844, 0.295607, 0.453452, 0.716491", \
            "0.083365, 0.142701, 0.177271, 0.234046, 0.328831, 0.486663, 0.749807", \
            "0.10431, 0.165771, 0.200445, 0.257216, 0.351962, 0.509702, 0.772821", \
            "0.133432, 0.199014, 0.233812, 0.29059, 0.385378, 0.543058, 0.805831", \
            "0.171221, 0.244529, 0.279384, 0.336123, 0.430885, 0.588409, 0.851066", \
            "0.218541, 0.304945, 0.340917, 0.397605, 0.491976, 0.649536, 0.912183", \
            "0.274775, 0.381704, 0.421942, 0.480805, 0.576242, 0.734394, 0.997142" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.012612, 0.101675, 0.163959, 0.267372, 0.440494, 0.728307, 1.20794", \
            "0.0162032, 0.102063, 0.16429, 0.267233, 0.440619, 0.729023, 1.20807", \
            "0.020019, 0.102692, 0.164604, 0.267628, 0.440811, 0.727568, 1.21007", \
            "0.0260767, 0.104097, 0.165348, 0.268027, 0.441105, 0.729402, 1.20828", \
            "0.0357402, 0.107839, 0.167168, 0.269368, 0.442113, 0.730192, 1.20924", \
            "0.0504089, 0.117588, 0.172809, 0.272419, 0.443648, 0.730281, 1.21152", \
            "0.073094, 0.141302, 0.189316, 0.282214, 0.449902, 0.734784, 1.2143" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0133155, 0.0787404, 0.124631, 0.201103, 0.329352, 0.542842, 0.898894", \
            "0.0164584, 0.0794948, 0.125033, 0.201252, 0.32931, 0.543046, 0.899433", \
            "0.0201521, 0.080799, 0.125823, 0.201723, 0.32964, 0.543227, 0.899671", \
            "0.0265742, 0.0835315, 0.127648, 0.202927, 0.330315, 0.543572, 0.89966", \
            "0.0364885, 0.0893797, 0.13122, 0.205111, 0.332052, 0.544772, 0.900125", \
            "0.0516594, 0.102312, 0.139993, 0.21025, 0.334842, 0.546923, 0.902085", \
            "0.0754966, 0.128181, 0.161504, 0.225385, 0.345129, 0.553739, 0.906326" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00859503, 0.00946602, 0.00951483, 0.00956123, 0.00957221, 0.00957495, 0.00959686", \
            "0.00831704, 0.00898474, 0.00913009, 0.0091993, 0.00925496, 0.00928459, 0.00930113", \
            "0.00843077, 0.00895825, 0.0090848, 0.00919139, 0.0092722, 0.00932489, 0.00935656", \
            "0.00889017, 0.00916252, 0.00929685, 0.009416, 0.0095188, 0.00958868, 0.00963736", \
            "0.0100452, 0.00996103, 0.0100699, 0.0101951, 0.0103071, 0.0103969, 0.0104677", \
            "0.0127911, 0.0120459, 0.0121082, 0.0122025, 0.0123149, 0.0124187, 0.0125044", \
            "0.0187903, 0.0168822, 0.0168331, 0.0168755, 0.016944, 0.0170493, 0.017143" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00837993, 0.00922895, 0.00929261, 0.00930189, 0.00933008, 0.00934661, 0.00935377", \
            "0.00815012, 0.00886708, 0.00895943, 0.0090427, 0.00909005, 0.00912852, 0.0091319", \
            "0.00830215, 0.00887906, 0.00900167, 0.00910224, 0.00914492, 0.00919432, 0.00922636", \
            "0.00880675, 0.00914267, 0.00927085, 0.0093881, 0.00946594, 0.00953128, 0.0095671", \
            "0.0101136, 0.00999103, 0.0101173, 0.0102414, 0.0103349, 0.0104195, 0.0104696", \
            "0.0130404, 0.0121747, 0.0122445, 0.0123452, 0.0124519, 0.0125463, 0.0126126", \
            "0.0191628, 0.0171151, 0.017127, 0.0171476, 0.0172448, 0.0173399, 0.0174246" \
          );
        }
      }
    }
  }
