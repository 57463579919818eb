library (livote_slow_1p08V_125C) {
  comment : "Written by livote 0.1.0";
  /* livote corner slow_1p08V_125C, process ss */
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (livote_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : livote_slow_1p08V_125C;
  default_max_transition : 2.5074;
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.0186, 0.3294, 2.5074");
  }
  power_lut_template (PASSIVE_POWER_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (livote_maj3_x1) {
    area : 29.0304;
    cell_leakage_power : 1032.33;
    leakage_power () {
      value : 601.017;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 772.392;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 755.973;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1341.23;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 788.813;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1633.63;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1487.43;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 878.157;
      when : "A&B&C";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00641614;
      rise_capacitance : 0.00641614;
      fall_capacitance : 0.00635471;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00583977;
      rise_capacitance : 0.00583977;
      fall_capacitance : 0.00579844;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00521436;
      rise_capacitance : 0.00521436;
      fall_capacitance : 0.00512599;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(B&C)|(A&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.170062, 0.284918, 0.353687, 0.466024, 0.653218, 0.964508, 1.48275", \
            "0.200084, 0.314854, 0.383615, 0.495907, 0.682995, 0.994223, 1.51239", \
            "0.230993, 0.345596, 0.414364, 0.526731, 0.713977, 1.0253, 1.54344", \
            "0.293951, 0.408648, 0.477413, 0.589799, 0.777019, 1.088, 1.60546", \
            "0.393772, 0.515893, 0.585142, 0.697551, 0.884882, 1.19643, 1.71492", \
            "0.530076, 0.667919, 0.737722, 0.850683, 1.03893, 1.3506, 1.869", \
            "0.709303, 0.87728, 0.949636, 1.06278, 1.25038, 1.56253, 2.08224" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399258, 0.167917, 0.26212, 0.420378, 0.686857, 1.1315, 1.87269", \
            "0.0400575, 0.167893, 0.262098, 0.420327, 0.686758, 1.13135, 1.87252", \
            "0.040112, 0.167921, 0.262082, 0.420333, 0.686802, 1.13137, 1.8725", \
            "0.0416528, 0.16807, 0.262148, 0.420306, 0.686805, 1.13139, 1.87267", \
            "0.0523881, 0.172105, 0.264361, 0.421297, 0.686968, 1.13152, 1.87267", \
            "0.0706045, 0.18094, 0.269872, 0.425231, 0.689798, 1.13333, 1.8729", \
            "0.0970968, 0.202523, 0.283044, 0.431279, 0.693093, 1.13679, 1.87656" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.206311, 0.321178, 0.382307, 0.479152, 0.63886, 0.904162, 1.3452", \
            "0.232785, 0.347585, 0.408709, 0.506282, 0.666861, 0.932068, 1.37301", \
            "0.261306, 0.376003, 0.437146, 0.534001, 0.6936, 0.958513, 1.39936", \
            "0.321007, 0.435609, 0.496793, 0.593718, 0.753458, 1.01828, 1.45869", \
            "0.419822, 0.541942, 0.603979, 0.701178, 0.861011, 1.12604, 1.56689", \
            "0.550522, 0.687883, 0.751848, 0.850671, 1.01222, 1.27812, 1.71883", \
            "0.714651, 0.879533, 0.947625, 1.04822, 1.20952, 1.47589, 1.91879" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0446038, 0.148374, 0.220549, 0.343515, 0.55481, 0.906002, 1.49584", \
            "0.0446396, 0.148372, 0.220578, 0.348454, 0.554849, 0.905968, 1.49575", \
            "0.0446542, 0.14841, 0.220587, 0.343535, 0.55371, 0.906096, 1.49583", \
            "0.0451962, 0.148593, 0.220675, 0.343571, 0.553745, 0.907242, 1.49788", \
            "0.0551057, 0.153978, 0.224203, 0.345247, 0.554266, 0.907437, 1.49791", \
            "0.0727377, 0.165884, 0.2335, 0.353011, 0.559977, 0.910889, 1.49891", \
            "0.098475, 0.189972, 0.251185, 0.36322, 0.565729, 0.916273, 1.50486" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157697, 0.276501, 0.34534, 0.457481, 0.644416, 0.955448, 1.47344", \
            "0.187513, 0.306112, 0.374951, 0.487044, 0.673899, 0.984863, 1.50277", \
            "0.218493, 0.336785, 0.405653, 0.517865, 0.704868, 1.0159, 1.53377", \
            "0.279442, 0.398869, 0.467744, 0.579961, 0.766992, 1.07783, 1.59514", \
            "0.370041, 0.499917, 0.570108, 0.682478, 0.869495, 1.1808, 1.699", \
            "0.494448, 0.640826, 0.712285, 0.825928, 1.01466, 1.32637, 1.84446", \
            "0.656466, 0.832955, 0.909274, 1.02425, 1.21232, 1.5248, 2.04516" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0424674, 0.169214, 0.262461, 0.420004, 0.686193, 1.13081, 1.87202", \
            "0.0424076, 0.169184, 0.262407, 0.419943, 0.686131, 1.13069, 1.87184", \
            "0.0422677, 0.169205, 0.262409, 0.419948, 0.686141, 1.13073, 1.87175", \
            "0.0454287, 0.169607, 0.262545, 0.419951, 0.68609, 1.13078, 1.87182", \
            "0.0548903, 0.176644, 0.266816, 0.421918, 0.686269, 1.1307, 1.87169", \
            "0.0722359, 0.188691, 0.27524, 0.428288, 0.69111, 1.1335, 1.87252", \
            "0.0993273, 0.213727, 0.293588, 0.43791, 0.695985, 1.1385, 1.87744" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.184351, 0.308711, 0.373289, 0.472412, 0.633013, 0.898201, 1.33914", \
            "0.211687, 0.335277, 0.399733, 0.498648, 0.658991, 0.92394, 1.36463", \
            "0.241229, 0.364616, 0.429066, 0.52799, 0.688311, 0.953114, 1.39369", \
            "0.301064, 0.424215, 0.488782, 0.587791, 0.748152, 1.01291, 1.45325", \
            "0.390494, 0.523808, 0.590409, 0.690505, 0.851157, 1.11614, 1.55676", \
            "0.510527, 0.657984, 0.728442, 0.832527, 0.996917, 1.26401, 1.70457", \
            "0.661499, 0.834044, 0.913049, 1.02272, 1.18894, 1.45708, 1.90163" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0484183, 0.159357, 0.22913, 0.348412, 0.554923, 0.906174, 1.49606", \
            "0.0483138, 0.159336, 0.229125, 0.348348, 0.554814, 0.906017, 1.49582", \
            "0.0480671, 0.159374, 0.229108, 0.348403, 0.554921, 0.906075, 1.49586", \
            "0.0496502, 0.160276, 0.229628, 0.348586, 0.554974, 0.906177, 1.496", \
            "0.0583499, 0.16329, 0.237968, 0.353297, 0.556561, 0.906534, 1.49596", \
            "0.0745371, 0.177746, 0.254816, 0.368017, 0.5679, 0.912844, 1.49814", \
            "0.100582, 0.202818, 0.282579, 0.388373, 0.580426, 0.92274, 1.5069" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.168414, 0.283188, 0.351931, 0.464251, 0.651425, 0.962689, 1.48089", \
            "0.200585, 0.315331, 0.384083, 0.496403, 0.683504, 0.994738, 1.51289", \
            "0.230671, 0.345311, 0.414066, 0.526429, 0.71371, 1.02508, 1.54322", \
            "0.289526, 0.404329, 0.473091, 0.585485, 0.772694, 1.08367, 1.60117", \
            "0.385742, 0.506601, 0.575676, 0.688117, 0.875447, 1.18699, 1.70542", \
            "0.524013, 0.658298, 0.72817, 0.840945, 1.02855, 1.34008, 1.85847", \
            "0.711773, 0.872475, 0.945105, 1.05854, 1.24608, 1.55778, 2.0765" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0398588, 0.167891, 0.262081, 0.420313, 0.686771, 1.13139, 1.87256", \
            "0.0400863, 0.167882, 0.26209, 0.420296, 0.686729, 1.13131, 1.87246", \
            "0.0401108, 0.167907, 0.262078, 0.42032, 0.686792, 1.13135, 1.87248", \
            "0.0412724, 0.168048, 0.262134, 0.420322, 0.686829, 1.13145, 1.87262", \
            "0.0488162, 0.171144, 0.263747, 0.420974, 0.686959, 1.13158, 1.87257", \
            "0.0634115, 0.179204, 0.268721, 0.423799, 0.688539, 1.13241, 1.87291", \
            "0.0870403, 0.198003, 0.280952, 0.430231, 0.691677, 1.13473, 1.87477" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.203466, 0.320387, 0.383252, 0.481183, 0.64131, 0.906414, 1.34728", \
            "0.233019, 0.349866, 0.412782, 0.510756, 0.670894, 0.93605, 1.37695", \
            "0.259734, 0.376539, 0.439486, 0.537502, 0.697711, 0.962882, 1.4038", \
            "0.312182, 0.428697, 0.491723, 0.589808, 0.750099, 1.01529, 1.45617", \
            "0.398438, 0.52005, 0.584148, 0.682739, 0.843231, 1.10869, 1.54986", \
            "0.518932, 0.654162, 0.71949, 0.820192, 0.981841, 1.24778, 1.68901", \
            "0.676159, 0.835808, 0.905321, 1.01, 1.17328, 1.43955, 1.88138" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0445969, 0.153996, 0.224621, 0.345545, 0.553913, 0.90643, 1.49674", \
            "0.0446615, 0.15402, 0.224652, 0.345589, 0.553947, 0.906396, 1.49667", \
            "0.0447421, 0.154091, 0.2247, 0.345577, 0.553935, 0.906516, 1.49669", \
            "0.0453362, 0.154465, 0.224933, 0.345681, 0.55406, 0.906587, 1.49694", \
            "0.0525195, 0.160138, 0.22874, 0.3478, 0.554858, 0.90675, 1.49684", \
            "0.0659694, 0.16422, 0.240122, 0.355906, 0.559699, 0.909234, 1.49795", \
            "0.0882507, 0.185962, 0.262267, 0.371501, 0.56887, 0.914213, 1.50113" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00545627, 0.00571283, 0.00583081, 0.00588852, 0.00594288, 0.00598691, 0.00614012", \
            "0.00520757, 0.00549774, 0.00557736, 0.00570109, 0.00570256, 0.00556509, 0.00603268", \
            "0.00507593, 0.00534123, 0.00542387, 0.00553067, 0.00546469, 0.00573061, 0.00573325", \
            "0.00498194, 0.00519745, 0.00527958, 0.00540038, 0.00537858, 0.00579313, 0.0052574", \
            "0.00510616, 0.00524499, 0.00531453, 0.0053892, 0.0054777, 0.00554152, 0.00544686", \
            "0.00572772, 0.00575637, 0.00581027, 0.00587889, 0.00596346, 0.00604406, 0.00614867", \
            "0.00737797, 0.00724385, 0.00727196, 0.00731998, 0.0073931, 0.00746997, 0.00754117" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0150239, 0.0153383, 0.0154448, 0.0155172, 0.0142709, 0.0143583, 0.0139662", \
            "0.0148279, 0.0151359, 0.0152321, 0.0140647, 0.0139633, 0.013718, 0.0143673", \
            "0.0147161, 0.0150081, 0.0151039, 0.015244, 0.015175, 0.0137127, 0.0139423", \
            "0.0146725, 0.0149132, 0.0150165, 0.0151577, 0.0151356, 0.0153302, 0.0151367", \
            "0.0148543, 0.0150099, 0.0151007, 0.0152087, 0.0152743, 0.0154016, 0.015466", \
            "0.0154995, 0.0155286, 0.0155995, 0.0156927, 0.0157753, 0.0158841, 0.0159643", \
            "0.0171022, 0.0169484, 0.0169907, 0.0170616, 0.0171423, 0.0172434, 0.0173288" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00506414, 0.00528487, 0.00543213, 0.00545358, 0.00547652, 0.00547755, 0.00585498", \
            "0.00478303, 0.00507393, 0.00514342, 0.00527469, 0.00524116, 0.00488728, 0.00576602", \
            "0.00463712, 0.00489572, 0.00496874, 0.0051162, 0.00509816, 0.00526136, 0.00520754", \
            "0.00454134, 0.00474575, 0.00481592, 0.00490336, 0.00491352, 0.00512979, 0.00475592", \
            "0.0046796, 0.0048051, 0.00486698, 0.00493291, 0.00499934, 0.00505853, 0.00504724", \
            "0.00532893, 0.00534114, 0.00538664, 0.0054448, 0.00551306, 0.00556501, 0.00562077", \
            "0.00702725, 0.00687129, 0.00688903, 0.00692513, 0.00698174, 0.00704303, 0.00710226" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132974, 0.0131554, 0.0132534, 0.0132868, 0.0133341, 0.0133435, 0.0136735", \
            "0.0130644, 0.0129, 0.012968, 0.0131681, 0.013034, 0.0130851, 0.0131844", \
            "0.0129632, 0.0127847, 0.0128559, 0.0129355, 0.0129216, 0.0128502, 0.0129974", \
            "0.0129492, 0.0127488, 0.0128204, 0.0128991, 0.0129098, 0.0129768, 0.0129363", \
            "0.0131716, 0.0132976, 0.0129972, 0.0130694, 0.0131037, 0.0131768, 0.0131763", \
            "0.0138733, 0.0138702, 0.0136107, 0.013666, 0.0137103, 0.0137636, 0.0137826", \
            "0.0155679, 0.0153755, 0.0151708, 0.0151963, 0.01523, 0.0152776, 0.0153138" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00501926, 0.00535214, 0.0053789, 0.00547911, 0.00556412, 0.00566328, 0.00528016", \
            "0.00485461, 0.00514051, 0.00521079, 0.00531091, 0.00535508, 0.00524177, 0.00566602", \
            "0.00478735, 0.00505756, 0.00513525, 0.00523056, 0.00515691, 0.00543985, 0.00544875", \
            "0.00472613, 0.00495927, 0.00503958, 0.00514658, 0.00512462, 0.00546518, 0.00497445", \
            "0.00476418, 0.00493404, 0.00500662, 0.00507923, 0.00517116, 0.0052099, 0.00518926", \
            "0.00512744, 0.00519983, 0.00525929, 0.00533117, 0.00542028, 0.00550025, 0.00558884", \
            "0.00636642, 0.00629137, 0.0063281, 0.00638102, 0.00646084, 0.00654069, 0.00661649" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148238, 0.0148339, 0.014835, 0.0149562, 0.0150826, 0.0152015, 0.0147634", \
            "0.0147814, 0.0146842, 0.0147851, 0.0149887, 0.0149156, 0.0146443, 0.0153472", \
            "0.0147351, 0.0146274, 0.0147247, 0.014846, 0.0147537, 0.0148956, 0.0149368", \
            "0.0147067, 0.0145648, 0.0146634, 0.0147798, 0.0148156, 0.0149567, 0.0148017", \
            "0.0147711, 0.0145768, 0.0146651, 0.0147689, 0.0148182, 0.0149328, 0.0149816", \
            "0.0151615, 0.0152463, 0.0149609, 0.0150465, 0.0151132, 0.0151972, 0.0152496", \
            "0.0164398, 0.0163548, 0.0161206, 0.0161779, 0.0162371, 0.0163131, 0.0163705" \
          );
        }
      }
    }
  }
  cell (livote_maj3n_x1) {
    area : 39.9168;
    cell_leakage_power : 1700.17;
    leakage_power () {
      value : 1551.26;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 1706.22;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 1739.05;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 1345.54;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 1722.64;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 1306.92;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 1345.53;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 2884.22;
      when : "A&B&C";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00637664;
      rise_capacitance : 0.00623816;
      fall_capacitance : 0.00637664;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00506819;
      rise_capacitance : 0.00506819;
      fall_capacitance : 0.00497458;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00558403;
      rise_capacitance : 0.00558403;
      fall_capacitance : 0.00553446;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      function : "(A&B)|(B&C)|(A&C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.138739, 0.244651, 0.312481, 0.424051, 0.610542, 0.92116, 1.43874", \
            "0.16802, 0.273907, 0.341767, 0.453356, 0.63984, 0.950468, 1.46805", \
            "0.19931, 0.305239, 0.373189, 0.484849, 0.671294, 0.981767, 1.49934", \
            "0.255937, 0.363546, 0.431561, 0.54331, 0.730007, 1.04078, 1.55849", \
            "0.337319, 0.450602, 0.519402, 0.631472, 0.818083, 1.1289, 1.64683", \
            "0.446964, 0.572796, 0.641679, 0.753891, 0.941362, 1.25267, 1.77027", \
            "0.591532, 0.743715, 0.81487, 0.927248, 1.11409, 1.42537, 1.94399" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0463395, 0.177134, 0.272192, 0.43093, 0.697581, 1.14225, 1.88342", \
            "0.0465968, 0.177145, 0.272229, 0.430962, 0.697633, 1.14229, 1.88343", \
            "0.0469098, 0.177193, 0.272244, 0.431005, 0.697669, 1.14239, 1.88344", \
            "0.051998, 0.177956, 0.272476, 0.430998, 0.697648, 1.14245, 1.88371", \
            "0.0638714, 0.182962, 0.27572, 0.432801, 0.698227, 1.14229, 1.88354", \
            "0.0848536, 0.191717, 0.280827, 0.436303, 0.701294, 1.14458, 1.88441", \
            "0.11612, 0.214987, 0.295193, 0.443127, 0.704589, 1.14794, 1.88734" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142919, 0.366223, 0.520178, 0.774598, 1.20039, 1.90981, 3.09194", \
            "0.176406, 0.40026, 0.554469, 0.809174, 1.2351, 1.94457, 3.12672", \
            "0.206872, 0.43092, 0.585234, 0.839979, 1.26625, 1.9749, 3.15712", \
            "0.25666, 0.481917, 0.636475, 0.89133, 1.31737, 2.02696, 3.20897", \
            "0.328616, 0.555005, 0.709339, 0.964137, 1.39022, 2.09985, 3.28206", \
            "0.420904, 0.6501, 0.804533, 1.05978, 1.4856, 2.1951, 3.37722", \
            "0.530749, 0.772537, 0.926013, 1.18031, 1.60639, 2.31619, 3.49796" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0729367, 0.362625, 0.564506, 0.898376, 1.45739, 2.38906, 3.94185", \
            "0.0730272, 0.362637, 0.564523, 0.898382, 1.45741, 2.38907, 3.94186", \
            "0.0731163, 0.362633, 0.564518, 0.898415, 1.45746, 2.38911, 3.9419", \
            "0.0780109, 0.36361, 0.565519, 0.899429, 1.45844, 2.39017, 3.94303", \
            "0.0858917, 0.365166, 0.566305, 0.899444, 1.45848, 2.39021, 3.94299", \
            "0.102346, 0.367813, 0.568467, 0.901333, 1.45943, 2.39016, 3.94302", \
            "0.130775, 0.376054, 0.57186, 0.903567, 1.46172, 2.39218, 3.94371" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.149711, 0.254264, 0.322158, 0.433829, 0.620428, 0.931145, 1.4488", \
            "0.18161, 0.286209, 0.354129, 0.465826, 0.652405, 0.963134, 1.48079", \
            "0.211458, 0.316133, 0.384099, 0.495849, 0.682494, 0.993137, 1.51079", \
            "0.266393, 0.371926, 0.439944, 0.551724, 0.738437, 1.04923, 1.567", \
            "0.350147, 0.460008, 0.528418, 0.640263, 0.826908, 1.13784, 1.65568", \
            "0.467156, 0.586434, 0.655372, 0.767443, 0.954412, 1.2653, 1.78291", \
            "0.626162, 0.766136, 0.837468, 0.950244, 1.13714, 1.44808, 1.966" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501595, 0.182124, 0.277381, 0.436294, 0.703127, 1.148, 1.88938", \
            "0.0503364, 0.18215, 0.27742, 0.436336, 0.703202, 1.14804, 1.8894", \
            "0.0504441, 0.182155, 0.27739, 0.436369, 0.703237, 1.14807, 1.88948", \
            "0.0531456, 0.182549, 0.27754, 0.436361, 0.703256, 1.14808, 1.88963", \
            "0.0612402, 0.18609, 0.279509, 0.437248, 0.703485, 1.1482, 1.88962", \
            "0.0774395, 0.193858, 0.284224, 0.439881, 0.705086, 1.14923, 1.88996", \
            "0.104405, 0.213456, 0.297045, 0.446709, 0.708416, 1.15132, 1.89163" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157529, 0.382505, 0.536708, 0.791253, 1.21709, 1.92649, 3.10854", \
            "0.192168, 0.417161, 0.571481, 0.826169, 1.25212, 1.96157, 3.14363", \
            "0.225988, 0.451047, 0.605484, 0.86025, 1.28619, 1.99527, 3.17737", \
            "0.282272, 0.507563, 0.662123, 0.917069, 1.34337, 2.05359, 3.23676", \
            "0.361116, 0.587833, 0.742422, 0.997437, 1.42378, 2.13383, 3.31666", \
            "0.464173, 0.69406, 0.848837, 1.10413, 1.53046, 2.24047, 3.42309", \
            "0.58997, 0.829443, 0.984131, 1.23929, 1.66591, 2.37612, 3.55869" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0740144, 0.362862, 0.564723, 0.898579, 1.45759, 2.38927, 3.94207", \
            "0.0740852, 0.362857, 0.56473, 0.898601, 1.45758, 2.38926, 3.94205", \
            "0.0742073, 0.362864, 0.56473, 0.898574, 1.45764, 2.38933, 3.94206", \
            "0.0756038, 0.362906, 0.564736, 0.898609, 1.45763, 2.38937, 3.94211", \
            "0.079916, 0.363609, 0.565067, 0.898672, 1.45762, 2.38939, 3.94219", \
            "0.0898148, 0.365181, 0.566148, 0.899484, 1.45808, 2.38941, 3.94219", \
            "0.109299, 0.369721, 0.568073, 0.900677, 1.45921, 2.39031, 3.94259" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14194, 0.246496, 0.314397, 0.426075, 0.61268, 0.923403, 1.44106", \
            "0.172131, 0.276748, 0.344677, 0.456361, 0.642956, 0.953677, 1.47134", \
            "0.203699, 0.308406, 0.376394, 0.488118, 0.674645, 0.985212, 1.50287", \
            "0.260955, 0.366798, 0.434824, 0.546643, 0.733398, 1.04425, 1.5621", \
            "0.344114, 0.454336, 0.522902, 0.634879, 0.821517, 1.13242, 1.65037", \
            "0.45693, 0.577394, 0.64607, 0.758107, 0.945282, 1.25644, 1.77405", \
            "0.606097, 0.749525, 0.820287, 0.93253, 1.1192, 1.43026, 1.9486" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501867, 0.182138, 0.277378, 0.436292, 0.703126, 1.148, 1.88938", \
            "0.0503668, 0.182151, 0.277414, 0.436367, 0.703151, 1.14801, 1.88941", \
            "0.0506031, 0.182185, 0.277398, 0.436322, 0.703261, 1.14809, 1.88945", \
            "0.0546086, 0.182828, 0.277603, 0.436405, 0.70319, 1.14813, 1.88965", \
            "0.0650095, 0.187127, 0.280254, 0.437782, 0.703679, 1.14814, 1.88957", \
            "0.0844513, 0.195312, 0.285026, 0.440777, 0.705971, 1.14987, 1.89022", \
            "0.114213, 0.217216, 0.298698, 0.447345, 0.709155, 1.15258, 1.89258" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15068, 0.375639, 0.529776, 0.784249, 1.21001, 1.91935, 3.10133", \
            "0.184878, 0.409954, 0.564243, 0.818875, 1.24477, 1.95416, 3.13616", \
            "0.217717, 0.442896, 0.597301, 0.851995, 1.2778, 1.98683, 3.16888", \
            "0.270121, 0.495636, 0.650177, 0.905081, 1.3313, 2.0413, 3.22442", \
            "0.342435, 0.56944, 0.724009, 0.978983, 1.40526, 2.11525, 3.29787", \
            "0.435836, 0.666222, 0.821001, 1.07634, 1.50262, 2.21253, 3.39512", \
            "0.548531, 0.789958, 0.944655, 1.19977, 1.62635, 2.33655, 3.51902" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0742014, 0.363632, 0.565528, 0.899398, 1.45842, 2.3901, 3.9429", \
            "0.0743102, 0.363637, 0.565538, 0.89942, 1.45845, 2.39012, 3.9429", \
            "0.0743671, 0.363634, 0.565538, 0.89943, 1.45847, 2.39017, 3.94292", \
            "0.0761986, 0.363648, 0.565536, 0.899432, 1.45847, 2.3902, 3.94299", \
            "0.0807132, 0.364406, 0.565892, 0.89943, 1.45845, 2.39016, 3.94298", \
            "0.0915379, 0.36591, 0.566902, 0.90028, 1.45893, 2.39022, 3.94302", \
            "0.112959, 0.371017, 0.568891, 0.901336, 1.45992, 2.39103, 3.94341" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00467196, 0.00501868, 0.00504765, 0.00509637, 0.00513806, 0.00518605, 0.00501839", \
            "0.00438855, 0.00472427, 0.00477525, 0.00483021, 0.0048681, 0.00471169, 0.00520505", \
            "0.00429136, 0.00462789, 0.00469408, 0.00478252, 0.00476122, 0.00491398, 0.0048523", \
            "0.00429427, 0.00461131, 0.00468407, 0.00473298, 0.00478084, 0.00470219, 0.00452284", \
            "0.00454034, 0.00480663, 0.00489126, 0.00496592, 0.00503958, 0.00510475, 0.00523148", \
            "0.00529492, 0.0054771, 0.00556083, 0.00564708, 0.00573126, 0.00579894, 0.00584483", \
            "0.00713033, 0.0071907, 0.00726231, 0.00734634, 0.00744163, 0.00752191, 0.00758414" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013727, 0.0138913, 0.013854, 0.0138921, 0.0139452, 0.013974, 0.0137169", \
            "0.0134928, 0.0136314, 0.0136981, 0.0140026, 0.0136517, 0.0130309, 0.0145001", \
            "0.0134329, 0.0135856, 0.0136285, 0.0137325, 0.0135922, 0.0137284, 0.0137024", \
            "0.0122136, 0.0124377, 0.0125021, 0.0125767, 0.0125695, 0.0126713, 0.0127714", \
            "0.0124487, 0.0126285, 0.0126918, 0.0127585, 0.0127761, 0.012813, 0.0127924", \
            "0.0131913, 0.0132932, 0.0133499, 0.0134139, 0.0134492, 0.013502, 0.0135116", \
            "0.0150212, 0.0150101, 0.0150451, 0.0150968, 0.0151399, 0.0151941, 0.0152201" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0055239, 0.00577394, 0.00574834, 0.00580419, 0.00584915, 0.00591255, 0.00549735", \
            "0.00538116, 0.00559065, 0.00561765, 0.00564334, 0.00569531, 0.00563741, 0.0058742", \
            "0.00530969, 0.00552899, 0.00556871, 0.0056259, 0.00560333, 0.00576641, 0.00569691", \
            "0.00525021, 0.00547383, 0.00551631, 0.00553721, 0.00555302, 0.00545842, 0.00522214", \
            "0.00530369, 0.00550783, 0.00556244, 0.00560676, 0.00565673, 0.00569992, 0.00581842", \
            "0.00573811, 0.00588426, 0.00594095, 0.00599628, 0.00605174, 0.00609285, 0.00612805", \
            "0.00718029, 0.00722918, 0.00727455, 0.00732621, 0.00738817, 0.00743766, 0.00747456" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132448, 0.0134909, 0.0134981, 0.0135509, 0.0136171, 0.0136657, 0.0135489", \
            "0.0131107, 0.0133144, 0.0133968, 0.0135772, 0.0134309, 0.01299, 0.0140696", \
            "0.0130559, 0.0132632, 0.0133301, 0.0134718, 0.0132974, 0.0135108, 0.0134512", \
            "0.0130761, 0.0132785, 0.0133442, 0.0134313, 0.0134284, 0.0135172, 0.0137342", \
            "0.0132873, 0.0134792, 0.0135458, 0.0136225, 0.0136482, 0.0136971, 0.0136699", \
            "0.0139441, 0.0141149, 0.0141804, 0.0142561, 0.0143062, 0.0143973, 0.0144226", \
            "0.0155764, 0.0157097, 0.0157703, 0.0158434, 0.0159075, 0.0159787, 0.0160512" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00503454, 0.00522672, 0.0052599, 0.00528745, 0.00531286, 0.00533995, 0.00528123", \
            "0.00483461, 0.00504584, 0.0050771, 0.00512234, 0.0051521, 0.00500511, 0.00544596", \
            "0.00477188, 0.00499193, 0.00503565, 0.00510459, 0.00506885, 0.0052056, 0.0051413", \
            "0.00480309, 0.00501664, 0.00506462, 0.00509215, 0.00512713, 0.00502494, 0.00485445", \
            "0.00506976, 0.00525032, 0.0053071, 0.00535588, 0.00540943, 0.00545919, 0.00556507", \
            "0.00584413, 0.00595982, 0.00601354, 0.00606932, 0.0061263, 0.00617257, 0.00620159", \
            "0.00770842, 0.00771994, 0.00775941, 0.0078075, 0.00786775, 0.00791825, 0.00795526" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125458, 0.0127718, 0.0127605, 0.0127975, 0.0128488, 0.0128738, 0.0127091", \
            "0.012356, 0.0125414, 0.0125931, 0.0128743, 0.0125955, 0.0118791, 0.0135618", \
            "0.0122835, 0.012475, 0.0125267, 0.0126471, 0.0124655, 0.012637, 0.012575", \
            "0.0123088, 0.0124899, 0.0125438, 0.0126157, 0.0126044, 0.0126925, 0.0128663", \
            "0.0125438, 0.0127108, 0.0127638, 0.0128226, 0.0128398, 0.0128725, 0.0128527", \
            "0.0132529, 0.0133921, 0.0134422, 0.0134983, 0.0135276, 0.0135719, 0.0136139", \
            "0.0150041, 0.0150972, 0.0151397, 0.0151905, 0.0152283, 0.0152841, 0.0152931" \
          );
        }
      }
    }
  }
  cell (livote_dfr_x1) {
    area : 67.1328;
    cell_leakage_power : 2270.31;
    leakage_power () {
      value : 1807.12;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1617.9;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2237.03;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 1977.48;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2118.01;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2377.57;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2638.48;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 1947.65;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2503.23;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2933.79;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2542.39;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 2543.1;
      when : "!CLK&D&RESET_B&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.00240199;
      rise_capacitance : 0.00240199;
      fall_capacitance : 0.00240199;
      max_transition : 2.5074;
      min_pulse_width_high : 0.203606;
      min_pulse_width_low : 0.211119;
      internal_power () {
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0122787, 0.0121355, 0.012024, 0.011945, 0.012033, 0.0124959, 0.0137651" \
          );
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0166633, 0.0165241, 0.0164386, 0.0163658, 0.0164557, 0.0169063, 0.0181384" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00176043;
      rise_capacitance : 0.00176043;
      fall_capacitance : 0.00175799;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0289388, -0.158163, -0.590986", \
            "0.121566, -0.018633, -0.465609", \
            "0.679296, 0.550469, 0.13732" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0205225, -0.0599887, -0.276801", \
            "0.13905, 0.064497, -0.137561", \
            "0.470742, 0.370478, 0.254073" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0657472, 0.198509, 0.612654", \
            "-0.0449098, 0.0863685, 0.497543", \
            "-0.40303, -0.280482, 0.0888161" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00556912, 0.0841961, 0.303886", \
            "-0.0879452, -0.022932, 0.172398", \
            "-0.1701, -0.0685575, -0.030652" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00345173;
      rise_capacitance : 0.00345166;
      fall_capacitance : 0.00345173;
      max_transition : 2.5074;
      min_pulse_width_low : 0.181818;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0968043, -0.236165, -0.720994", \
            "0.0180128, -0.118697, -0.602054", \
            "0.49241, 0.358866, -0.114416" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.103706, 0.244234, 0.729119", \
            "-0.00994365, 0.129473, 0.602054", \
            "-0.481576, -0.347253, 0.116356" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.360632, 0.509182, 0.581546, 0.695855, 0.883512, 1.19463, 1.71252", \
            "0.39661, 0.545174, 0.617544, 0.731854, 0.919496, 1.23059, 1.74846", \
            "0.432787, 0.581344, 0.653743, 0.768135, 0.955919, 1.26727, 1.78511", \
            "0.502319, 0.650894, 0.723293, 0.837679, 1.02552, 1.33666, 1.85411", \
            "0.615061, 0.763669, 0.836078, 0.950493, 1.13844, 1.45035, 1.96967", \
            "0.77675, 0.925367, 0.997831, 1.11226, 1.30012, 1.61181, 2.1305", \
            "0.99642, 1.14463, 1.21708, 1.33162, 1.51953, 1.8312, 2.34977" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060136, 0.188744, 0.275765, 0.427848, 0.690402, 1.13291, 1.87349", \
            "0.0602438, 0.188764, 0.275835, 0.427911, 0.690449, 1.13294, 1.87348", \
            "0.0602538, 0.188781, 0.275816, 0.427865, 0.690432, 1.1327, 1.87334", \
            "0.0602609, 0.18878, 0.275817, 0.427951, 0.690507, 1.13292, 1.8737", \
            "0.0602397, 0.188756, 0.275823, 0.427874, 0.690529, 1.13307, 1.87327", \
            "0.0601128, 0.188833, 0.275935, 0.428072, 0.690494, 1.13305, 1.87373", \
            "0.0598763, 0.188638, 0.275959, 0.428225, 0.690856, 1.13322, 1.87372" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.264079, 0.398404, 0.462269, 0.561201, 0.72148, 0.985981, 1.426", \
            "0.300208, 0.434556, 0.498405, 0.59729, 0.757522, 1.022, 1.46202", \
            "0.336123, 0.470468, 0.534342, 0.633268, 0.793457, 1.05774, 1.49776", \
            "0.404736, 0.538955, 0.602852, 0.701839, 0.862209, 1.12676, 1.56673", \
            "0.518221, 0.652322, 0.716248, 0.815291, 0.975732, 1.24059, 1.68099", \
            "0.683687, 0.8192, 0.883366, 0.982588, 1.14307, 1.40791, 1.84835", \
            "0.909703, 1.05162, 1.11669, 1.21669, 1.37742, 1.64214, 2.08225" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0530705, 0.159945, 0.229322, 0.349686, 0.556694, 0.90761, 1.49711", \
            "0.0531761, 0.159981, 0.229402, 0.349798, 0.556753, 0.907662, 1.49714", \
            "0.0531535, 0.160018, 0.229418, 0.349808, 0.55686, 0.907684, 1.49695", \
            "0.0530665, 0.160005, 0.229413, 0.349778, 0.556857, 0.907782, 1.49735", \
            "0.0536418, 0.16008, 0.229429, 0.349814, 0.556797, 0.907806, 1.49741", \
            "0.0570609, 0.161092, 0.23016, 0.350311, 0.557093, 0.90772, 1.49743", \
            "0.0661644, 0.165295, 0.233457, 0.352729, 0.558289, 0.908077, 1.49732" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.25141, 0.389876, 0.452512, 0.549581, 0.708738, 0.972931, 1.4129", \
            "0.286508, 0.42498, 0.487588, 0.58454, 0.74357, 1.00775, 1.44772", \
            "0.321341, 0.459842, 0.522484, 0.619523, 0.778552, 1.04253, 1.48249", \
            "0.389825, 0.528558, 0.591254, 0.688393, 0.847599, 1.1119, 1.55188", \
            "0.513026, 0.653728, 0.716444, 0.813588, 0.972829, 1.23698, 1.67702", \
            "0.691798, 0.845251, 0.90868, 1.00617, 1.16552, 1.42985, 1.87004", \
            "0.928002, 1.10109, 1.16544, 1.26327, 1.42259, 1.68691, 2.12709" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0623862, 0.159403, 0.225445, 0.344005, 0.551625, 0.904122, 1.49449", \
            "0.0624638, 0.159471, 0.225575, 0.344122, 0.551686, 0.904174, 1.49451", \
            "0.0625312, 0.159574, 0.225613, 0.344153, 0.551782, 0.904284, 1.49461", \
            "0.0629632, 0.159996, 0.225771, 0.344213, 0.551769, 0.904378, 1.49476", \
            "0.0686596, 0.161079, 0.22634, 0.344429, 0.551855, 0.904379, 1.49482", \
            "0.0869756, 0.167927, 0.230256, 0.346417, 0.5527, 0.904606, 1.49464", \
            "0.118721, 0.178439, 0.236158, 0.34966, 0.554209, 0.905359, 1.4954" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0286469, 0.0287905, 0.0288177, 0.0288808, 0.0289391, 0.028997, 0.0288741", \
            "0.0284997, 0.0286254, 0.028674, 0.0288062, 0.0287819, 0.0281179, 0.0297086", \
            "0.0284115, 0.0285378, 0.0285882, 0.0287068, 0.0286545, 0.0285556, 0.0288038", \
            "0.0284515, 0.0285798, 0.0286387, 0.0286124, 0.0286247, 0.0293527, 0.0269183", \
            "0.0287845, 0.0289157, 0.0289656, 0.0289702, 0.0290001, 0.0305564, 0.0303058", \
            "0.0295473, 0.0296798, 0.0297293, 0.0297803, 0.0298454, 0.0298275, 0.0300671", \
            "0.0311434, 0.03127, 0.0313176, 0.031366, 0.0314105, 0.0315413, 0.0314416" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256943, 0.0259868, 0.026029, 0.0260751, 0.0261171, 0.0261605, 0.0260144", \
            "0.0255342, 0.0258151, 0.0258662, 0.025959, 0.0259548, 0.0253318, 0.026836", \
            "0.0253821, 0.0256621, 0.0257141, 0.0259046, 0.0258115, 0.0257097, 0.0258573", \
            "0.025231, 0.0255047, 0.0255773, 0.0256801, 0.025551, 0.0261889, 0.0227483", \
            "0.0252595, 0.025508, 0.0255801, 0.0258154, 0.0256539, 0.0259286, 0.027423", \
            "0.0257441, 0.0259467, 0.0260133, 0.0260766, 0.0260951, 0.0260996, 0.026543", \
            "0.0272323, 0.027353, 0.0274158, 0.0274787, 0.0275744, 0.0275671, 0.0273939" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266066, 0.0267784, 0.0268242, 0.0269008, 0.0269504, 0.0270138, 0.0268901", \
            "0.0264313, 0.026565, 0.0266645, 0.027008, 0.0267285, 0.0263671, 0.0272446", \
            "0.0263655, 0.0264797, 0.0265845, 0.0268339, 0.0264383, 0.0264986, 0.0266865", \
            "0.0263148, 0.0263963, 0.0264709, 0.0266263, 0.0266602, 0.0283802, 0.0274919", \
            "0.0265259, 0.0265049, 0.026573, 0.0267398, 0.0266446, 0.0279654, 0.0260969", \
            "0.0275232, 0.0273269, 0.0273497, 0.0274004, 0.0274465, 0.0274274, 0.0278579", \
            "0.0301173, 0.0296495, 0.0296142, 0.0296148, 0.02963, 0.0295931, 0.0295027" \
          );
        }
      }
    }
  }
}
