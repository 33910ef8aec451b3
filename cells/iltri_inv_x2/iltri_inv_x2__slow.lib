  cell (iltri_inv_x2) {
    area : 9.6768;
    cell_leakage_power : 606.774;
    leakage_power () {
      value : 949.975;
      when : "A";
    }
    leakage_power () {
      value : 263.573;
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
      capacitance : 0.00577084;
      rise_capacitance : 0.00576867;
      fall_capacitance : 0.00577301;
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
            "0.0238906, 0.0750848, 0.164513, 0.25769, 0.412946", \
            "0.0459103, 0.116396, 0.209199, 0.302758, 0.458292", \
            "0.074565, 0.201663, 0.326006, 0.430098, 0.59046", \
            "0.0937117, 0.276356, 0.446228, 0.574777, 0.755608", \
            "0.114264, 0.373902, 0.619368, 0.796342, 1.02785" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0233487, 0.0677843, 0.143798, 0.222969, 0.35489", \
            "0.0451353, 0.111375, 0.193586, 0.273605, 0.405798", \
            "0.0767746, 0.19589, 0.313074, 0.408839, 0.551309", \
            "0.100831, 0.271336, 0.431576, 0.552885, 0.720774", \
            "0.131548, 0.374827, 0.604528, 0.771494, 0.990418" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0142321, 0.0819549, 0.209745, 0.343151, 0.565503", \
            "0.0299836, 0.0924212, 0.212567, 0.343981, 0.565632", \
            "0.064629, 0.146078, 0.25645, 0.374188, 0.581235", \
            "0.09823, 0.211497, 0.331515, 0.444403, 0.636804", \
            "0.152238, 0.317021, 0.470558, 0.593893, 0.783405" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0123609, 0.0657482, 0.167399, 0.273722, 0.450947", \
            "0.0272614, 0.0804058, 0.173884, 0.276482, 0.451694", \
            "0.0602722, 0.134134, 0.227988, 0.32143, 0.48152", \
            "0.0931044, 0.195636, 0.302938, 0.399008, 0.553999", \
            "0.146128, 0.296079, 0.434987, 0.545402, 0.709293" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00211906, 0.00269214, 0.00275772, 0.0027626, 0.00276101", \
            "0.00195543, 0.00228446, 0.00250253, 0.00258782, 0.0026489", \
            "0.00239812, 0.00222936, 0.0023206, 0.00240221, 0.00249067", \
            "0.00324805, 0.00259914, 0.00244748, 0.002436, 0.0024659", \
            "0.00518857, 0.00376256, 0.00314834, 0.00291306, 0.00275211" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00212206, 0.00265386, 0.00269044, 0.00269457, 0.00269767", \
            "0.0018826, 0.00228431, 0.00249408, 0.00256579, 0.00261645", \
            "0.00232606, 0.00219786, 0.00232477, 0.00241421, 0.00249846", \
            "0.00318726, 0.00257224, 0.00244689, 0.00244972, 0.00248752", \
            "0.00512945, 0.00378185, 0.00317484, 0.00294806, 0.00279577" \
          );
        }
      }
    }
  }
