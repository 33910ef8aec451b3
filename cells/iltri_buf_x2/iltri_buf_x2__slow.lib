  cell (iltri_buf_x2) {
    area : 12.096;
    cell_footprint : "buf";
    cell_leakage_power : 910.231;
    leakage_power () {
      value : 738.572;
      when : "A";
    }
    leakage_power () {
      value : 1081.89;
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
      capacitance : 0.0032995;
      rise_capacitance : 0.00329578;
      fall_capacitance : 0.00330322;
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
            "0.0729578, 0.177946, 0.245571, 0.356866, 0.543628, 0.854542, 1.37237", \
            "0.112197, 0.217807, 0.285515, 0.397079, 0.58343, 0.894274, 1.4124", \
            "0.141248, 0.248269, 0.315944, 0.427405, 0.613841, 0.924696, 1.44283", \
            "0.184992, 0.295613, 0.363284, 0.47475, 0.661147, 0.971896, 1.48922", \
            "0.246473, 0.36521, 0.432522, 0.543794, 0.730041, 1.04034, 1.55785", \
            "0.328737, 0.464103, 0.530864, 0.641499, 0.827409, 1.13796, 1.65469", \
            "0.437148, 0.602856, 0.670645, 0.780693, 0.966104, 1.27596, 1.79313" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0779347, 0.1727, 0.23036, 0.325106, 0.483617, 0.747647, 1.18781", \
            "0.116027, 0.211593, 0.269265, 0.36423, 0.522668, 0.786703, 1.22706", \
            "0.145273, 0.24273, 0.300443, 0.395341, 0.553828, 0.81792, 1.2583", \
            "0.188669, 0.29031, 0.348142, 0.443062, 0.601482, 0.86524, 1.30524", \
            "0.247847, 0.358019, 0.415939, 0.510892, 0.669133, 0.932814, 1.37221", \
            "0.323011, 0.449478, 0.507649, 0.602233, 0.760428, 1.02369, 1.4629", \
            "0.414756, 0.568776, 0.629678, 0.724488, 0.882244, 1.14517, 1.5841" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0200256, 0.157468, 0.253986, 0.413659, 0.67995, 1.12517, 1.86664", \
            "0.0228397, 0.157821, 0.254323, 0.413357, 0.680861, 1.12599, 1.87016", \
            "0.0269025, 0.158315, 0.254253, 0.413834, 0.680869, 1.12698, 1.86815", \
            "0.0346844, 0.160073, 0.255587, 0.414753, 0.681834, 1.12647, 1.86942", \
            "0.0475852, 0.163669, 0.257654, 0.416071, 0.681732, 1.12772, 1.86928", \
            "0.0679397, 0.173318, 0.262573, 0.418433, 0.684007, 1.12965, 1.87113", \
            "0.0985312, 0.198547, 0.278088, 0.426535, 0.689723, 1.13306, 1.87334" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0213576, 0.130045, 0.206382, 0.333234, 0.545965, 0.900725, 1.49158", \
            "0.0234168, 0.130347, 0.206472, 0.333316, 0.545945, 0.900578, 1.49189", \
            "0.0270956, 0.13131, 0.206991, 0.333518, 0.546098, 0.900737, 1.49182", \
            "0.034508, 0.133854, 0.208613, 0.334458, 0.546437, 0.900772, 1.49198", \
            "0.0480374, 0.139463, 0.212148, 0.336847, 0.547967, 0.901413, 1.49214", \
            "0.0682924, 0.152062, 0.220059, 0.341409, 0.551391, 0.904107, 1.49317", \
            "0.100011, 0.17974, 0.239509, 0.353293, 0.558356, 0.908878, 1.49745" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00711154, 0.0077547, 0.00781703, 0.00783072, 0.00784259, 0.00784675, 0.00785057", \
            "0.00678586, 0.0073689, 0.00744039, 0.00749593, 0.00752495, 0.00753817, 0.0075632", \
            "0.00674887, 0.00726501, 0.00735179, 0.00742905, 0.00746592, 0.00749877, 0.00751996", \
            "0.00683888, 0.00724265, 0.00734338, 0.00743045, 0.00749514, 0.0075407, 0.00757104", \
            "0.00722227, 0.00745282, 0.00755042, 0.00764747, 0.00773042, 0.00779479, 0.00783848", \
            "0.0082851, 0.00817476, 0.00826258, 0.00835725, 0.0084468, 0.00852337, 0.00858208", \
            "0.0106242, 0.0100242, 0.0100689, 0.0101317, 0.010211, 0.0102923, 0.0103659" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00693177, 0.00759083, 0.00763258, 0.00766187, 0.00765203, 0.00765538, 0.00768383", \
            "0.00662927, 0.00724414, 0.00731042, 0.00735443, 0.00738017, 0.00739841, 0.00741138", \
            "0.00660221, 0.00715604, 0.0072429, 0.00730191, 0.00733422, 0.00737132, 0.00738974", \
            "0.00671178, 0.00715006, 0.00725023, 0.00732912, 0.00738215, 0.00742311, 0.00745782", \
            "0.00713582, 0.00734904, 0.00745486, 0.00755146, 0.00762903, 0.00768036, 0.00771697", \
            "0.00817102, 0.00805141, 0.00815136, 0.0082453, 0.00832488, 0.00839821, 0.00845062", \
            "0.010536, 0.00985322, 0.00991, 0.00998711, 0.0100765, 0.010163, 0.0102248" \
          );
        }
      }
    }
  }
