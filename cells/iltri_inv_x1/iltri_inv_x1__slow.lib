  cell (iltri_inv_x1) {
    area : 7.2576;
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
      capacitance : 0.00299824;
      rise_capacitance : 0.00299713;
      fall_capacitance : 0.00299934;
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
            "0.0284816, 0.127184, 0.30579, 0.492092, 0.802594", \
            "0.0549099, 0.171416, 0.35103, 0.537489, 0.848141", \
            "0.0919676, 0.279967, 0.481434, 0.671222, 0.982508", \
            "0.118107, 0.385359, 0.634388, 0.841924, 1.16213", \
            "0.147836, 0.532069, 0.874461, 1.13152, 1.49264" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0279, 0.112356, 0.264107, 0.422418, 0.686248", \
            "0.0535998, 0.16099, 0.314973, 0.473472, 0.737335", \
            "0.0930952, 0.269856, 0.454792, 0.621273, 0.887824", \
            "0.123874, 0.37394, 0.608561, 0.799246, 1.08335", \
            "0.16355, 0.522602, 0.845409, 1.08802, 1.42323" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0189537, 0.156196, 0.411896, 0.678722, 1.12343", \
            "0.0356277, 0.161053, 0.412341, 0.678785, 1.12345", \
            "0.0750746, 0.210169, 0.437098, 0.690139, 1.12676", \
            "0.113598, 0.284205, 0.503257, 0.73865, 1.15351", \
            "0.174173, 0.414, 0.653543, 0.879381, 1.2644" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0164813, 0.12507, 0.328839, 0.541509, 0.895965", \
            "0.0324517, 0.134224, 0.330677, 0.541911, 0.896016", \
            "0.0697536, 0.189662, 0.370401, 0.566101, 0.906481", \
            "0.107167, 0.261354, 0.447379, 0.634089, 0.954981", \
            "0.166685, 0.383783, 0.598137, 0.78992, 1.09993" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00134689, 0.00159535, 0.00160238, 0.00160174, 0.00160034", \
            "0.00121243, 0.00143974, 0.00152691, 0.00155341, 0.00157071", \
            "0.00138618, 0.00135646, 0.00143622, 0.00148017, 0.00151767", \
            "0.00176904, 0.0014544, 0.00143966, 0.00146104, 0.00149167", \
            "0.00267655, 0.00187597, 0.00164001, 0.00157469, 0.00154492" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00139721, 0.0015999, 0.00160347, 0.00160378, 0.00160512", \
            "0.00121755, 0.00147444, 0.00154838, 0.00156929, 0.00158337", \
            "0.00138662, 0.00138728, 0.00147598, 0.00151633, 0.00154765", \
            "0.00177797, 0.00148303, 0.00148238, 0.00150534, 0.00153234", \
            "0.00269504, 0.00192067, 0.00169249, 0.00163137, 0.0016022" \
          );
        }
      }
    }
  }
