  cell (iltri_cd_x1) {
    area : 9.6768;
    cell_footprint : "cd";
    cell_leakage_power : 248.388;
    leakage_power () {
      value : 625.608;
      when : "XT&XF";
    }
    leakage_power () {
      value : 63.3585;
      when : "!XT&XF";
    }
    leakage_power () {
      value : 56.1966;
      when : "XT&!XF";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (XT) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00210496;
      rise_capacitance : 0.00210748;
      fall_capacitance : 0.00210244;
    }
    pin (XF) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00200332;
      rise_capacitance : 0.00202809;
      fall_capacitance : 0.00197856;
    }
    pin (S) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(XT&XF)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "XT";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "XF";
        sdf_cond : "XF == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0349633, 0.181414, 0.282547, 0.44995, 0.729781, 1.19674, 1.97503", \
            "0.0655394, 0.226558, 0.327954, 0.495557, 0.77567, 1.24233, 2.02117", \
            "0.0850571, 0.270219, 0.372975, 0.540658, 0.820827, 1.28823, 2.06666", \
            "0.111182, 0.348276, 0.458812, 0.630209, 0.911236, 1.37842, 2.15584", \
            "0.14331, 0.475351, 0.609563, 0.799674, 1.09113, 1.56102, 2.3391", \
            "0.177541, 0.660283, 0.843218, 1.083, 1.4175, 1.91478, 2.70303", \
            "0.203781, 0.908389, 1.17573, 1.51204, 1.94946, 2.5413, 3.39751" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0579951, 0.343707, 0.541122, 0.867547, 1.41403, 2.32436, 3.84192", \
            "0.0899113, 0.385842, 0.583778, 0.910484, 1.45757, 2.36829, 3.88551", \
            "0.113657, 0.428116, 0.6265, 0.952924, 1.5004, 2.4111, 3.92849", \
            "0.149124, 0.509881, 0.711892, 1.03972, 1.58658, 2.4977, 4.01506", \
            "0.200927, 0.65195, 0.872511, 1.21129, 1.7613, 2.6724, 4.18959", \
            "0.273492, 0.87321, 1.13877, 1.51878, 2.09723, 3.0192, 4.53776", \
            "0.378332, 1.19908, 1.54797, 2.01961, 2.68846, 3.68054, 5.23409" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0254692, 0.23245, 0.377235, 0.616305, 1.01748, 1.6855, 2.79878", \
            "0.0417113, 0.234663, 0.377251, 0.616807, 1.01565, 1.68545, 2.79613", \
            "0.0587468, 0.243625, 0.382382, 0.617009, 1.01664, 1.68605, 2.79921", \
            "0.087675, 0.274385, 0.403539, 0.629062, 1.02183, 1.68601, 2.79793", \
            "0.13365, 0.34907, 0.471366, 0.680306, 1.05027, 1.69506, 2.80153", \
            "0.20566, 0.493651, 0.621543, 0.824362, 1.16711, 1.77056, 2.8324", \
            "0.3224, 0.739653, 0.899523, 1.1234, 1.46672, 2.02947, 3.01408" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0456041, 0.421158, 0.682808, 1.1155, 1.84106, 3.04938, 5.06329", \
            "0.0600182, 0.421772, 0.683131, 1.11611, 1.84117, 3.04846, 5.0613", \
            "0.0764751, 0.427095, 0.684624, 1.11623, 1.84086, 3.0496, 5.06326", \
            "0.105611, 0.450302, 0.698054, 1.12108, 1.84223, 3.04972, 5.06308", \
            "0.151862, 0.517645, 0.752381, 1.15537, 1.85658, 3.05352, 5.06367", \
            "0.223279, 0.657379, 0.890875, 1.27633, 1.94012, 3.09437, 5.0752", \
            "0.33523, 0.905119, 1.16769, 1.56122, 2.20259, 3.29373, 5.18926" \
          );
        }
      }
      timing () {
        related_pin : "XF";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "XT";
        sdf_cond : "XT == 1'b1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0379447, 0.184697, 0.285923, 0.453447, 0.73317, 1.19992, 1.97732", \
            "0.0712577, 0.230046, 0.331501, 0.498917, 0.779046, 1.24604, 2.0249", \
            "0.0934665, 0.273971, 0.376619, 0.544279, 0.824688, 1.29187, 2.0702", \
            "0.124069, 0.352526, 0.46262, 0.633821, 0.914776, 1.38187, 2.15919", \
            "0.163306, 0.481344, 0.61441, 0.803886, 1.09504, 1.56483, 2.3428", \
            "0.207067, 0.669121, 0.850085, 1.08844, 1.42202, 1.91884, 2.70692", \
            "0.247861, 0.922699, 1.18597, 1.51994, 1.95542, 2.54613, 3.40171" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0639797, 0.348756, 0.546241, 0.872596, 1.41948, 2.33021, 3.84733", \
            "0.0973641, 0.389859, 0.587553, 0.914045, 1.46069, 2.37198, 3.88927", \
            "0.122508, 0.428714, 0.627018, 0.953927, 1.50073, 2.41124, 3.92895", \
            "0.161307, 0.503463, 0.705067, 1.03343, 1.58079, 2.49177, 4.00943", \
            "0.216214, 0.635857, 0.851916, 1.18891, 1.74001, 2.65254, 4.1704", \
            "0.291445, 0.849763, 1.10124, 1.47052, 2.04406, 2.96687, 4.48805", \
            "0.406203, 1.1817, 1.50457, 1.94835, 2.59295, 3.57124, 5.12252" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287657, 0.236357, 0.381155, 0.620598, 1.02086, 1.68922, 2.80179", \
            "0.0437811, 0.238174, 0.38176, 0.620005, 1.02066, 1.68981, 2.80109", \
            "0.0604092, 0.247185, 0.386213, 0.621962, 1.02192, 1.68759, 2.7999", \
            "0.0891098, 0.277526, 0.407116, 0.633048, 1.02585, 1.69032, 2.80172", \
            "0.136424, 0.351919, 0.474535, 0.683802, 1.05429, 1.69957, 2.80605", \
            "0.208043, 0.496042, 0.624178, 0.826994, 1.17042, 1.77467, 2.83679", \
            "0.321429, 0.741733, 0.901673, 1.12614, 1.46983, 2.03302, 3.01818" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045321, 0.420859, 0.682521, 1.11511, 1.83987, 3.04844, 5.06167", \
            "0.0537516, 0.421451, 0.682467, 1.11534, 1.84057, 3.04909, 5.06285", \
            "0.0647001, 0.424772, 0.683796, 1.11566, 1.84023, 3.04924, 5.06297", \
            "0.0871097, 0.440476, 0.692824, 1.11899, 1.84155, 3.04945, 5.06305", \
            "0.129662, 0.487622, 0.730308, 1.14272, 1.85096, 3.05074, 5.06132", \
            "0.197631, 0.592268, 0.829855, 1.22674, 1.90878, 3.08031, 5.07135", \
            "0.307591, 0.795772, 1.04763, 1.43851, 2.09606, 3.21899, 5.14828" \
          );
        }
      }
      internal_power () {
        related_pin : "XT";
        when : "XF";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00111237, 0.00121472, 0.00121084, 0.00120817, 0.00121402, 0.00120088, 0.00123137", \
            "0.000961575, 0.00116245, 0.00118303, 0.0011964, 0.00120535, 0.00121122, 0.00121484", \
            "0.00094695, 0.00112672, 0.00115776, 0.00117962, 0.00119487, 0.00120429, 0.00121165", \
            "0.00098985, 0.00108721, 0.0011239, 0.00115453, 0.00117773, 0.00119369, 0.00120459", \
            "0.00115214, 0.00107985, 0.00110276, 0.00113116, 0.00115795, 0.00117949, 0.0011949", \
            "0.00157314, 0.00120055, 0.00116996, 0.0011607, 0.00116652, 0.00117912, 0.00119233", \
            "0.00256171, 0.00167244, 0.00152056, 0.00140079, 0.00131784, 0.00126917, 0.00124461" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00137176, 0.00147814, 0.00147248, 0.00147615, 0.00148809, 0.00149348, 0.00152572", \
            "0.00121369, 0.00140843, 0.00143309, 0.00145052, 0.00147369, 0.00149224, 0.00151938", \
            "0.00120439, 0.0013703, 0.00140492, 0.00142962, 0.00144972, 0.00148856, 0.00150615", \
            "0.00125228, 0.00133146, 0.00136813, 0.00140168, 0.00142939, 0.0014625, 0.0014987", \
            "0.00142296, 0.00133439, 0.00135218, 0.00137924, 0.00140763, 0.00145301, 0.00148425", \
            "0.00184836, 0.00147637, 0.00143831, 0.00142115, 0.00142276, 0.00143681, 0.00148545", \
            "0.00282848, 0.00198797, 0.00182775, 0.00169612, 0.00160204, 0.00154371, 0.00161081" \
          );
        }
      }
      internal_power () {
        related_pin : "XF";
        when : "XT";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00115153, 0.0011892, 0.00119358, 0.00120242, 0.00120646, 0.00120246, 0.00120758", \
            "0.00102608, 0.00115224, 0.00116822, 0.00118046, 0.00119055, 0.00119902, 0.00120695", \
            "0.00101319, 0.00113036, 0.00115253, 0.00116989, 0.0011836, 0.00119407, 0.00120452", \
            "0.00105209, 0.00111025, 0.00113466, 0.00115617, 0.001174, 0.00118791, 0.00119887", \
            "0.00120296, 0.00112426, 0.00113477, 0.00115089, 0.0011678, 0.001183, 0.00119543", \
            "0.00159859, 0.00126244, 0.00122364, 0.00120292, 0.00119623, 0.00119804, 0.00120373", \
            "0.00251933, 0.00174859, 0.00159333, 0.00146568, 0.0013714, 0.00130984, 0.00127342" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00194951, 0.00200038, 0.00201191, 0.00201702, 0.00203603, 0.00203476, 0.00205334", \
            "0.00182197, 0.00196924, 0.00198807, 0.00200277, 0.00200781, 0.00203185, 0.0020583", \
            "0.00178857, 0.00194582, 0.00196543, 0.00198499, 0.00199472, 0.00204747, 0.0020405", \
            "0.00178935, 0.00190148, 0.00193355, 0.00196062, 0.00198332, 0.00202718, 0.00205011", \
            "0.00184904, 0.00188065, 0.00190351, 0.00193382, 0.00196035, 0.00199704, 0.00203064", \
            "0.00211959, 0.00194547, 0.00193939, 0.00194369, 0.00195715, 0.00197659, 0.00203001", \
            "0.00292597, 0.00228761, 0.00219152, 0.00211505, 0.00206513, 0.00203918, 0.0020782" \
          );
        }
      }
    }
  }
