library (livote_fast_1p32V_m40C) {
  comment : "Written by livote 0.1.0";
  /* livote corner fast_1p32V_m40C, process ff */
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (livote_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : livote_fast_1p32V_m40C;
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
    cell_leakage_power : 612.335;
    leakage_power () {
      value : 513.017;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 522.033;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 400.397;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 734.498;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 643.669;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 603.923;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 669.211;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 811.931;
      when : "A&B&C";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00689598;
      rise_capacitance : 0.00689598;
      fall_capacitance : 0.00685158;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00634539;
      rise_capacitance : 0.00634539;
      fall_capacitance : 0.00632608;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00568553;
      rise_capacitance : 0.00568553;
      fall_capacitance : 0.0055976;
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
            "0.0703303, 0.118428, 0.146419, 0.191926, 0.267677, 0.393644, 0.603379", \
            "0.0985108, 0.146412, 0.174387, 0.219904, 0.295672, 0.421641, 0.631364", \
            "0.122981, 0.172363, 0.200373, 0.245885, 0.321661, 0.447647, 0.657389", \
            "0.157544, 0.21041, 0.238758, 0.284679, 0.360521, 0.486504, 0.696249", \
            "0.205219, 0.264466, 0.293127, 0.338883, 0.414956, 0.541513, 0.751312", \
            "0.271298, 0.341374, 0.371559, 0.417831, 0.493909, 0.620214, 0.830444", \
            "0.364218, 0.450591, 0.48513, 0.53396, 0.611616, 0.739409, 0.950494" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166425, 0.0697999, 0.108533, 0.17386, 0.284197, 0.468523, 0.775857", \
            "0.0173096, 0.0699462, 0.108576, 0.173854, 0.284159, 0.468471, 0.775779", \
            "0.0195157, 0.0707255, 0.108897, 0.173961, 0.284188, 0.46847, 0.775784", \
            "0.0240508, 0.0731722, 0.110802, 0.175195, 0.284881, 0.468622, 0.775819", \
            "0.0304721, 0.0776157, 0.113273, 0.176575, 0.286159, 0.469914, 0.776678", \
            "0.0400501, 0.0876777, 0.120192, 0.180437, 0.287848, 0.471158, 0.778061", \
            "0.0541389, 0.107377, 0.136825, 0.192428, 0.295961, 0.476839, 0.781865" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.082188, 0.128893, 0.153484, 0.192219, 0.255896, 0.361462, 0.537096", \
            "0.107451, 0.154051, 0.178648, 0.2174, 0.281096, 0.38667, 0.562306", \
            "0.131217, 0.179131, 0.203815, 0.242601, 0.306316, 0.411903, 0.58755", \
            "0.164105, 0.215634, 0.241045, 0.280582, 0.344582, 0.450175, 0.625813", \
            "0.208032, 0.265484, 0.291617, 0.331334, 0.395705, 0.502151, 0.678241", \
            "0.266531, 0.333643, 0.361743, 0.402636, 0.467377, 0.573593, 0.749981", \
            "0.344553, 0.425986, 0.458447, 0.502804, 0.569968, 0.678062, 0.855698" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176011, 0.0609599, 0.0907357, 0.141374, 0.227991, 0.373886, 0.617804", \
            "0.0180396, 0.0611588, 0.0908185, 0.14141, 0.227992, 0.373874, 0.617781", \
            "0.0203353, 0.0619499, 0.0912484, 0.141615, 0.22805, 0.373893, 0.617784", \
            "0.0245444, 0.0653181, 0.0943027, 0.143832, 0.22937, 0.374289, 0.617855", \
            "0.0308631, 0.0705007, 0.0977856, 0.146212, 0.231575, 0.376475, 0.619445", \
            "0.0399923, 0.0806812, 0.105927, 0.151628, 0.234287, 0.378072, 0.621515", \
            "0.0537473, 0.099225, 0.122919, 0.165507, 0.244725, 0.385503, 0.626098" \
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
            "0.0655045, 0.115283, 0.143403, 0.188898, 0.264591, 0.390495, 0.600173", \
            "0.0934485, 0.143008, 0.171137, 0.216646, 0.292353, 0.418258, 0.62792", \
            "0.11527, 0.167513, 0.195752, 0.241273, 0.316986, 0.442906, 0.652581", \
            "0.146331, 0.202081, 0.231021, 0.277322, 0.353261, 0.479162, 0.688829", \
            "0.188975, 0.250926, 0.280563, 0.326792, 0.40311, 0.530018, 0.739832", \
            "0.245429, 0.318425, 0.350633, 0.398198, 0.474823, 0.601368, 0.811859", \
            "0.318142, 0.40818, 0.445574, 0.498028, 0.578471, 0.707599, 0.91956" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01744, 0.0705109, 0.10889, 0.1739, 0.284066, 0.468364, 0.775708", \
            "0.0179996, 0.0706631, 0.108907, 0.173882, 0.284016, 0.468283, 0.775614", \
            "0.0206688, 0.072202, 0.109637, 0.174096, 0.284045, 0.46828, 0.77561", \
            "0.0241125, 0.0755142, 0.112629, 0.176181, 0.285233, 0.468519, 0.77561", \
            "0.0307628, 0.0809076, 0.115994, 0.178282, 0.287215, 0.470505, 0.776943", \
            "0.0409306, 0.0924427, 0.12534, 0.184372, 0.289932, 0.472221, 0.778857", \
            "0.0562721, 0.11418, 0.145587, 0.206819, 0.305968, 0.482066, 0.784586" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0744634, 0.124051, 0.149734, 0.189389, 0.253454, 0.359105, 0.534782", \
            "0.100527, 0.14981, 0.175515, 0.215161, 0.279189, 0.384783, 0.560391", \
            "0.121859, 0.173794, 0.199326, 0.239139, 0.303222, 0.408826, 0.584432", \
            "0.151381, 0.206583, 0.233236, 0.274566, 0.33951, 0.4452, 0.620804", \
            "0.191102, 0.251355, 0.27944, 0.321603, 0.387393, 0.494636, 0.671191", \
            "0.242251, 0.311826, 0.343105, 0.388024, 0.455246, 0.562426, 0.739377", \
            "0.305058, 0.389843, 0.426588, 0.477514, 0.550015, 0.660895, 0.839894" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187533, 0.0628227, 0.0941194, 0.143554, 0.228838, 0.373816, 0.61742", \
            "0.0191911, 0.0629926, 0.0943052, 0.143607, 0.228856, 0.373793, 0.617375", \
            "0.0214225, 0.0648134, 0.0956537, 0.14428, 0.229113, 0.373858, 0.617379", \
            "0.024563, 0.0692352, 0.100899, 0.148592, 0.231787, 0.374807, 0.617487", \
            "0.0308722, 0.0746175, 0.106493, 0.152974, 0.235813, 0.378554, 0.620133", \
            "0.0407324, 0.0853752, 0.118142, 0.162443, 0.241329, 0.381429, 0.623248", \
            "0.0559789, 0.105105, 0.140392, 0.183358, 0.259311, 0.394275, 0.630143" \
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
            "0.0692601, 0.117323, 0.145302, 0.190799, 0.266542, 0.392497, 0.602216", \
            "0.0940039, 0.142002, 0.169981, 0.215487, 0.291243, 0.417208, 0.626931", \
            "0.11436, 0.163714, 0.191738, 0.23726, 0.313038, 0.439022, 0.648757", \
            "0.144659, 0.197064, 0.22538, 0.271091, 0.346941, 0.472935, 0.682678", \
            "0.187475, 0.245705, 0.274559, 0.320379, 0.396299, 0.522492, 0.732285", \
            "0.246786, 0.315127, 0.345674, 0.39241, 0.468741, 0.595028, 0.804978", \
            "0.328035, 0.411477, 0.446066, 0.495656, 0.574523, 0.702951, 0.914306" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166404, 0.0697893, 0.108516, 0.173832, 0.284157, 0.468473, 0.775797", \
            "0.0172793, 0.0699509, 0.108569, 0.173859, 0.284163, 0.46847, 0.77578", \
            "0.0191688, 0.070592, 0.108918, 0.173966, 0.284195, 0.468476, 0.775788", \
            "0.0224419, 0.0727267, 0.110326, 0.1748, 0.284627, 0.468631, 0.775829", \
            "0.0281502, 0.0770273, 0.113038, 0.176274, 0.285506, 0.469293, 0.776289", \
            "0.0367074, 0.086361, 0.119983, 0.180736, 0.287956, 0.47072, 0.777265", \
            "0.0493305, 0.103953, 0.135296, 0.192686, 0.299088, 0.47829, 0.782135" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0808749, 0.127671, 0.152922, 0.192097, 0.255962, 0.361602, 0.537301", \
            "0.102389, 0.149085, 0.174316, 0.213513, 0.277398, 0.383053, 0.558769", \
            "0.12046, 0.16854, 0.193586, 0.232878, 0.2968, 0.402467, 0.578189", \
            "0.146954, 0.198218, 0.223607, 0.263508, 0.327765, 0.433483, 0.609203", \
            "0.183834, 0.240468, 0.266817, 0.307492, 0.372177, 0.478265, 0.654257", \
            "0.232232, 0.297828, 0.326312, 0.369077, 0.435122, 0.541701, 0.71786", \
            "0.291902, 0.370806, 0.40343, 0.450719, 0.520659, 0.630466, 0.808992" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176021, 0.0630172, 0.0923615, 0.142327, 0.228282, 0.373769, 0.617568", \
            "0.0180952, 0.061162, 0.0924775, 0.142393, 0.228302, 0.37378, 0.617569", \
            "0.0199435, 0.0620395, 0.0931691, 0.142755, 0.228451, 0.373827, 0.617582", \
            "0.0228537, 0.0649087, 0.0960418, 0.144819, 0.229636, 0.374303, 0.61769", \
            "0.0280459, 0.0698269, 0.097555, 0.148259, 0.231862, 0.375726, 0.618596", \
            "0.0361429, 0.0791659, 0.105705, 0.155889, 0.236877, 0.378475, 0.620259", \
            "0.048151, 0.0956951, 0.121522, 0.17216, 0.250575, 0.389234, 0.62747" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00705706, 0.00734118, 0.00756441, 0.00763868, 0.00775, 0.00765831, 0.00802808", \
            "0.00658219, 0.00681843, 0.00692294, 0.00702158, 0.00710356, 0.00716688, 0.00721623", \
            "0.00683773, 0.00688789, 0.00697713, 0.00707468, 0.00716543, 0.00724187, 0.00730038", \
            "0.00786823, 0.00769725, 0.00774886, 0.00782708, 0.0079152, 0.00799914, 0.00806791", \
            "0.0106663, 0.0101439, 0.0101354, 0.0101677, 0.0102296, 0.0103052, 0.0103787", \
            "0.0170832, 0.0160453, 0.0159345, 0.0158795, 0.0158772, 0.0159133, 0.0159708", \
            "0.0307401, 0.0289221, 0.0286457, 0.0284372, 0.0283042, 0.0282439, 0.0282399" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229136, 0.0232716, 0.0233719, 0.0234725, 0.0235697, 0.0236396, 0.0237336", \
            "0.0226297, 0.0228852, 0.0229891, 0.0230934, 0.0231914, 0.0232589, 0.0233243", \
            "0.0230452, 0.0231309, 0.0232289, 0.0233363, 0.0234358, 0.023526, 0.0235988", \
            "0.0242982, 0.024127, 0.0242028, 0.0242982, 0.0243992, 0.0244904, 0.024574", \
            "0.0273062, 0.0267733, 0.0267945, 0.0268532, 0.0269377, 0.0270303, 0.0271172", \
            "0.0339137, 0.0328294, 0.0327597, 0.0327481, 0.0327855, 0.0328536, 0.0329326", \
            "0.0476901, 0.045769, 0.0455459, 0.0454036, 0.0453387, 0.0453367, 0.045376" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00668175, 0.0069969, 0.00721852, 0.00727742, 0.00737613, 0.00725883, 0.00763458", \
            "0.00615849, 0.00640032, 0.00650085, 0.0065911, 0.00666189, 0.00671134, 0.00674677", \
            "0.00640917, 0.00647086, 0.00655826, 0.00664972, 0.00673106, 0.00679363, 0.00683951", \
            "0.00742765, 0.00726702, 0.00731951, 0.00739408, 0.00747488, 0.00754734, 0.00760463", \
            "0.0101884, 0.00967904, 0.00967247, 0.00970333, 0.00976037, 0.0098266, 0.00988954", \
            "0.0166041, 0.0155592, 0.0154511, 0.0153968, 0.0153911, 0.0154222, 0.0154697", \
            "0.0304354, 0.0285511, 0.0282738, 0.0277678, 0.0275614, 0.0274378, 0.0273795" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0202508, 0.0206172, 0.0201358, 0.0202043, 0.0202724, 0.0202982, 0.0203888", \
            "0.0200265, 0.0202484, 0.0198288, 0.0199066, 0.019972, 0.0200103, 0.0200419", \
            "0.0204559, 0.0205279, 0.0201663, 0.0202467, 0.0203154, 0.0203717, 0.0204105", \
            "0.021718, 0.0215466, 0.0212529, 0.0213198, 0.0213886, 0.0214468, 0.0214946", \
            "0.0247241, 0.0241867, 0.023958, 0.0239809, 0.0240274, 0.0240808, 0.0241286", \
            "0.031358, 0.0302365, 0.0300677, 0.0300021, 0.0299864, 0.0300036, 0.0300351", \
            "0.0453488, 0.0433152, 0.0431895, 0.0429548, 0.0428051, 0.0427278, 0.0427007" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00625418, 0.00654099, 0.00672411, 0.00679898, 0.00689582, 0.00685036, 0.00711929", \
            "0.00599598, 0.00625224, 0.00635437, 0.00644733, 0.00652417, 0.00658484, 0.00663288", \
            "0.00617101, 0.00628609, 0.00638123, 0.00647782, 0.00656347, 0.00663384, 0.00669013", \
            "0.00695422, 0.00688423, 0.00695212, 0.00703921, 0.00712949, 0.00721105, 0.0072771", \
            "0.00943193, 0.0090403, 0.00905481, 0.00910548, 0.00917883, 0.00925997, 0.00933467", \
            "0.0154777, 0.0146232, 0.0145463, 0.0145203, 0.0145404, 0.0145927, 0.0146581", \
            "0.0284855, 0.0269377, 0.0267147, 0.0265553, 0.0261661, 0.0260948, 0.0260771" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227866, 0.0226069, 0.0227584, 0.0228471, 0.0229597, 0.0229653, 0.0231934", \
            "0.0226804, 0.0229447, 0.0225384, 0.0226368, 0.0227314, 0.0227995, 0.0228684", \
            "0.0229199, 0.0230767, 0.022691, 0.0227904, 0.0228809, 0.0229645, 0.0230337", \
            "0.0238834, 0.0238256, 0.0234914, 0.0235805, 0.0236701, 0.0237482, 0.0238204", \
            "0.0265739, 0.0262017, 0.0262446, 0.0259922, 0.0260653, 0.0261417, 0.0262119", \
            "0.0327898, 0.0319371, 0.031902, 0.031726, 0.0317525, 0.0318053, 0.0318665", \
            "0.0458745, 0.0442936, 0.0441278, 0.0440093, 0.0439357, 0.0439202, 0.0439422" \
          );
        }
      }
    }
  }
  cell (livote_maj3n_x1) {
    area : 39.9168;
    cell_leakage_power : 823.439;
    leakage_power () {
      value : 815.398;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 702.777;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 946.051;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 858.782;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 824.414;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 495.118;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 858.777;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 1086.2;
      when : "A&B&C";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00674211;
      rise_capacitance : 0.00659707;
      fall_capacitance : 0.00674211;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00553748;
      rise_capacitance : 0.00553748;
      fall_capacitance : 0.00544542;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00604709;
      rise_capacitance : 0.00604709;
      fall_capacitance : 0.00599873;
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
            "0.0579215, 0.10217, 0.129763, 0.174995, 0.250532, 0.376314, 0.585879", \
            "0.0852502, 0.129746, 0.157374, 0.202644, 0.278213, 0.404018, 0.613597", \
            "0.10502, 0.151284, 0.179057, 0.224331, 0.299895, 0.425697, 0.635277", \
            "0.133423, 0.182109, 0.210131, 0.255806, 0.331615, 0.457385, 0.666941", \
            "0.173771, 0.228011, 0.256331, 0.301862, 0.377701, 0.503996, 0.713695", \
            "0.231198, 0.296081, 0.326174, 0.372688, 0.449035, 0.575281, 0.785233", \
            "0.314466, 0.396023, 0.431181, 0.481176, 0.560451, 0.689902, 0.901971" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018961, 0.073033, 0.112233, 0.177885, 0.288384, 0.472771, 0.780126", \
            "0.0207891, 0.073267, 0.112328, 0.177922, 0.288396, 0.472781, 0.780129", \
            "0.0234936, 0.0745749, 0.113093, 0.178157, 0.288424, 0.472773, 0.780132", \
            "0.0283699, 0.0766334, 0.114669, 0.179451, 0.289294, 0.473112, 0.780132", \
            "0.036085, 0.0812387, 0.117173, 0.180707, 0.290438, 0.474236, 0.781053", \
            "0.0477138, 0.0926659, 0.125638, 0.186051, 0.29326, 0.475985, 0.782404", \
            "0.065454, 0.115615, 0.145694, 0.202002, 0.305836, 0.486032, 0.789238" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603666, 0.153678, 0.217757, 0.323606, 0.500751, 0.795913, 1.28777", \
            "0.0847368, 0.178861, 0.243218, 0.349276, 0.526532, 0.821723, 1.31355", \
            "0.10082, 0.195291, 0.259628, 0.365713, 0.543018, 0.838254, 1.33012", \
            "0.122042, 0.216944, 0.281484, 0.387516, 0.564807, 0.860059, 1.35195", \
            "0.147634, 0.244636, 0.308825, 0.414968, 0.592465, 0.887642, 1.3795", \
            "0.174386, 0.278062, 0.342492, 0.448603, 0.625852, 0.921242, 1.41313", \
            "0.194799, 0.312093, 0.378237, 0.486155, 0.665173, 0.961022, 1.45284" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0295538, 0.153615, 0.24011, 0.383154, 0.622666, 1.02185, 1.68715", \
            "0.0314505, 0.154057, 0.240564, 0.383605, 0.623111, 1.02229, 1.68759", \
            "0.0333467, 0.15441, 0.240583, 0.383597, 0.623111, 1.02229, 1.68759", \
            "0.0370758, 0.155206, 0.2413, 0.384006, 0.623118, 1.02229, 1.68759", \
            "0.0435758, 0.156544, 0.242051, 0.384747, 0.623866, 1.02262, 1.68759", \
            "0.0539228, 0.162167, 0.245404, 0.386632, 0.625059, 1.02346, 1.68823", \
            "0.0699388, 0.177049, 0.256722, 0.395528, 0.631849, 1.02748, 1.68995" \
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
            "0.0629138, 0.106402, 0.133993, 0.179244, 0.254803, 0.380604, 0.590185", \
            "0.0867683, 0.130469, 0.158068, 0.203339, 0.278914, 0.404725, 0.614311", \
            "0.104541, 0.149473, 0.177166, 0.222435, 0.298007, 0.423817, 0.633402", \
            "0.130735, 0.177792, 0.205721, 0.251171, 0.326826, 0.452597, 0.662156", \
            "0.168692, 0.22037, 0.248806, 0.294388, 0.370083, 0.496037, 0.705608", \
            "0.2222, 0.28291, 0.31323, 0.360177, 0.436809, 0.563066, 0.772765", \
            "0.296552, 0.371575, 0.406292, 0.456886, 0.537069, 0.66726, 0.87977" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210354, 0.0754817, 0.114738, 0.180436, 0.290981, 0.475417, 0.782826", \
            "0.022111, 0.0756195, 0.114779, 0.180466, 0.290999, 0.475422, 0.782831", \
            "0.0242162, 0.0765632, 0.115273, 0.180632, 0.291012, 0.475424, 0.78283", \
            "0.0280247, 0.0784769, 0.116578, 0.181405, 0.291445, 0.475586, 0.782827", \
            "0.034644, 0.0828413, 0.119339, 0.182883, 0.292288, 0.476165, 0.783242", \
            "0.0450668, 0.0931195, 0.127549, 0.188739, 0.295922, 0.47823, 0.784296", \
            "0.0600572, 0.112926, 0.145496, 0.204166, 0.309357, 0.489682, 0.792378" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066046, 0.160132, 0.224328, 0.330258, 0.507447, 0.802624, 1.29448", \
            "0.0937592, 0.187861, 0.252188, 0.35824, 0.535528, 0.830774, 1.32267", \
            "0.111515, 0.206018, 0.270378, 0.376482, 0.553824, 0.849117, 1.34105", \
            "0.135207, 0.230403, 0.29488, 0.401014, 0.5784, 0.873742, 1.36572", \
            "0.164902, 0.261867, 0.326283, 0.432523, 0.610046, 0.905417, 1.39743", \
            "0.199612, 0.301103, 0.365654, 0.471938, 0.649461, 0.945004, 1.4371", \
            "0.236093, 0.346867, 0.412262, 0.519297, 0.697532, 0.993351, 1.48558" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0301175, 0.153689, 0.240164, 0.3832, 0.622707, 1.02189, 1.68719", \
            "0.0307889, 0.153716, 0.24019, 0.383214, 0.62271, 1.02189, 1.68719", \
            "0.0319854, 0.153886, 0.240206, 0.383214, 0.622716, 1.02189, 1.68719", \
            "0.0343479, 0.154341, 0.240521, 0.383389, 0.622739, 1.0219, 1.68719", \
            "0.039216, 0.155151, 0.240953, 0.383771, 0.623076, 1.02205, 1.6872", \
            "0.0472127, 0.158029, 0.242483, 0.384564, 0.623632, 1.02247, 1.68751", \
            "0.059844, 0.166003, 0.247864, 0.388262, 0.626243, 1.02404, 1.68827" \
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
            "0.0596086, 0.103103, 0.130699, 0.175953, 0.251516, 0.377319, 0.586902", \
            "0.0872886, 0.131003, 0.15862, 0.203899, 0.279483, 0.4053, 0.61489", \
            "0.10765, 0.152642, 0.180356, 0.225622, 0.30119, 0.426998, 0.636587", \
            "0.136858, 0.183863, 0.211762, 0.257308, 0.333035, 0.458798, 0.668353", \
            "0.178488, 0.230193, 0.258363, 0.303805, 0.379532, 0.505668, 0.715288", \
            "0.237475, 0.298841, 0.328675, 0.375076, 0.451335, 0.577463, 0.787262", \
            "0.322789, 0.399754, 0.434319, 0.484078, 0.563257, 0.692593, 0.904529" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210616, 0.0754859, 0.114738, 0.180435, 0.290982, 0.475418, 0.782826", \
            "0.0223535, 0.0756561, 0.114814, 0.180466, 0.290998, 0.475421, 0.782832", \
            "0.0251978, 0.0768426, 0.115475, 0.180671, 0.291009, 0.475428, 0.782831", \
            "0.0297642, 0.078723, 0.116858, 0.181713, 0.291704, 0.475676, 0.782832", \
            "0.0371133, 0.0831029, 0.119297, 0.182937, 0.292649, 0.476571, 0.783537", \
            "0.0484896, 0.0941082, 0.127535, 0.188206, 0.295517, 0.478263, 0.784697", \
            "0.0653739, 0.116431, 0.147153, 0.203905, 0.308001, 0.488276, 0.79154" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0633118, 0.157282, 0.221466, 0.327381, 0.504554, 0.799717, 1.29156", \
            "0.0893592, 0.183552, 0.247882, 0.353934, 0.531212, 0.826448, 1.31834", \
            "0.105252, 0.199853, 0.264219, 0.370323, 0.547656, 0.842938, 1.33486", \
            "0.126137, 0.221423, 0.285926, 0.39206, 0.569443, 0.864775, 1.35674", \
            "0.151337, 0.248699, 0.313112, 0.419347, 0.596874, 0.892237, 1.38425", \
            "0.177742, 0.280685, 0.345375, 0.451722, 0.629224, 0.924744, 1.41684", \
            "0.201189, 0.312051, 0.378033, 0.485536, 0.664177, 0.960157, 1.45236" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298084, 0.154044, 0.240541, 0.383589, 0.623103, 1.02229, 1.68759", \
            "0.0309364, 0.15407, 0.240567, 0.383605, 0.623111, 1.02229, 1.68759", \
            "0.0320717, 0.154248, 0.240571, 0.3836, 0.623112, 1.02229, 1.68759", \
            "0.0348057, 0.154634, 0.240876, 0.383771, 0.623112, 1.02229, 1.68759", \
            "0.0400934, 0.155483, 0.241272, 0.384074, 0.623419, 1.02243, 1.68759", \
            "0.0490597, 0.159173, 0.243259, 0.385075, 0.623986, 1.02277, 1.68785", \
            "0.0506585, 0.169471, 0.250482, 0.390193, 0.627625, 1.02489, 1.68869" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00616508, 0.00658528, 0.00682927, 0.00686426, 0.00697745, 0.00677059, 0.00734464", \
            "0.00596898, 0.0064383, 0.00653689, 0.00661507, 0.00667442, 0.0067208, 0.00675663", \
            "0.00643695, 0.00681608, 0.00692607, 0.00701854, 0.00709215, 0.00714798, 0.00719056", \
            "0.00773624, 0.00795897, 0.0080663, 0.00816771, 0.00825494, 0.00832176, 0.00837522", \
            "0.0108826, 0.0108569, 0.0109412, 0.0110381, 0.0111309, 0.0112105, 0.0112738", \
            "0.0179383, 0.017516, 0.0175402, 0.0176012, 0.0176815, 0.0177628, 0.0178327", \
            "0.0329845, 0.0319079, 0.0318115, 0.0317764, 0.0317938, 0.031843, 0.0319022" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209279, 0.0209454, 0.0212582, 0.0212425, 0.0213708, 0.0210533, 0.0218964", \
            "0.0184865, 0.0188821, 0.0189591, 0.019026, 0.0190824, 0.0191027, 0.0191213", \
            "0.0189786, 0.0192973, 0.019386, 0.019467, 0.019529, 0.0195771, 0.0196045", \
            "0.0203846, 0.0205667, 0.0206585, 0.0207473, 0.0208216, 0.0208749, 0.0209165", \
            "0.0236959, 0.0236863, 0.0237496, 0.0238258, 0.0239039, 0.0239702, 0.024021", \
            "0.0309195, 0.0306067, 0.0306135, 0.0306513, 0.0307077, 0.030772, 0.0308278", \
            "0.0460759, 0.0452444, 0.0451425, 0.0450901, 0.0450844, 0.0451102, 0.0451505" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00745372, 0.00771797, 0.00786628, 0.00788877, 0.00795787, 0.00783625, 0.00817948", \
            "0.00721335, 0.00753934, 0.00759812, 0.00764352, 0.00767868, 0.00770523, 0.0077269", \
            "0.00741377, 0.00770426, 0.00777347, 0.00782942, 0.00787236, 0.00790561, 0.00793131", \
            "0.00833709, 0.00853145, 0.00860367, 0.00866804, 0.00872176, 0.00876312, 0.00879424", \
            "0.0111529, 0.0111601, 0.0112175, 0.0112813, 0.0113407, 0.0113903, 0.0114296", \
            "0.01785, 0.0175595, 0.0175683, 0.0176029, 0.0176507, 0.0177009, 0.0177432", \
            "0.032248, 0.0314794, 0.0313873, 0.0313418, 0.0313367, 0.0313572, 0.0313884" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200075, 0.0202826, 0.0204414, 0.0204791, 0.0205716, 0.0204817, 0.0208377", \
            "0.0200028, 0.0203462, 0.0204205, 0.0204922, 0.0205608, 0.0206061, 0.0206528", \
            "0.0204755, 0.0208012, 0.0208872, 0.0209706, 0.0210436, 0.0211093, 0.0211617", \
            "0.0218143, 0.0220854, 0.0221793, 0.022271, 0.0223555, 0.0224262, 0.0224895", \
            "0.0250103, 0.0251902, 0.0252745, 0.0253651, 0.0254562, 0.0255394, 0.0256109", \
            "0.0320135, 0.0320064, 0.0320626, 0.0321363, 0.0322214, 0.0323084, 0.0323871", \
            "0.0467081, 0.0463242, 0.0463148, 0.0463385, 0.0463902, 0.0464584, 0.0465324" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00667643, 0.00691957, 0.00710738, 0.00712933, 0.00721676, 0.0070437, 0.00750948", \
            "0.00661641, 0.00692448, 0.00699065, 0.00704384, 0.00708468, 0.00711651, 0.00714214", \
            "0.00709848, 0.00734783, 0.00742126, 0.00748369, 0.00753311, 0.00757164, 0.00760131", \
            "0.00840596, 0.00853361, 0.00860215, 0.0086684, 0.0087257, 0.00877102, 0.00880611", \
            "0.0115483, 0.0114722, 0.0115179, 0.0115756, 0.0116337, 0.0116833, 0.0117239", \
            "0.0185855, 0.0181732, 0.01816, 0.0181783, 0.0182169, 0.0182605, 0.0183016", \
            "0.0335853, 0.0326178, 0.0324834, 0.0324029, 0.0323701, 0.0323735, 0.0323941" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221126, 0.0190926, 0.019348, 0.0193574, 0.0194707, 0.0192327, 0.0198459", \
            "0.0187831, 0.0191316, 0.019195, 0.0192536, 0.0193075, 0.0193322, 0.0193588", \
            "0.0192626, 0.019578, 0.0196529, 0.0197228, 0.0197789, 0.0198265, 0.0198586", \
            "0.0206042, 0.0208631, 0.0209486, 0.0210272, 0.0210955, 0.021147, 0.0211909", \
            "0.0237978, 0.0239583, 0.0240328, 0.0241096, 0.0241844, 0.0242481, 0.0242993", \
            "0.0308483, 0.0308078, 0.0308517, 0.0309102, 0.030977, 0.0310437, 0.0311008", \
            "0.0489099, 0.0453109, 0.0452807, 0.0452821, 0.045311, 0.0453544, 0.0454034" \
          );
        }
      }
    }
  }
  cell (livote_dfr_x1) {
    area : 67.1328;
    cell_leakage_power : 4485.87;
    leakage_power () {
      value : 859.901;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 6993.07;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 8807.58;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 4263.65;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2936.85;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2637.03;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 4146.54;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 4438.23;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 5536.19;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 3001.63;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 5524.87;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 4684.92;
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
      capacitance : 0.00258979;
      rise_capacitance : 0.00258979;
      fall_capacitance : 0.00258979;
      max_transition : 2.5074;
      min_pulse_width_high : 0.0859375;
      min_pulse_width_low : 0.0859375;
      internal_power () {
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0183495, 0.0180748, 0.0183215, 0.0192114, 0.0215632, 0.0270652, 0.0391537" \
          );
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0251562, 0.0249829, 0.0252775, 0.0262703, 0.0287511, 0.0343953, 0.0466284" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00158108;
      rise_capacitance : 0.00158108;
      fall_capacitance : 0.00157956;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0127485, -0.099375, -0.285312", \
            "0.111875, 0.0184888, -0.163578", \
            "0.383828, 0.274328, 0.134477" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00631885, -0.0425, -0.12918", \
            "0.079375, 0.0368828, -0.0145684", \
            "0.183086, 0.128359, 0.0959687" \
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
            "0.0306719, 0.115625, 0.307617", \
            "-0.03875, 0.0443047, 0.212234", \
            "-0.205391, -0.152687, 0.0171479" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.000164063, 0.05875, 0.151484", \
            "-0.0235156, 0.00624805, 0.0358555", \
            "0.010686, 0.0328145, -0.0117329" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00379115;
      rise_capacitance : 0.00379115;
      fall_capacitance : 0.00379099;
      max_transition : 2.5074;
      min_pulse_width_low : 0.0742188;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0306719, -0.12375, -0.329922", \
            "0.046875, -0.0443047, -0.236562", \
            "0.316914, 0.225672, -0.000300781" \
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
            "0.042875, 0.131875, 0.352227", \
            "-0.03875, 0.0544531, 0.260891", \
            "-0.294609, -0.201344, 0.00270752" \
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
            "0.145098, 0.207718, 0.238131, 0.285298, 0.361736, 0.487846, 0.697571", \
            "0.177424, 0.240076, 0.270484, 0.317636, 0.394069, 0.520173, 0.729896", \
            "0.203962, 0.266625, 0.29703, 0.34419, 0.420617, 0.546719, 0.756438", \
            "0.242922, 0.305565, 0.335973, 0.383127, 0.459553, 0.585655, 0.795377", \
            "0.296587, 0.359129, 0.389553, 0.436736, 0.513193, 0.639318, 0.849044", \
            "0.367785, 0.429935, 0.46033, 0.507536, 0.583991, 0.710119, 0.919883", \
            "0.457992, 0.519536, 0.54981, 0.596984, 0.673421, 0.799517, 1.00924" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245893, 0.0802279, 0.116443, 0.179097, 0.287046, 0.469788, 0.77656", \
            "0.0249479, 0.080351, 0.116503, 0.17911, 0.287052, 0.469795, 0.776564", \
            "0.0249924, 0.0803189, 0.116528, 0.179137, 0.287062, 0.469794, 0.776559", \
            "0.0249618, 0.0803034, 0.116524, 0.179138, 0.287062, 0.469797, 0.77656", \
            "0.0245674, 0.0803251, 0.116535, 0.179189, 0.287135, 0.469843, 0.776576", \
            "0.024333, 0.080131, 0.116466, 0.179208, 0.287175, 0.46988, 0.776646", \
            "0.024559, 0.0797065, 0.11613, 0.179046, 0.287104, 0.469805, 0.776577" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108201, 0.163019, 0.189211, 0.229292, 0.293601, 0.399226, 0.574745", \
            "0.140136, 0.194938, 0.22113, 0.261213, 0.325522, 0.431147, 0.606669", \
            "0.166779, 0.22146, 0.247654, 0.287747, 0.352069, 0.457707, 0.633243", \
            "0.206521, 0.261437, 0.287673, 0.327812, 0.39216, 0.497819, 0.673371", \
            "0.261776, 0.31772, 0.34414, 0.384429, 0.448834, 0.554487, 0.730049", \
            "0.335327, 0.394169, 0.421143, 0.461906, 0.526548, 0.632262, 0.807796", \
            "0.430412, 0.495204, 0.523518, 0.565475, 0.630885, 0.736789, 0.91234" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207013, 0.0663795, 0.0954556, 0.145139, 0.230203, 0.374694, 0.61796", \
            "0.0210461, 0.066495, 0.0955576, 0.145176, 0.23022, 0.3747, 0.617964", \
            "0.0210198, 0.0665382, 0.095491, 0.145174, 0.230216, 0.374704, 0.617962", \
            "0.021764, 0.0667146, 0.0956608, 0.145263, 0.230272, 0.374719, 0.617964", \
            "0.023451, 0.0675293, 0.0962732, 0.145702, 0.230465, 0.374744, 0.617949", \
            "0.0270384, 0.0699357, 0.0983067, 0.147228, 0.231363, 0.375046, 0.617944", \
            "0.0326585, 0.0755833, 0.103294, 0.151294, 0.233983, 0.376304, 0.618313" \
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
            "0.0997995, 0.156462, 0.181943, 0.221025, 0.284665, 0.39007, 0.565548", \
            "0.130501, 0.187327, 0.21283, 0.251928, 0.315578, 0.42099, 0.596474", \
            "0.158724, 0.215667, 0.241178, 0.280279, 0.343931, 0.449351, 0.624843", \
            "0.201833, 0.26155, 0.287193, 0.326328, 0.389971, 0.495377, 0.670867", \
            "0.259288, 0.323834, 0.34978, 0.389074, 0.452766, 0.55821, 0.733671", \
            "0.332137, 0.402542, 0.428751, 0.468122, 0.531729, 0.637036, 0.812506", \
            "0.42203, 0.498304, 0.524607, 0.563903, 0.627293, 0.732346, 0.907619" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024942, 0.0662004, 0.0935627, 0.142334, 0.227744, 0.373085, 0.616888", \
            "0.0254012, 0.0665493, 0.0937418, 0.142422, 0.227777, 0.37309, 0.616894", \
            "0.0262982, 0.0668334, 0.0939418, 0.142472, 0.227801, 0.373099, 0.61689", \
            "0.0312088, 0.0686172, 0.0948744, 0.142943, 0.227945, 0.373125, 0.616898", \
            "0.0395374, 0.071897, 0.0968674, 0.14411, 0.22859, 0.373411, 0.617004", \
            "0.0515373, 0.0761428, 0.0993079, 0.145404, 0.229191, 0.373701, 0.617267", \
            "0.0676992, 0.0812134, 0.102053, 0.146913, 0.229854, 0.373933, 0.617335" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0432609, 0.0430373, 0.0432818, 0.0433235, 0.0434613, 0.0432672, 0.0438644", \
            "0.0431267, 0.0430126, 0.0430596, 0.0431183, 0.0431781, 0.0432316, 0.0432755", \
            "0.0436251, 0.043514, 0.0435608, 0.0436184, 0.0436782, 0.0437304, 0.0437729", \
            "0.0448623, 0.0447574, 0.0448041, 0.0448611, 0.0449184, 0.0449694, 0.0450121", \
            "0.0476604, 0.0475597, 0.0476067, 0.0476623, 0.0477185, 0.0477684, 0.0478112", \
            "0.0536794, 0.0535753, 0.053621, 0.0536755, 0.0537307, 0.0537822, 0.0538253", \
            "0.0664055, 0.0662717, 0.0663144, 0.0663666, 0.0664209, 0.0664727, 0.0665175" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0384304, 0.0385869, 0.0388185, 0.0388611, 0.0389877, 0.0387237, 0.0393898", \
            "0.0380597, 0.0382903, 0.038362, 0.0384132, 0.0384505, 0.0384655, 0.03848", \
            "0.0382602, 0.0384645, 0.0385397, 0.0385964, 0.0386343, 0.038657, 0.0386688", \
            "0.0392438, 0.0393695, 0.0394463, 0.0395102, 0.0395568, 0.0395842, 0.0396", \
            "0.0419705, 0.0419557, 0.0420276, 0.0420948, 0.0421472, 0.0421832, 0.0422047", \
            "0.0483993, 0.0481456, 0.0481964, 0.0482556, 0.0483086, 0.0483482, 0.0483745", \
            "0.062322, 0.0616642, 0.0616661, 0.0616961, 0.0617362, 0.0617721, 0.0617981" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402108, 0.039932, 0.0402357, 0.0402669, 0.0403819, 0.0401928, 0.0406644", \
            "0.0402351, 0.0400079, 0.0400662, 0.0401322, 0.0401942, 0.0402536, 0.0402904", \
            "0.0408726, 0.0405106, 0.0405509, 0.0406105, 0.0406709, 0.0407281, 0.0407762", \
            "0.0430896, 0.0423812, 0.042368, 0.0423909, 0.0424343, 0.0424872, 0.0425345", \
            "0.0484265, 0.0472068, 0.0470906, 0.0470354, 0.0470275, 0.0470494, 0.047083", \
            "0.0593177, 0.0574376, 0.0571709, 0.0569806, 0.0568691, 0.0568205, 0.0568147", \
            "0.079742, 0.0770406, 0.0765604, 0.0761644, 0.0758735, 0.0756912, 0.0755961" \
          );
        }
      }
    }
  }
}
