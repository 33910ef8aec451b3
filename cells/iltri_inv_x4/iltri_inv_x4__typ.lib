  cell (iltri_inv_x4) {
    area : 14.5152;
    cell_leakage_power : 231.991;
    leakage_power () {
      value : 314.057;
      when : "A";
    }
    leakage_power () {
      value : 149.924;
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
      capacitance : 0.0116684;
      rise_capacitance : 0.0116555;
      fall_capacitance : 0.0116813;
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
            "0.0159484, 0.0346109, 0.0637959, 0.0936903, 0.143326", \
            "0.029142, 0.0635672, 0.101983, 0.13497, 0.186169", \
            "0.0440551, 0.107004, 0.173398, 0.223724, 0.29178", \
            "0.05297, 0.139317, 0.232659, 0.302897, 0.394361", \
            "0.0607159, 0.177955, 0.307994, 0.407121, 0.536224" \
          );
        }
        cell_fall (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0153544, 0.0317734, 0.0553903, 0.0792136, 0.118734", \
            "0.0292725, 0.0604838, 0.0951166, 0.123789, 0.166683", \
            "0.0478123, 0.105809, 0.166207, 0.212128, 0.273612", \
            "0.0617263, 0.142279, 0.227816, 0.291879, 0.375316", \
            "0.0794492, 0.190264, 0.310867, 0.401758, 0.519677" \
          );
        }
        rise_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00982905, 0.0305546, 0.0712034, 0.114244, 0.186144", \
            "0.0229834, 0.0481441, 0.0840809, 0.122857, 0.190527", \
            "0.0479929, 0.0906682, 0.138533, 0.177809, 0.239407", \
            "0.0730918, 0.132463, 0.196469, 0.244881, 0.312845", \
            "0.115548, 0.197625, 0.286934, 0.353372, 0.441002" \
          );
        }
        fall_transition (iltri_delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00832455, 0.0241273, 0.0537377, 0.0854244, 0.138692", \
            "0.0203542, 0.041689, 0.0703591, 0.0989464, 0.147815", \
            "0.0443416, 0.0811304, 0.121572, 0.15463, 0.203856", \
            "0.0688238, 0.121029, 0.175508, 0.216772, 0.274125", \
            "0.11026, 0.184198, 0.261023, 0.317845, 0.392414" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00458636, 0.00567946, 0.00620849, 0.00636336, 0.00645119", \
            "0.00491768, 0.00499704, 0.00533502, 0.00558623, 0.00584448", \
            "0.00802706, 0.00665827, 0.0060905, 0.00590516, 0.00583162", \
            "0.0128679, 0.0102226, 0.00860369, 0.00782864, 0.00717662", \
            "0.0230821, 0.0187109, 0.0153417, 0.0135054, 0.0117238" \
          );
        }
        fall_power (iltri_power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.00453606, 0.00575568, 0.0061626, 0.00626706, 0.00632808", \
            "0.00464766, 0.00479832, 0.00536688, 0.005637, 0.0058767", \
            "0.00756264, 0.00628662, 0.00591234, 0.00619134, 0.0060984", \
            "0.0122248, 0.00961278, 0.00809742, 0.00759168, 0.00695118", \
            "0.0221363, 0.0177408, 0.0143729, 0.0126276, 0.0109858" \
          );
        }
      }
    }
  }
