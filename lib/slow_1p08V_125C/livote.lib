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
      capacitance : 0.00641727;
      rise_capacitance : 0.00641727;
      fall_capacitance : 0.00635481;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00584169;
      rise_capacitance : 0.00584169;
      fall_capacitance : 0.00580027;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00521456;
      rise_capacitance : 0.00521456;
      fall_capacitance : 0.00512586;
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
            "0.170115, 0.284957, 0.353731, 0.466072, 0.653267, 0.964557, 1.4828", \
            "0.200084, 0.314854, 0.383619, 0.495958, 0.683126, 0.99437, 1.51254", \
            "0.230993, 0.345596, 0.414363, 0.526726, 0.713929, 1.02519, 1.54337", \
            "0.293951, 0.408648, 0.477397, 0.589793, 0.77705, 1.08837, 1.60659", \
            "0.393772, 0.515893, 0.585136, 0.697503, 0.884736, 1.19608, 1.71432", \
            "0.530076, 0.667919, 0.73774, 0.850682, 1.03885, 1.35032, 1.8685", \
            "0.709303, 0.87728, 0.94963, 1.06279, 1.25036, 1.5624, 2.08192" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0398288, 0.167901, 0.262117, 0.420374, 0.686857, 1.1315, 1.87269", \
            "0.0400575, 0.167893, 0.262079, 0.420293, 0.686747, 1.13136, 1.87251", \
            "0.040112, 0.167921, 0.262073, 0.420283, 0.686712, 1.13131, 1.87245", \
            "0.0416528, 0.16807, 0.262119, 0.420267, 0.686694, 1.13128, 1.8724", \
            "0.0523881, 0.172105, 0.264353, 0.421226, 0.686854, 1.13132, 1.87241", \
            "0.0706045, 0.18094, 0.269841, 0.425153, 0.689734, 1.1331, 1.87279", \
            "0.0970968, 0.202523, 0.282986, 0.431192, 0.692992, 1.13658, 1.87629" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.206363, 0.321213, 0.382345, 0.479191, 0.638874, 0.904175, 1.34521", \
            "0.232785, 0.347585, 0.40872, 0.506274, 0.666894, 0.9321, 1.37305", \
            "0.261306, 0.376003, 0.437149, 0.534014, 0.69369, 0.958544, 1.39933", \
            "0.321007, 0.435609, 0.496786, 0.593699, 0.753427, 1.01832, 1.45894", \
            "0.419822, 0.541942, 0.603967, 0.701128, 0.860891, 1.1258, 1.56643", \
            "0.550522, 0.687883, 0.751874, 0.85068, 1.01217, 1.27791, 1.71842", \
            "0.714651, 0.879533, 0.947614, 1.04822, 1.20951, 1.47573, 1.91848" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0445316, 0.148345, 0.220544, 0.343512, 0.554811, 0.906002, 1.49584", \
            "0.0446396, 0.148372, 0.220538, 0.348337, 0.554772, 0.905939, 1.49574", \
            "0.0446542, 0.14841, 0.220537, 0.343458, 0.553599, 0.907081, 1.49573", \
            "0.0451962, 0.148593, 0.220631, 0.343489, 0.553599, 0.907067, 1.49757", \
            "0.0551057, 0.153978, 0.224148, 0.345159, 0.554104, 0.907177, 1.4976", \
            "0.0727377, 0.165884, 0.233469, 0.352891, 0.559815, 0.910618, 1.49876", \
            "0.098475, 0.189972, 0.251114, 0.363121, 0.565578, 0.916022, 1.50458" \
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
            "0.157745, 0.276533, 0.345378, 0.457523, 0.644456, 0.955489, 1.47348", \
            "0.187513, 0.306112, 0.374959, 0.487101, 0.67401, 0.984988, 1.50291", \
            "0.218493, 0.336785, 0.405647, 0.517831, 0.704787, 1.01579, 1.53371", \
            "0.279442, 0.398869, 0.467727, 0.579942, 0.766951, 1.07801, 1.59597", \
            "0.370041, 0.499917, 0.570096, 0.682431, 0.869368, 1.18041, 1.69838", \
            "0.494448, 0.640826, 0.712289, 0.825899, 1.01455, 1.32609, 1.8439", \
            "0.656466, 0.832955, 0.90928, 1.02425, 1.21225, 1.52463, 2.04479" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0424146, 0.169195, 0.262453, 0.420002, 0.686194, 1.13081, 1.87202", \
            "0.0424076, 0.169184, 0.262397, 0.419906, 0.686061, 1.13065, 1.87182", \
            "0.0422677, 0.169205, 0.262377, 0.419885, 0.686021, 1.13059, 1.87175", \
            "0.0454287, 0.169607, 0.262531, 0.419879, 0.685991, 1.13055, 1.87169", \
            "0.0548903, 0.176644, 0.266804, 0.421861, 0.68625, 1.13052, 1.87166", \
            "0.0722359, 0.188691, 0.275203, 0.428214, 0.690998, 1.13338, 1.87223", \
            "0.0993273, 0.213727, 0.293523, 0.437761, 0.695801, 1.13827, 1.87725" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.184385, 0.308723, 0.373303, 0.472425, 0.633027, 0.898214, 1.33915", \
            "0.211687, 0.335277, 0.399746, 0.498714, 0.659117, 0.924084, 1.36478", \
            "0.241229, 0.364616, 0.429067, 0.528002, 0.688347, 0.953229, 1.39382", \
            "0.301064, 0.424215, 0.488773, 0.587758, 0.748093, 1.01292, 1.45343", \
            "0.390494, 0.523808, 0.590398, 0.690452, 0.851044, 1.11587, 1.55637", \
            "0.510527, 0.657984, 0.728433, 0.832487, 0.996802, 1.26375, 1.70413", \
            "0.661499, 0.834044, 0.91305, 1.0227, 1.18885, 1.4569, 1.90128" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0483657, 0.159322, 0.22912, 0.348409, 0.554925, 0.906173, 1.49606", \
            "0.0483138, 0.159336, 0.229068, 0.348311, 0.554776, 0.905973, 1.4958", \
            "0.0480671, 0.159374, 0.229075, 0.348298, 0.554753, 0.905938, 1.49574", \
            "0.0496502, 0.160276, 0.22959, 0.348535, 0.554828, 0.90594, 1.49572", \
            "0.0583499, 0.16329, 0.237942, 0.353216, 0.55649, 0.906297, 1.49574", \
            "0.0745371, 0.177746, 0.25478, 0.367869, 0.567772, 0.912772, 1.49788", \
            "0.100582, 0.202818, 0.282513, 0.388183, 0.580107, 0.922464, 1.50681" \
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
            "0.168453, 0.283218, 0.351965, 0.464287, 0.651462, 0.962726, 1.48093", \
            "0.200585, 0.315331, 0.384071, 0.496388, 0.683544, 0.994779, 1.51294", \
            "0.230671, 0.345311, 0.414059, 0.526397, 0.713577, 1.02483, 1.543", \
            "0.289526, 0.404329, 0.473086, 0.585461, 0.772691, 1.08399, 1.60219", \
            "0.385742, 0.506601, 0.575658, 0.688054, 0.8753, 1.18663, 1.70487", \
            "0.524013, 0.658298, 0.728194, 0.840928, 1.02847, 1.33984, 1.85803", \
            "0.711773, 0.872475, 0.945095, 1.0586, 1.2461, 1.55766, 2.07624" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0398126, 0.167874, 0.262074, 0.42031, 0.68677, 1.13139, 1.87257", \
            "0.0400863, 0.167882, 0.262066, 0.420273, 0.686708, 1.1313, 1.87243", \
            "0.0401108, 0.167907, 0.262067, 0.420272, 0.686698, 1.13129, 1.87242", \
            "0.0412724, 0.168048, 0.26212, 0.420278, 0.686696, 1.13128, 1.87241", \
            "0.0488162, 0.171144, 0.263715, 0.420911, 0.686849, 1.13133, 1.87243", \
            "0.0634115, 0.179204, 0.268682, 0.42371, 0.68841, 1.13221, 1.87272", \
            "0.0870403, 0.198003, 0.280909, 0.430128, 0.69164, 1.13448, 1.8745" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.203528, 0.320416, 0.383282, 0.481212, 0.641339, 0.906444, 1.34731", \
            "0.233019, 0.349866, 0.41278, 0.510762, 0.67094, 0.936099, 1.37701", \
            "0.259734, 0.376539, 0.439479, 0.537487, 0.697693, 0.96288, 1.40382", \
            "0.312182, 0.428697, 0.491709, 0.58978, 0.750032, 1.01526, 1.45622", \
            "0.398438, 0.52005, 0.584142, 0.682704, 0.843133, 1.10844, 1.54948", \
            "0.518932, 0.654162, 0.719499, 0.820173, 0.981757, 1.24758, 1.68863", \
            "0.676159, 0.835808, 0.905321, 1.01001, 1.17323, 1.43939, 1.88114" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0445294, 0.153967, 0.22461, 0.345543, 0.553912, 0.90643, 1.49674", \
            "0.0446615, 0.15402, 0.224639, 0.345537, 0.553879, 0.906372, 1.49665", \
            "0.0447421, 0.154091, 0.224662, 0.345542, 0.553874, 0.906365, 1.49664", \
            "0.0453362, 0.154465, 0.224882, 0.345648, 0.553916, 0.906375, 1.49663", \
            "0.0525195, 0.160138, 0.228695, 0.3477, 0.554707, 0.906616, 1.49671", \
            "0.0659694, 0.16422, 0.240064, 0.355778, 0.559568, 0.908956, 1.49762", \
            "0.0882507, 0.185962, 0.262227, 0.371319, 0.568629, 0.913961, 1.5008" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00544198, 0.00576046, 0.00581115, 0.00588239, 0.00593203, 0.00601965, 0.00599682", \
            "0.00520757, 0.00549774, 0.00557699, 0.00564646, 0.00570564, 0.00575812, 0.0058053", \
            "0.00507593, 0.00534123, 0.00542027, 0.00549395, 0.0055587, 0.00561313, 0.00566196", \
            "0.00498194, 0.00519745, 0.00527553, 0.0053549, 0.00542907, 0.00549175, 0.00554606", \
            "0.00510616, 0.00524499, 0.00531623, 0.00539556, 0.00547567, 0.00554887, 0.00561218", \
            "0.00572772, 0.00575637, 0.00581233, 0.00588339, 0.00596375, 0.00604286, 0.00611505", \
            "0.00737797, 0.00724385, 0.00727279, 0.007324, 0.0073923, 0.0074697, 0.00754724" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015041, 0.0153788, 0.015443, 0.0155301, 0.0142575, 0.0142517, 0.0144296", \
            "0.0148279, 0.0151359, 0.0152168, 0.0139133, 0.0139658, 0.0140034, 0.0140464", \
            "0.0147161, 0.0150081, 0.0150924, 0.0151741, 0.0152496, 0.0153219, 0.0139534", \
            "0.0146725, 0.0149132, 0.0150046, 0.0150939, 0.0151782, 0.0152521, 0.0153238", \
            "0.0148543, 0.0150099, 0.0150958, 0.0151882, 0.0152809, 0.0153659, 0.015443", \
            "0.0154995, 0.0155286, 0.0155989, 0.0156856, 0.0157812, 0.0158751, 0.0159607", \
            "0.0171022, 0.0169484, 0.0169894, 0.0170576, 0.0171454, 0.0172403, 0.0173327" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00503951, 0.00540031, 0.00537012, 0.00543254, 0.00544039, 0.00559186, 0.00536805", \
            "0.00478303, 0.00507393, 0.00514262, 0.00519778, 0.00523968, 0.00527433, 0.00530388", \
            "0.00463712, 0.00489572, 0.00496597, 0.0050274, 0.00507635, 0.0051148, 0.00514576", \
            "0.00454134, 0.00474575, 0.00481563, 0.00488365, 0.00494293, 0.00498926, 0.00502647", \
            "0.0046796, 0.0048051, 0.0048681, 0.00493614, 0.0050025, 0.0050588, 0.00510461", \
            "0.00532893, 0.00534114, 0.00538808, 0.00544721, 0.00551274, 0.00557481, 0.00562969", \
            "0.00702725, 0.00687129, 0.00688984, 0.00692792, 0.00698121, 0.00704028, 0.0070987" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133047, 0.0132161, 0.0132303, 0.0132902, 0.0133265, 0.0134337, 0.0133459", \
            "0.0130644, 0.0129, 0.012955, 0.0130016, 0.013044, 0.0130739, 0.0131082", \
            "0.0129632, 0.0127847, 0.0128451, 0.0128965, 0.0129369, 0.012971, 0.0129998", \
            "0.0129492, 0.0127488, 0.012815, 0.0128737, 0.012922, 0.0129573, 0.0129872", \
            "0.0131716, 0.0132976, 0.0129931, 0.0130536, 0.0131082, 0.0131523, 0.0131862", \
            "0.0138733, 0.0138702, 0.0136093, 0.0136598, 0.0137135, 0.0137623, 0.0138019", \
            "0.0155679, 0.0153755, 0.0151697, 0.015193, 0.015231, 0.015274, 0.0153147" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00501263, 0.00529924, 0.00538611, 0.00545122, 0.00551465, 0.00555394, 0.00563654", \
            "0.00485461, 0.00514051, 0.00521544, 0.00528133, 0.00533806, 0.00538886, 0.00543508", \
            "0.00478735, 0.00505756, 0.00513372, 0.00520325, 0.00526451, 0.00531674, 0.00536413", \
            "0.00472613, 0.00495927, 0.00503723, 0.00511314, 0.00518191, 0.00524134, 0.00529349", \
            "0.00476418, 0.00493404, 0.00500874, 0.0050885, 0.00516591, 0.00523634, 0.00529588", \
            "0.00512744, 0.00519983, 0.00526197, 0.0053373, 0.0054189, 0.00549794, 0.00556886", \
            "0.00636642, 0.00629137, 0.00632926, 0.0063875, 0.00646073, 0.00654105, 0.00662019" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0148605, 0.0147516, 0.0148894, 0.0149643, 0.0150697, 0.015076, 0.0153081", \
            "0.0147814, 0.0146842, 0.0147604, 0.0148359, 0.0149131, 0.0149768, 0.0150465", \
            "0.0147351, 0.0146274, 0.0147074, 0.0147851, 0.0148585, 0.0149307, 0.0149991", \
            "0.0147067, 0.0145648, 0.0146518, 0.0147347, 0.0148132, 0.014884, 0.0149551", \
            "0.0147711, 0.0145768, 0.0146594, 0.0147447, 0.0148273, 0.014904, 0.0149757", \
            "0.0151615, 0.0152463, 0.0149589, 0.0150359, 0.015117, 0.0151952, 0.0152667", \
            "0.0164398, 0.0163548, 0.0161192, 0.0161726, 0.0162398, 0.0163111, 0.0163799" \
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
      capacitance : 0.00637558;
      rise_capacitance : 0.00623719;
      fall_capacitance : 0.00637558;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00506744;
      rise_capacitance : 0.00506744;
      fall_capacitance : 0.00497421;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00558304;
      rise_capacitance : 0.00558304;
      fall_capacitance : 0.00553434;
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
            "0.138768, 0.244683, 0.312515, 0.424088, 0.61058, 0.9212, 1.43878", \
            "0.16802, 0.273907, 0.341782, 0.453386, 0.639901, 0.950535, 1.46812", \
            "0.19931, 0.305239, 0.373181, 0.484851, 0.67141, 0.982076, 1.49968", \
            "0.255937, 0.363546, 0.431538, 0.543257, 0.729866, 1.04057, 1.5582", \
            "0.337319, 0.450602, 0.519361, 0.631416, 0.81793, 1.12858, 1.64618", \
            "0.446964, 0.572796, 0.641662, 0.753831, 0.941227, 1.25238, 1.76976", \
            "0.591532, 0.743715, 0.814885, 0.927229, 1.11401, 1.42515, 1.94371" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0463165, 0.177122, 0.272189, 0.430929, 0.69758, 1.14225, 1.88342", \
            "0.0465968, 0.177145, 0.272209, 0.430935, 0.697587, 1.14225, 1.88342", \
            "0.0469098, 0.177193, 0.272209, 0.43094, 0.697585, 1.14225, 1.88342", \
            "0.051998, 0.177956, 0.272448, 0.430974, 0.69759, 1.14225, 1.88342", \
            "0.0638714, 0.182962, 0.275674, 0.432754, 0.69818, 1.14226, 1.88342", \
            "0.0848536, 0.191717, 0.280777, 0.436212, 0.701163, 1.14451, 1.88422", \
            "0.11612, 0.214987, 0.295146, 0.443026, 0.704432, 1.14782, 1.88741" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142935, 0.366262, 0.520211, 0.774618, 1.20041, 1.90984, 3.09197", \
            "0.176406, 0.40026, 0.554411, 0.808955, 1.23484, 1.94431, 3.12645", \
            "0.206872, 0.43092, 0.585202, 0.839864, 1.26583, 1.97537, 3.15756", \
            "0.25666, 0.481917, 0.636463, 0.891282, 1.31724, 2.02659, 3.20846", \
            "0.328616, 0.555005, 0.70934, 0.964102, 1.39011, 2.09956, 3.28151", \
            "0.420904, 0.6501, 0.80454, 1.05976, 1.48552, 2.19486, 3.3768", \
            "0.530749, 0.772537, 0.926026, 1.18031, 1.60633, 2.31602, 3.49763" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0729078, 0.362619, 0.564503, 0.898367, 1.45738, 2.38906, 3.94185", \
            "0.0730272, 0.362637, 0.564506, 0.898372, 1.45739, 2.38906, 3.94185", \
            "0.0731163, 0.362633, 0.564512, 0.89837, 1.45738, 2.38906, 3.94185", \
            "0.0780109, 0.36361, 0.565514, 0.899388, 1.4584, 2.39008, 3.94287", \
            "0.0858917, 0.365166, 0.56631, 0.899432, 1.4584, 2.39008, 3.94287", \
            "0.102346, 0.367813, 0.568465, 0.901297, 1.45937, 2.39009, 3.94287", \
            "0.130775, 0.376054, 0.571855, 0.903546, 1.46165, 2.39204, 3.94365" \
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
            "0.149735, 0.254289, 0.322184, 0.433856, 0.620456, 0.931174, 1.44883", \
            "0.18161, 0.286209, 0.35412, 0.465805, 0.65241, 0.963133, 1.4808", \
            "0.211458, 0.316133, 0.384085, 0.495801, 0.682429, 0.993168, 1.51084", \
            "0.266393, 0.371926, 0.439928, 0.551679, 0.73834, 1.0491, 1.56678", \
            "0.350147, 0.460008, 0.528397, 0.640209, 0.826795, 1.13751, 1.65517", \
            "0.467156, 0.586434, 0.655355, 0.767409, 0.954296, 1.26504, 1.7825", \
            "0.626162, 0.766136, 0.837456, 0.950218, 1.13707, 1.44787, 1.96564" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501011, 0.182122, 0.277375, 0.43629, 0.703125, 1.148, 1.88938", \
            "0.0503364, 0.18215, 0.27739, 0.4363, 0.70313, 1.148, 1.88938", \
            "0.0504441, 0.182155, 0.277394, 0.436299, 0.703131, 1.148, 1.88938", \
            "0.0531456, 0.182549, 0.277514, 0.436313, 0.703134, 1.148, 1.88938", \
            "0.0612402, 0.18609, 0.279481, 0.437179, 0.703356, 1.148, 1.88938", \
            "0.0774395, 0.193858, 0.284192, 0.439856, 0.704964, 1.14897, 1.88968", \
            "0.104405, 0.213456, 0.297033, 0.446622, 0.708281, 1.15126, 1.89135" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.157573, 0.382551, 0.536742, 0.791289, 1.21713, 1.92653, 3.10858", \
            "0.192168, 0.417161, 0.571466, 0.826099, 1.25199, 1.96143, 3.14349", \
            "0.225988, 0.451047, 0.605466, 0.860209, 1.28619, 1.99568, 3.17778", \
            "0.282272, 0.507563, 0.662098, 0.916978, 1.34309, 2.05268, 3.23485", \
            "0.361116, 0.587833, 0.742413, 0.997381, 1.42361, 2.13332, 3.31559", \
            "0.464173, 0.69406, 0.848836, 1.10409, 1.53035, 2.24014, 3.42251", \
            "0.58997, 0.829443, 0.984136, 1.23928, 1.66584, 2.37591, 3.5583" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0739955, 0.362854, 0.564712, 0.898571, 1.45758, 2.38927, 3.94206", \
            "0.0740852, 0.362857, 0.564715, 0.898563, 1.45757, 2.38924, 3.94204", \
            "0.0742073, 0.362864, 0.564713, 0.898561, 1.45757, 2.38924, 3.94203", \
            "0.0756038, 0.362906, 0.564728, 0.898569, 1.45757, 2.38924, 3.94203", \
            "0.079916, 0.363609, 0.565054, 0.89863, 1.45759, 2.38925, 3.94203", \
            "0.0898148, 0.365181, 0.56614, 0.899454, 1.45804, 2.38932, 3.94206", \
            "0.109299, 0.369721, 0.568067, 0.900647, 1.45916, 2.39023, 3.94246" \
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
            "0.141976, 0.246535, 0.314437, 0.426116, 0.612721, 0.923443, 1.4411", \
            "0.172131, 0.276748, 0.344683, 0.456387, 0.643008, 0.953742, 1.47141", \
            "0.203699, 0.308406, 0.376392, 0.48814, 0.674797, 0.985554, 1.50324", \
            "0.260955, 0.366798, 0.434813, 0.546583, 0.733264, 1.04404, 1.56174", \
            "0.344114, 0.454336, 0.52289, 0.63482, 0.821375, 1.13208, 1.64973", \
            "0.45693, 0.577394, 0.646053, 0.758057, 0.945176, 1.25614, 1.77355", \
            "0.606097, 0.749525, 0.820276, 0.932485, 1.11911, 1.43, 1.94817" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501288, 0.182126, 0.277377, 0.43629, 0.703125, 1.148, 1.88938", \
            "0.0503668, 0.182151, 0.277394, 0.436299, 0.703131, 1.148, 1.88938", \
            "0.0506031, 0.182185, 0.277397, 0.436299, 0.70313, 1.148, 1.88938", \
            "0.0546086, 0.182828, 0.277602, 0.436329, 0.703135, 1.148, 1.88938", \
            "0.0650095, 0.187127, 0.280263, 0.43773, 0.703587, 1.14801, 1.88938", \
            "0.0844513, 0.195312, 0.284986, 0.440706, 0.705925, 1.14971, 1.88999", \
            "0.114213, 0.217216, 0.298638, 0.447238, 0.708997, 1.15248, 1.89247" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.150722, 0.375684, 0.529807, 0.784282, 1.21005, 1.91939, 3.10137", \
            "0.184878, 0.409954, 0.564225, 0.818811, 1.24465, 1.95403, 3.13603", \
            "0.217717, 0.442896, 0.597295, 0.851999, 1.27793, 1.98737, 3.16941", \
            "0.270121, 0.495636, 0.650155, 0.904999, 1.33106, 2.0406, 3.22271", \
            "0.342435, 0.56944, 0.724003, 0.978932, 1.40511, 2.11477, 3.29698", \
            "0.435836, 0.666222, 0.820999, 1.07631, 1.50252, 2.21226, 3.39456", \
            "0.548531, 0.789958, 0.944649, 1.19975, 1.62628, 2.33635, 3.51868" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0741955, 0.363623, 0.565514, 0.899389, 1.45841, 2.3901, 3.94289", \
            "0.0743102, 0.363637, 0.565516, 0.89939, 1.45841, 2.39009, 3.94288", \
            "0.0743671, 0.363634, 0.565518, 0.89939, 1.45841, 2.39009, 3.94288", \
            "0.0761986, 0.363648, 0.565521, 0.899389, 1.45841, 2.39009, 3.94288", \
            "0.0807132, 0.364406, 0.565891, 0.899404, 1.45841, 2.39009, 3.94288", \
            "0.0915379, 0.36591, 0.5669, 0.900248, 1.45886, 2.39009, 3.94288", \
            "0.112959, 0.371017, 0.56888, 0.9013, 1.45985, 2.39098, 3.94324" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00467163, 0.0049968, 0.0050602, 0.00509334, 0.00513179, 0.00513396, 0.00521552", \
            "0.00438855, 0.00472427, 0.00477551, 0.00481664, 0.0048511, 0.0048808, 0.00490838", \
            "0.00429136, 0.00462789, 0.00469084, 0.00474194, 0.00478429, 0.00481856, 0.00484956", \
            "0.00429427, 0.00461131, 0.00468742, 0.00475222, 0.00480506, 0.0048485, 0.00488419", \
            "0.00454034, 0.00480663, 0.00489211, 0.00497049, 0.00503772, 0.00509193, 0.00513487", \
            "0.00529492, 0.0054771, 0.00556227, 0.0056499, 0.00572988, 0.00579805, 0.00585223", \
            "0.00713033, 0.0071907, 0.00726382, 0.0073505, 0.00743951, 0.00752033, 0.0075872" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013763, 0.0138588, 0.0138873, 0.0138994, 0.0139286, 0.0139223, 0.0139871", \
            "0.0134928, 0.0136314, 0.0136497, 0.013672, 0.0137005, 0.0137148, 0.0137358", \
            "0.0134329, 0.0135856, 0.0136137, 0.013642, 0.0136677, 0.0136949, 0.0137175", \
            "0.0122136, 0.0124377, 0.0124946, 0.0125396, 0.0125721, 0.0125904, 0.0126035", \
            "0.0124487, 0.0126285, 0.0126882, 0.0127407, 0.0127841, 0.0128145, 0.0128335", \
            "0.0131913, 0.0132932, 0.0133476, 0.0134023, 0.0134528, 0.0134934, 0.0135207", \
            "0.0150212, 0.0150101, 0.0150451, 0.015091, 0.0151412, 0.0151868, 0.0152225" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00551409, 0.0057394, 0.00572525, 0.00575202, 0.0057571, 0.00582459, 0.00573065", \
            "0.00538116, 0.00559065, 0.00562125, 0.00564598, 0.00566768, 0.00568662, 0.00570362", \
            "0.00530969, 0.00552899, 0.00556584, 0.00559554, 0.00562057, 0.00564183, 0.00566111", \
            "0.00525021, 0.00547383, 0.00552003, 0.00555812, 0.00558903, 0.00561491, 0.00563767", \
            "0.00530369, 0.00550783, 0.00556328, 0.00561196, 0.00565255, 0.00568544, 0.00571292", \
            "0.00573811, 0.00588426, 0.0059424, 0.00599928, 0.00605025, 0.00609149, 0.00612608", \
            "0.00718029, 0.00722918, 0.00727561, 0.00733015, 0.00738598, 0.00743578, 0.00747667" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0132697, 0.0134867, 0.0135029, 0.0135442, 0.013583, 0.0136504, 0.0136397", \
            "0.0131107, 0.0133144, 0.013353, 0.0133939, 0.0134383, 0.0134738, 0.013515", \
            "0.0130559, 0.0132632, 0.0133107, 0.0133578, 0.0134024, 0.0134476, 0.0134896", \
            "0.0130761, 0.0132785, 0.0133368, 0.0133918, 0.0134432, 0.0134891, 0.0135351", \
            "0.0132873, 0.0134792, 0.0135417, 0.0136029, 0.013662, 0.0137162, 0.0137652", \
            "0.0139441, 0.0141149, 0.0141785, 0.0142443, 0.0143109, 0.0143729, 0.0144281", \
            "0.0155764, 0.0157097, 0.0157699, 0.0158374, 0.0159089, 0.0159775, 0.0160403" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00502904, 0.00522956, 0.00526027, 0.00528357, 0.00530494, 0.00531987, 0.00534653", \
            "0.00483461, 0.00504584, 0.00507986, 0.0051077, 0.00513099, 0.00515207, 0.00517121", \
            "0.00477188, 0.00499193, 0.00503437, 0.00506923, 0.00509791, 0.00512239, 0.00514382", \
            "0.00480309, 0.00501664, 0.00506823, 0.00511246, 0.00514951, 0.0051797, 0.00520461", \
            "0.00506976, 0.00525032, 0.00530782, 0.00536102, 0.00540636, 0.00544355, 0.00547425", \
            "0.00584413, 0.00595982, 0.00601505, 0.00607225, 0.00612592, 0.00617038, 0.00620711", \
            "0.00770842, 0.00771994, 0.00776044, 0.0078114, 0.0078656, 0.00791646, 0.00795949" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125779, 0.0127501, 0.0127896, 0.0128089, 0.0128424, 0.01284, 0.0129091", \
            "0.012356, 0.0125414, 0.0125658, 0.0125904, 0.0126166, 0.0126288, 0.0126462", \
            "0.0122835, 0.012475, 0.0125093, 0.0125403, 0.0125653, 0.0125892, 0.0126074", \
            "0.0123088, 0.0124899, 0.012536, 0.0125746, 0.0126062, 0.0126297, 0.0126523", \
            "0.0125438, 0.0127108, 0.01276, 0.0128036, 0.0128422, 0.0128734, 0.0128982", \
            "0.0132529, 0.0133921, 0.0134401, 0.0134877, 0.0135317, 0.0135694, 0.013599", \
            "0.0150041, 0.0150972, 0.0151387, 0.0151839, 0.0152304, 0.0152725, 0.0153077" \
          );
        }
      }
    }
  }
  cell (livote_dfr_x1) {
    area : 67.1328;
    cell_leakage_power : 6666.3;
    leakage_power () {
      value : 1807.12;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 9704.46;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 12150;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 6478.87;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 4836.95;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 4465.01;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 6812.8;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 5935.24;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 8195.18;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 5512.3;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 7381.46;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 6716.22;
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
      capacitance : 0.00240328;
      rise_capacitance : 0.00240328;
      fall_capacitance : 0.00240328;
      max_transition : 2.5074;
      min_pulse_width_high : 0.25;
      min_pulse_width_low : 0.25;
      internal_power () {
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0122887, 0.0121355, 0.012024, 0.011945, 0.0120335, 0.0124959, 0.013765" \
          );
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0166766, 0.0165215, 0.0164386, 0.0163666, 0.016456, 0.0169066, 0.0181386" \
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
            "-0.0245703, -0.15625, -0.575273", \
            "0.12, -0.0202021, -0.455516", \
            "0.696094, 0.566266, 0.172984" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0242422, -0.05875, -0.263008", \
            "0.144375, 0.0673281, -0.114922", \
            "0.473047, 0.371641, 0.288508" \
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
            "0.0672813, 0.205, 0.619883", \
            "-0.03875, 0.0950469, 0.504172", \
            "-0.383828, -0.274328, 0.0941636" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0067002, 0.09125, 0.307617", \
            "-0.0875, -0.0197573, 0.187906", \
            "-0.160781, -0.058416, -0.0285801" \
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
      min_pulse_width_low : 0.183594;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0977891, -0.2375, -0.709102", \
            "0.0108203, -0.125492, -0.601484", \
            "0.495352, 0.371641, -0.113417" \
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
            "0.103891, 0.245625, 0.731406", \
            "-0.0108203, 0.135641, 0.625813", \
            "-0.473047, -0.347312, 0.135078" \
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
            "0.360677, 0.509222, 0.581587, 0.695899, 0.883556, 1.19467, 1.71256", \
            "0.39661, 0.545174, 0.617536, 0.731845, 0.919498, 1.23062, 1.7485", \
            "0.432787, 0.581344, 0.653708, 0.768013, 0.955665, 1.26678, 1.78467", \
            "0.502319, 0.650894, 0.723258, 0.837558, 1.0252, 1.33632, 1.8542", \
            "0.615061, 0.763669, 0.836031, 0.950326, 1.13796, 1.44907, 1.96695", \
            "0.77675, 0.925367, 0.997788, 1.11213, 1.29977, 1.61088, 2.12876", \
            "0.99642, 1.14463, 1.21704, 1.3315, 1.51921, 1.83038, 2.34834" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0600867, 0.188723, 0.275749, 0.427847, 0.690403, 1.13291, 1.87349", \
            "0.0602438, 0.188764, 0.275778, 0.42786, 0.690405, 1.13292, 1.87349", \
            "0.0602538, 0.188781, 0.275773, 0.427858, 0.690409, 1.13291, 1.87349", \
            "0.0602609, 0.18878, 0.275773, 0.427859, 0.69041, 1.13291, 1.87349", \
            "0.0602397, 0.188756, 0.275777, 0.427864, 0.690407, 1.13292, 1.87349", \
            "0.0601128, 0.188833, 0.275902, 0.427989, 0.690481, 1.13293, 1.87349", \
            "0.0598763, 0.188638, 0.275903, 0.428178, 0.690733, 1.13312, 1.87362" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.264138, 0.398401, 0.462229, 0.561108, 0.721308, 0.985705, 1.4256", \
            "0.300206, 0.434498, 0.498328, 0.597206, 0.757406, 1.0218, 1.4617", \
            "0.336121, 0.470414, 0.534251, 0.633134, 0.79334, 1.05774, 1.49764", \
            "0.404734, 0.538913, 0.602762, 0.701667, 0.861896, 1.12632, 1.56624", \
            "0.51822, 0.652299, 0.716187, 0.815148, 0.975435, 1.23991, 1.67988", \
            "0.683687, 0.819203, 0.88335, 0.982522, 1.14289, 1.40745, 1.84749", \
            "0.909704, 1.05165, 1.11672, 1.2167, 1.37742, 1.64199, 2.08198" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0530234, 0.159914, 0.229306, 0.349676, 0.556688, 0.907609, 1.49711", \
            "0.0531755, 0.159973, 0.229346, 0.349689, 0.556696, 0.90761, 1.49711", \
            "0.0531529, 0.160012, 0.229341, 0.349691, 0.556692, 0.907613, 1.49712", \
            "0.053066, 0.159999, 0.22934, 0.349682, 0.556695, 0.907611, 1.49712", \
            "0.0536414, 0.160078, 0.229395, 0.349708, 0.556707, 0.907617, 1.49712", \
            "0.0570608, 0.16109, 0.230119, 0.350218, 0.55693, 0.907663, 1.49713", \
            "0.0661644, 0.165294, 0.233417, 0.352664, 0.558194, 0.907893, 1.49701" \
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
            "0.251478, 0.389936, 0.452572, 0.549641, 0.708798, 0.972991, 1.41296", \
            "0.286519, 0.424991, 0.487632, 0.584704, 0.743861, 1.00805, 1.44803", \
            "0.32136, 0.45986, 0.522511, 0.619595, 0.778765, 1.04297, 1.48295", \
            "0.389856, 0.528588, 0.59127, 0.688381, 0.847578, 1.11181, 1.55181", \
            "0.513089, 0.653787, 0.716482, 0.813598, 0.972812, 1.23708, 1.67711", \
            "0.69193, 0.845391, 0.908789, 1.00622, 1.1655, 1.42972, 1.86976", \
            "0.928268, 1.10141, 1.16572, 1.2635, 1.42276, 1.68701, 2.12721" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0623418, 0.159383, 0.225438, 0.344, 0.551624, 0.90412, 1.49449", \
            "0.0624651, 0.159473, 0.225475, 0.344015, 0.551633, 0.904121, 1.49449", \
            "0.062533, 0.159578, 0.225534, 0.344034, 0.551637, 0.904123, 1.49449", \
            "0.062967, 0.160003, 0.225747, 0.344115, 0.551659, 0.904126, 1.49449", \
            "0.0686641, 0.16109, 0.226265, 0.344316, 0.551715, 0.904135, 1.49449", \
            "0.0869839, 0.167954, 0.230173, 0.346338, 0.552518, 0.904342, 1.4945", \
            "0.118758, 0.178499, 0.23608, 0.349499, 0.554108, 0.90526, 1.49506" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0286534, 0.028756, 0.0288458, 0.028892, 0.0289559, 0.0289482, 0.0290914", \
            "0.0284997, 0.0286254, 0.028673, 0.0287236, 0.0287725, 0.0288142, 0.0288485", \
            "0.0284115, 0.0285378, 0.0285857, 0.0286361, 0.0286845, 0.0287262, 0.0287606", \
            "0.0284515, 0.0285798, 0.0286279, 0.0286777, 0.0287254, 0.0287673, 0.0288008", \
            "0.0287845, 0.0289157, 0.0289637, 0.0290127, 0.0290591, 0.0291002, 0.0291339", \
            "0.0295473, 0.0296798, 0.0297276, 0.0297757, 0.0298207, 0.0298612, 0.0298942", \
            "0.0311434, 0.03127, 0.0313169, 0.0313642, 0.0314084, 0.0314484, 0.031482" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0256949, 0.0259464, 0.0260378, 0.026069, 0.0261115, 0.0260696, 0.0261929", \
            "0.0255366, 0.0258082, 0.0258596, 0.0258959, 0.0259227, 0.0259338, 0.0259442", \
            "0.0253802, 0.0256553, 0.0257072, 0.0257442, 0.0257684, 0.0257827, 0.0257901", \
            "0.0252317, 0.0254979, 0.025551, 0.0255906, 0.0256177, 0.0256323, 0.0256403", \
            "0.0252592, 0.0255011, 0.0255599, 0.0256062, 0.0256385, 0.0256588, 0.0256695", \
            "0.0257435, 0.02594, 0.0260018, 0.0260554, 0.0260958, 0.0261226, 0.0261386", \
            "0.0272318, 0.0273463, 0.0274048, 0.0274617, 0.0275093, 0.0275435, 0.0275654" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0266261, 0.0267744, 0.0268205, 0.026884, 0.026928, 0.0269983, 0.0269758", \
            "0.0264376, 0.0265617, 0.0266276, 0.0266892, 0.0267435, 0.0267935, 0.0268287", \
            "0.0263684, 0.0264838, 0.0265494, 0.0266126, 0.0266667, 0.0267145, 0.0267555", \
            "0.0263208, 0.0263994, 0.0264625, 0.0265283, 0.0265886, 0.0266426, 0.0266878", \
            "0.0265319, 0.0265098, 0.0265601, 0.0266228, 0.0266872, 0.0267458, 0.0267965", \
            "0.0275293, 0.027333, 0.0273527, 0.0273945, 0.0274504, 0.0275082, 0.0275622", \
            "0.0301209, 0.0296549, 0.0296186, 0.0296157, 0.0296407, 0.0296824, 0.0297303" \
          );
        }
      }
    }
  }
}
