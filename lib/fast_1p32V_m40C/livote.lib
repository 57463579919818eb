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
      capacitance : 0.00689544;
      rise_capacitance : 0.00689544;
      fall_capacitance : 0.00684986;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00635178;
      rise_capacitance : 0.00635178;
      fall_capacitance : 0.00632764;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00568533;
      rise_capacitance : 0.00568533;
      fall_capacitance : 0.00559859;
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
            "0.0703124, 0.118415, 0.146402, 0.191905, 0.267653, 0.393616, 0.603351", \
            "0.0985108, 0.146412, 0.174429, 0.219942, 0.295655, 0.421609, 0.631309", \
            "0.122981, 0.172363, 0.200428, 0.246037, 0.321995, 0.447853, 0.657576", \
            "0.157544, 0.21041, 0.238821, 0.284807, 0.360929, 0.487512, 0.697562", \
            "0.205219, 0.264466, 0.293188, 0.339017, 0.415328, 0.542184, 0.752554", \
            "0.271298, 0.341374, 0.371584, 0.417924, 0.494163, 0.620774, 0.831397", \
            "0.364218, 0.450591, 0.485137, 0.534032, 0.611874, 0.73987, 0.951354" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168465, 0.0698306, 0.108552, 0.173869, 0.284202, 0.468522, 0.775855", \
            "0.0173096, 0.0699462, 0.108662, 0.173872, 0.284151, 0.468564, 0.775843", \
            "0.0195157, 0.0707255, 0.109022, 0.173989, 0.284431, 0.468761, 0.775998", \
            "0.0240508, 0.0731722, 0.110828, 0.175214, 0.284938, 0.468895, 0.776079", \
            "0.0304721, 0.0776157, 0.113365, 0.176782, 0.286482, 0.470318, 0.777083", \
            "0.0400501, 0.0876777, 0.120379, 0.180737, 0.28822, 0.471703, 0.778171", \
            "0.0541389, 0.107377, 0.13699, 0.19264, 0.296587, 0.477441, 0.782439" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0821763, 0.128881, 0.153468, 0.192204, 0.255874, 0.36144, 0.537073", \
            "0.107451, 0.154051, 0.178681, 0.21748, 0.281156, 0.386741, 0.562356", \
            "0.131217, 0.179131, 0.203845, 0.242694, 0.30648, 0.411987, 0.587567", \
            "0.164105, 0.215634, 0.241093, 0.280702, 0.344935, 0.451088, 0.627359", \
            "0.208032, 0.265484, 0.291649, 0.331465, 0.396039, 0.502907, 0.679564", \
            "0.266531, 0.333643, 0.361759, 0.402729, 0.467617, 0.574235, 0.751028", \
            "0.344553, 0.425986, 0.458452, 0.502874, 0.570191, 0.678582, 0.856549" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177401, 0.0610114, 0.0907669, 0.141387, 0.227995, 0.373885, 0.617805", \
            "0.0180396, 0.0611588, 0.0909524, 0.141451, 0.228121, 0.373997, 0.61784", \
            "0.0203353, 0.0619499, 0.0914306, 0.141663, 0.22832, 0.374146, 0.618053", \
            "0.0245444, 0.0653181, 0.0944255, 0.143927, 0.229783, 0.374781, 0.61871", \
            "0.0308631, 0.0705007, 0.0979281, 0.146501, 0.232076, 0.377173, 0.620159", \
            "0.0399923, 0.0806812, 0.106063, 0.151901, 0.23474, 0.378796, 0.622027", \
            "0.0537473, 0.099225, 0.123096, 0.165761, 0.245487, 0.386447, 0.626952" \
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
            "0.0654747, 0.115275, 0.143389, 0.18888, 0.264569, 0.390471, 0.600147", \
            "0.0934485, 0.143008, 0.171157, 0.216638, 0.292286, 0.418155, 0.627791", \
            "0.11527, 0.167513, 0.195782, 0.241398, 0.317339, 0.443396, 0.652959", \
            "0.146331, 0.202081, 0.231077, 0.277445, 0.353635, 0.479954, 0.689771", \
            "0.188975, 0.250926, 0.280595, 0.32691, 0.403412, 0.530688, 0.740971", \
            "0.245429, 0.318425, 0.350663, 0.39833, 0.475116, 0.602078, 0.812838", \
            "0.318142, 0.40818, 0.445578, 0.498088, 0.578642, 0.708073, 0.920307" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017645, 0.0705482, 0.108911, 0.173909, 0.284072, 0.468364, 0.775704", \
            "0.0179996, 0.0706631, 0.108913, 0.174014, 0.284115, 0.468359, 0.775662", \
            "0.0206688, 0.072202, 0.109687, 0.174277, 0.284103, 0.468428, 0.775812", \
            "0.0241125, 0.0755142, 0.112644, 0.176401, 0.285491, 0.469037, 0.776129", \
            "0.0307628, 0.0809076, 0.116058, 0.178515, 0.28735, 0.470695, 0.777559", \
            "0.0409306, 0.0924427, 0.125517, 0.184637, 0.290335, 0.472387, 0.779493", \
            "0.0562721, 0.11418, 0.145672, 0.207236, 0.306585, 0.482847, 0.785246" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0744289, 0.124043, 0.149732, 0.189388, 0.253446, 0.359096, 0.534773", \
            "0.100527, 0.14981, 0.175548, 0.215239, 0.279217, 0.384796, 0.560379", \
            "0.121859, 0.173794, 0.199364, 0.239259, 0.303488, 0.409159, 0.584691", \
            "0.151381, 0.206583, 0.233271, 0.274679, 0.339869, 0.445965, 0.621948", \
            "0.191102, 0.251355, 0.279459, 0.321716, 0.387677, 0.495263, 0.672246", \
            "0.242251, 0.311826, 0.343107, 0.388088, 0.455497, 0.563015, 0.740271", \
            "0.305058, 0.389843, 0.426596, 0.477523, 0.550168, 0.661279, 0.840517" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189229, 0.0628651, 0.0941597, 0.143577, 0.228838, 0.373816, 0.617418", \
            "0.0191911, 0.0629926, 0.0942938, 0.143775, 0.229059, 0.373899, 0.617453", \
            "0.0214225, 0.0648134, 0.09576, 0.144601, 0.229487, 0.374203, 0.617662", \
            "0.024563, 0.0692352, 0.101, 0.148977, 0.232224, 0.375014, 0.6183", \
            "0.0308722, 0.0746175, 0.10662, 0.15332, 0.236197, 0.379212, 0.620601", \
            "0.0407324, 0.0853752, 0.11833, 0.162726, 0.24192, 0.382354, 0.623529", \
            "0.0559789, 0.105105, 0.140531, 0.183787, 0.25986, 0.395303, 0.630657" \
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
            "0.0692552, 0.11733, 0.145304, 0.190794, 0.266538, 0.392489, 0.602208", \
            "0.0940039, 0.142002, 0.169989, 0.215498, 0.291244, 0.417168, 0.626862", \
            "0.11436, 0.163714, 0.191804, 0.237428, 0.313392, 0.439592, 0.64921", \
            "0.144659, 0.197064, 0.225436, 0.271229, 0.347273, 0.473532, 0.683702", \
            "0.187475, 0.245705, 0.274602, 0.320526, 0.396622, 0.523135, 0.733233", \
            "0.246786, 0.315127, 0.345705, 0.392487, 0.468948, 0.595647, 0.805957", \
            "0.328035, 0.411477, 0.446072, 0.495718, 0.574717, 0.703331, 0.915079" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016825, 0.0698136, 0.10853, 0.173837, 0.284159, 0.468472, 0.775799", \
            "0.0172793, 0.0699509, 0.108587, 0.174, 0.284295, 0.468527, 0.775817", \
            "0.0191688, 0.070592, 0.109007, 0.174138, 0.284353, 0.468574, 0.775952", \
            "0.0224419, 0.0727267, 0.110426, 0.174855, 0.284918, 0.469232, 0.776479", \
            "0.0281502, 0.0770273, 0.11316, 0.176457, 0.285714, 0.469742, 0.776911", \
            "0.0367074, 0.086361, 0.120123, 0.180986, 0.28834, 0.471135, 0.777975", \
            "0.0493305, 0.103953, 0.135416, 0.192858, 0.299751, 0.478976, 0.782844" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0808474, 0.127666, 0.152914, 0.19209, 0.255948, 0.361588, 0.537287", \
            "0.102389, 0.149085, 0.174363, 0.213637, 0.277527, 0.383154, 0.558845", \
            "0.12046, 0.16854, 0.193626, 0.233019, 0.297131, 0.402829, 0.578478", \
            "0.146954, 0.198218, 0.223649, 0.26362, 0.328031, 0.434129, 0.610313", \
            "0.183834, 0.240468, 0.266851, 0.307614, 0.372474, 0.478931, 0.655161", \
            "0.232232, 0.297828, 0.326327, 0.369161, 0.435379, 0.542221, 0.718621", \
            "0.291902, 0.370806, 0.40342, 0.450754, 0.520844, 0.630823, 0.809699" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177912, 0.0630622, 0.0923921, 0.142346, 0.228286, 0.373769, 0.61757", \
            "0.0180952, 0.061162, 0.0925447, 0.142599, 0.228517, 0.373861, 0.617651", \
            "0.0199435, 0.0620395, 0.093216, 0.143031, 0.228916, 0.374272, 0.617842", \
            "0.0228537, 0.0649087, 0.0961916, 0.145101, 0.229981, 0.374893, 0.618109", \
            "0.0280459, 0.0698269, 0.0976871, 0.148567, 0.232452, 0.376255, 0.619179", \
            "0.0361429, 0.0791659, 0.105809, 0.156351, 0.237527, 0.379243, 0.620479", \
            "0.048151, 0.0956951, 0.121635, 0.172467, 0.251327, 0.389754, 0.628421" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00705191, 0.00742843, 0.00749592, 0.00761437, 0.00770804, 0.00780743, 0.00741246", \
            "0.00658219, 0.00681843, 0.00696507, 0.00732779, 0.00718391, 0.00594531, 0.00911693", \
            "0.00683773, 0.00688789, 0.00696451, 0.00702875, 0.00678118, 0.00653804, 0.00657749", \
            "0.00786823, 0.00769725, 0.00774891, 0.00781574, 0.0080252, 0.00785646, 0.0088957", \
            "0.0106663, 0.0101439, 0.0101347, 0.0101694, 0.0102825, 0.0103271, 0.0102618", \
            "0.0170832, 0.0160453, 0.0159344, 0.0158786, 0.0158937, 0.0160424, 0.015829", \
            "0.0307401, 0.0289221, 0.0286461, 0.0284364, 0.0283147, 0.0282553, 0.0284423" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228683, 0.0232639, 0.0233555, 0.02345, 0.0235632, 0.0236206, 0.0236904", \
            "0.0226297, 0.0228852, 0.0231418, 0.0232034, 0.023126, 0.0226525, 0.0236232", \
            "0.0230452, 0.0231309, 0.0232697, 0.0235519, 0.0233652, 0.0237728, 0.0237077", \
            "0.0242982, 0.024127, 0.0242191, 0.0243695, 0.0244224, 0.0248208, 0.0249409", \
            "0.0273062, 0.0267733, 0.0268007, 0.0268774, 0.0269541, 0.0271378, 0.0273509", \
            "0.0339137, 0.0328294, 0.0327641, 0.0327635, 0.0327978, 0.0328868, 0.0330344", \
            "0.0476901, 0.045769, 0.0455493, 0.0454149, 0.0453455, 0.0453542, 0.0454246" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.006685, 0.00698157, 0.00715444, 0.00719992, 0.00723667, 0.00724725, 0.0075397", \
            "0.00615849, 0.00640032, 0.00652572, 0.00697471, 0.0066474, 0.00576301, 0.00800193", \
            "0.00640917, 0.00647086, 0.00654903, 0.00659859, 0.00653056, 0.00616466, 0.00618817", \
            "0.00742765, 0.00726702, 0.00732532, 0.00740071, 0.00748591, 0.00773982, 0.00875543", \
            "0.0101884, 0.00967904, 0.00967248, 0.00971814, 0.00975609, 0.0100055, 0.0102697", \
            "0.0166041, 0.0155592, 0.0154513, 0.0153956, 0.0153884, 0.0154225, 0.0156606", \
            "0.0304354, 0.0285511, 0.0282748, 0.0277689, 0.027574, 0.0274595, 0.0273284" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0202209, 0.0206688, 0.0201115, 0.0201869, 0.020261, 0.0202931, 0.0203355", \
            "0.0200265, 0.0202484, 0.0197922, 0.0200543, 0.0199483, 0.0194448, 0.0206749", \
            "0.0204559, 0.0205279, 0.0201953, 0.020413, 0.0202145, 0.0205615, 0.0204608", \
            "0.021718, 0.0215466, 0.0212649, 0.0213773, 0.0213904, 0.021653, 0.021737", \
            "0.0247241, 0.0241867, 0.0239634, 0.0240016, 0.0240404, 0.0241518, 0.0242388", \
            "0.031358, 0.0302365, 0.0300715, 0.0300131, 0.029986, 0.0300469, 0.0300841", \
            "0.0453488, 0.0433152, 0.0431918, 0.0429631, 0.0428113, 0.042764, 0.0427447" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00623788, 0.00660651, 0.00666514, 0.00678098, 0.00687255, 0.00697279, 0.00659421", \
            "0.00599598, 0.00625224, 0.00638792, 0.00695054, 0.00648565, 0.00533603, 0.00831479", \
            "0.00617101, 0.00628609, 0.00637299, 0.00639085, 0.00629832, 0.00583438, 0.00589475", \
            "0.00695422, 0.00688423, 0.00695183, 0.00704019, 0.0071469, 0.00761839, 0.00883862", \
            "0.00943193, 0.0090403, 0.00905331, 0.00910257, 0.00916857, 0.00957816, 0.00997933", \
            "0.0154777, 0.0146232, 0.0145457, 0.014517, 0.0145621, 0.0145437, 0.0150523", \
            "0.0284855, 0.0269377, 0.0267147, 0.0265534, 0.0261813, 0.0260837, 0.0261022" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227454, 0.0226823, 0.0227016, 0.0228343, 0.0229703, 0.023069, 0.0227176", \
            "0.0226804, 0.0229447, 0.0225305, 0.0227185, 0.0227104, 0.0223071, 0.0234156", \
            "0.0229199, 0.0230767, 0.0227324, 0.0230165, 0.022808, 0.0231976, 0.0231535", \
            "0.0238834, 0.0238256, 0.0235077, 0.0236613, 0.0236668, 0.0239291, 0.0238968", \
            "0.0265739, 0.0262017, 0.0262535, 0.0260294, 0.0260768, 0.0262189, 0.026308", \
            "0.0327898, 0.0319371, 0.0319072, 0.0317455, 0.0317509, 0.0318587, 0.0319177", \
            "0.0458745, 0.0442936, 0.0441309, 0.0440235, 0.0439391, 0.0439624, 0.0439731" \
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
      capacitance : 0.00674359;
      rise_capacitance : 0.00659496;
      fall_capacitance : 0.00674359;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00553725;
      rise_capacitance : 0.00553725;
      fall_capacitance : 0.00544667;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00604565;
      rise_capacitance : 0.00604565;
      fall_capacitance : 0.00599876;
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
            "0.0579209, 0.102157, 0.129744, 0.174971, 0.250509, 0.376288, 0.585853", \
            "0.0852502, 0.129746, 0.157422, 0.202676, 0.278078, 0.403862, 0.613419", \
            "0.10502, 0.151284, 0.179098, 0.224502, 0.30032, 0.426274, 0.635812", \
            "0.133423, 0.182109, 0.210185, 0.255971, 0.331976, 0.458192, 0.668468", \
            "0.173771, 0.228011, 0.256368, 0.301954, 0.378027, 0.504813, 0.714575", \
            "0.231198, 0.296081, 0.326209, 0.372817, 0.449247, 0.575903, 0.786188", \
            "0.314466, 0.396023, 0.431191, 0.481254, 0.560663, 0.690402, 0.902787" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01912, 0.0730528, 0.112236, 0.177886, 0.288388, 0.472774, 0.780128", \
            "0.0207891, 0.073267, 0.1124, 0.178011, 0.288451, 0.472888, 0.780201", \
            "0.0234936, 0.0745749, 0.113129, 0.178333, 0.288742, 0.473121, 0.780244", \
            "0.0283699, 0.0766334, 0.114706, 0.179484, 0.289481, 0.47345, 0.78076", \
            "0.036085, 0.0812387, 0.117254, 0.180768, 0.290534, 0.474678, 0.781339", \
            "0.0477138, 0.0926659, 0.125748, 0.18635, 0.293568, 0.476525, 0.782853", \
            "0.065454, 0.115615, 0.145805, 0.202371, 0.306169, 0.486669, 0.78994" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603875, 0.153697, 0.217776, 0.323626, 0.500773, 0.795939, 1.2878", \
            "0.0847368, 0.178861, 0.243259, 0.349381, 0.526644, 0.821825, 1.31364", \
            "0.10082, 0.195291, 0.259664, 0.365844, 0.543319, 0.838781, 1.33061", \
            "0.122042, 0.216944, 0.281512, 0.387613, 0.565053, 0.860653, 1.35277", \
            "0.147634, 0.244636, 0.308854, 0.41505, 0.592675, 0.888192, 1.38034", \
            "0.174386, 0.278062, 0.342513, 0.44867, 0.626026, 0.921682, 1.41387", \
            "0.194799, 0.312093, 0.378253, 0.486207, 0.665294, 0.96136, 1.45342" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0296243, 0.153629, 0.240119, 0.383155, 0.62267, 1.02185, 1.68715", \
            "0.0314505, 0.154057, 0.2406, 0.383704, 0.623211, 1.02235, 1.68762", \
            "0.0333467, 0.15441, 0.240624, 0.383662, 0.623241, 1.02243, 1.68771", \
            "0.0370758, 0.155206, 0.241336, 0.3841, 0.623247, 1.02262, 1.68796", \
            "0.0435758, 0.156544, 0.242092, 0.384844, 0.623955, 1.02273, 1.68769", \
            "0.0539228, 0.162167, 0.24545, 0.386725, 0.625174, 1.02378, 1.68856", \
            "0.0699388, 0.177049, 0.256803, 0.39562, 0.631907, 1.02767, 1.69034" \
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
            "0.0629182, 0.106405, 0.133993, 0.179241, 0.254798, 0.380598, 0.590178", \
            "0.0867683, 0.130469, 0.158124, 0.203387, 0.278867, 0.404664, 0.61423", \
            "0.104541, 0.149473, 0.177229, 0.222619, 0.298429, 0.42433, 0.633894", \
            "0.130735, 0.177792, 0.205751, 0.251279, 0.327096, 0.453455, 0.66344", \
            "0.168692, 0.22037, 0.248844, 0.294523, 0.370385, 0.496591, 0.706488", \
            "0.2222, 0.28291, 0.313263, 0.3603, 0.43708, 0.563672, 0.773534", \
            "0.296552, 0.371575, 0.406306, 0.456951, 0.537252, 0.667663, 0.880425" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211853, 0.0755086, 0.11475, 0.180445, 0.290988, 0.475421, 0.782826", \
            "0.022111, 0.0756195, 0.114848, 0.180505, 0.291106, 0.475536, 0.782899", \
            "0.0242162, 0.0765632, 0.1153, 0.180794, 0.291307, 0.475793, 0.782951", \
            "0.0280247, 0.0784769, 0.116665, 0.181547, 0.291709, 0.475782, 0.783386", \
            "0.034644, 0.0828413, 0.119412, 0.183123, 0.292366, 0.476282, 0.783409", \
            "0.0450668, 0.0931195, 0.127652, 0.188989, 0.296277, 0.478367, 0.784562", \
            "0.0600572, 0.112926, 0.145603, 0.204548, 0.30973, 0.490177, 0.792713" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0660348, 0.16011, 0.224305, 0.330235, 0.507425, 0.802604, 1.29446", \
            "0.0937592, 0.187861, 0.25225, 0.358398, 0.535608, 0.830844, 1.32274", \
            "0.111515, 0.206018, 0.270428, 0.376682, 0.554471, 0.850229, 1.34216", \
            "0.135207, 0.230403, 0.294911, 0.401144, 0.578791, 0.874943, 1.36803", \
            "0.164902, 0.261867, 0.326308, 0.432608, 0.610283, 0.906114, 1.39862", \
            "0.199612, 0.301103, 0.365678, 0.472003, 0.649645, 0.945417, 1.43798", \
            "0.236093, 0.346867, 0.41228, 0.51935, 0.697677, 0.993678, 1.48617" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0301708, 0.153703, 0.240172, 0.383203, 0.622709, 1.02189, 1.68719", \
            "0.0307889, 0.153716, 0.240231, 0.38329, 0.622753, 1.02191, 1.68722", \
            "0.0319854, 0.153886, 0.240259, 0.383314, 0.622888, 1.02206, 1.68728", \
            "0.0343479, 0.154341, 0.240543, 0.383495, 0.622929, 1.02213, 1.68736", \
            "0.039216, 0.155151, 0.240987, 0.383789, 0.623163, 1.02238, 1.68757", \
            "0.0472127, 0.158029, 0.242531, 0.384665, 0.623766, 1.02265, 1.6878", \
            "0.059844, 0.166003, 0.247934, 0.388348, 0.626433, 1.0243, 1.68839" \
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
            "0.0595889, 0.103084, 0.130677, 0.175928, 0.251489, 0.377291, 0.586872", \
            "0.0872886, 0.131003, 0.158667, 0.203924, 0.27936, 0.405167, 0.614738", \
            "0.10765, 0.152642, 0.180387, 0.22578, 0.301602, 0.427585, 0.637122", \
            "0.136858, 0.183863, 0.211804, 0.257473, 0.333398, 0.45959, 0.669891", \
            "0.178488, 0.230193, 0.258404, 0.303932, 0.379834, 0.506475, 0.716179", \
            "0.237475, 0.298841, 0.32871, 0.375201, 0.451579, 0.578055, 0.788221", \
            "0.322789, 0.399754, 0.434333, 0.484154, 0.563489, 0.693069, 0.905348" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211768, 0.0755093, 0.114753, 0.180445, 0.290987, 0.47542, 0.782826", \
            "0.0223535, 0.0756561, 0.114851, 0.180482, 0.291116, 0.475532, 0.782898", \
            "0.0251978, 0.0768426, 0.115551, 0.18082, 0.291358, 0.475748, 0.782891", \
            "0.0297642, 0.078723, 0.1169, 0.181824, 0.291784, 0.476104, 0.783486", \
            "0.0371133, 0.0831029, 0.119444, 0.183059, 0.292732, 0.477056, 0.783915", \
            "0.0484896, 0.0941082, 0.127646, 0.188495, 0.295729, 0.478833, 0.785207", \
            "0.0653739, 0.116431, 0.147309, 0.204317, 0.308398, 0.48894, 0.792262" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0633236, 0.157265, 0.221448, 0.327366, 0.504543, 0.799704, 1.29154", \
            "0.0893592, 0.183552, 0.24794, 0.354152, 0.531561, 0.826786, 1.31868", \
            "0.105252, 0.199853, 0.264263, 0.370488, 0.548097, 0.844074, 1.33599", \
            "0.126137, 0.221423, 0.285953, 0.392183, 0.569768, 0.865537, 1.35823", \
            "0.151337, 0.248699, 0.313136, 0.419421, 0.597109, 0.892841, 1.38509", \
            "0.177742, 0.280685, 0.345397, 0.451789, 0.6294, 0.92519, 1.41754", \
            "0.201189, 0.312051, 0.37805, 0.485587, 0.664289, 0.960478, 1.45294" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298659, 0.154057, 0.240549, 0.383596, 0.623107, 1.02229, 1.68759", \
            "0.0309364, 0.15407, 0.240563, 0.383642, 0.623178, 1.02233, 1.68761", \
            "0.0320717, 0.154248, 0.240604, 0.383674, 0.623182, 1.02235, 1.68771", \
            "0.0348057, 0.154634, 0.240873, 0.38382, 0.623194, 1.02262, 1.68792", \
            "0.0400934, 0.155483, 0.241287, 0.3841, 0.623587, 1.0226, 1.68779", \
            "0.0490597, 0.159173, 0.243301, 0.385121, 0.624143, 1.02309, 1.68822", \
            "0.0506585, 0.169471, 0.250528, 0.39032, 0.627724, 1.0251, 1.68907" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00608868, 0.00677961, 0.00671984, 0.00683047, 0.00691135, 0.00702565, 0.00625836", \
            "0.00596898, 0.0064383, 0.00651211, 0.00671334, 0.00639686, 0.0061054, 0.00695557", \
            "0.00643695, 0.00681608, 0.00692424, 0.00698907, 0.00717469, 0.00687623, 0.00692327", \
            "0.00773624, 0.00795897, 0.00806978, 0.0081671, 0.0081752, 0.00911263, 0.0101307", \
            "0.0108826, 0.0108569, 0.01094, 0.0110351, 0.0111398, 0.0114069, 0.0123985", \
            "0.0179383, 0.017516, 0.0175393, 0.0175973, 0.017691, 0.0177157, 0.0182612", \
            "0.0329845, 0.0319079, 0.0318114, 0.0317752, 0.0318035, 0.0318666, 0.0319027" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208607, 0.02102, 0.0210608, 0.0211757, 0.0213547, 0.0215801, 0.0196046", \
            "0.0184865, 0.0188821, 0.019025, 0.0192212, 0.0192978, 0.0190783, 0.0195112", \
            "0.0189786, 0.0192973, 0.0194062, 0.0195692, 0.0193793, 0.0193766, 0.0193713", \
            "0.0203846, 0.0205667, 0.0206727, 0.0208163, 0.0208502, 0.0207568, 0.0206688", \
            "0.0236959, 0.0236863, 0.0237572, 0.0238569, 0.0238831, 0.0240628, 0.0238848", \
            "0.0309195, 0.0306067, 0.0306182, 0.0306689, 0.0307107, 0.0307786, 0.0308867", \
            "0.0460759, 0.0452444, 0.0451463, 0.0451042, 0.0450888, 0.0451256, 0.0451415" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00742627, 0.00779828, 0.00779126, 0.00785604, 0.00790616, 0.00797381, 0.00753862", \
            "0.00721335, 0.00753934, 0.00756151, 0.0076971, 0.00734048, 0.00713639, 0.0077308", \
            "0.00741377, 0.00770426, 0.00777562, 0.00782609, 0.00794337, 0.00783436, 0.00786474", \
            "0.00833709, 0.00853145, 0.00860701, 0.00867165, 0.00869866, 0.00945169, 0.010316", \
            "0.0111529, 0.0111601, 0.0112153, 0.0112758, 0.0113744, 0.0113011, 0.0123041", \
            "0.01785, 0.0175595, 0.0175675, 0.0175982, 0.0176709, 0.0177613, 0.0179176", \
            "0.032248, 0.0314794, 0.0313868, 0.0313387, 0.0313492, 0.0313836, 0.0313178" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198701, 0.0204494, 0.0203436, 0.0204151, 0.020478, 0.0204981, 0.020517", \
            "0.0200028, 0.0203462, 0.0205148, 0.0207033, 0.0207852, 0.0204956, 0.0211907", \
            "0.0204755, 0.0208012, 0.0209004, 0.0211259, 0.0208285, 0.0210814, 0.0211005", \
            "0.0218143, 0.0220854, 0.0221983, 0.0223306, 0.0223993, 0.0221461, 0.021955", \
            "0.0250103, 0.0251902, 0.025282, 0.0254018, 0.0254832, 0.025615, 0.0253263", \
            "0.0320135, 0.0320064, 0.0320667, 0.0321506, 0.032216, 0.0323734, 0.0323941", \
            "0.0467081, 0.0463242, 0.046318, 0.0463519, 0.0463862, 0.0464669, 0.0465724" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00664769, 0.00714692, 0.00700845, 0.00714382, 0.00724387, 0.00740344, 0.00611824", \
            "0.00661641, 0.00692448, 0.00695997, 0.00709725, 0.00681169, 0.00656845, 0.00726239", \
            "0.00709848, 0.00734783, 0.00741858, 0.00745428, 0.00762711, 0.00735762, 0.0073909", \
            "0.00840596, 0.00853361, 0.0086051, 0.0086657, 0.00864932, 0.00955258, 0.0105247", \
            "0.0115483, 0.0114722, 0.011516, 0.0115705, 0.0116414, 0.0118792, 0.0128403", \
            "0.0185855, 0.0181732, 0.0181591, 0.0181734, 0.0182252, 0.0182111, 0.0187287", \
            "0.0335853, 0.0326178, 0.0324831, 0.0324001, 0.0323799, 0.0323962, 0.0323959" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0218752, 0.0193727, 0.0191644, 0.0193917, 0.0196198, 0.0199265, 0.0171223", \
            "0.0187831, 0.0191316, 0.0192812, 0.0194148, 0.0195898, 0.0193565, 0.0198483", \
            "0.0192626, 0.019578, 0.0196752, 0.0198057, 0.0195398, 0.01956, 0.0195547", \
            "0.0206042, 0.0208631, 0.0209582, 0.0210926, 0.0210957, 0.0208789, 0.0206707", \
            "0.0237978, 0.0239583, 0.0240417, 0.0241378, 0.0241662, 0.0243543, 0.0240897", \
            "0.0308483, 0.0308078, 0.0308554, 0.030932, 0.0309873, 0.0310336, 0.0311182", \
            "0.0489099, 0.0453109, 0.0452837, 0.0452958, 0.0453102, 0.0453835, 0.0453424" \
          );
        }
      }
    }
  }
  cell (livote_dfr_x1) {
    area : 67.1328;
    cell_leakage_power : 927.397;
    leakage_power () {
      value : 859.901;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 770.346;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 889.246;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 861.43;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 967.601;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 995.416;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 985.092;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 966.071;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 937.353;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 965.038;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 983.877;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 947.396;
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
      capacitance : 0.00258846;
      rise_capacitance : 0.00258846;
      fall_capacitance : 0.00258846;
      max_transition : 2.5074;
      min_pulse_width_high : 0.0834823;
      min_pulse_width_low : 0.0849677;
      internal_power () {
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0182721, 0.0180748, 0.0183215, 0.0192115, 0.0215625, 0.0270652, 0.0391539" \
          );
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0251217, 0.0249867, 0.0252732, 0.0262691, 0.0287505, 0.0343951, 0.0466283" \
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
            "-0.0151356, -0.101679, -0.290344", \
            "0.106773, 0.0213926, -0.178204", \
            "0.381362, 0.26887, 0.112107" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.00671938, -0.0438505, -0.138668", \
            "0.0718069, 0.0383264, -0.0127288", \
            "0.1701, 0.135328, 0.0958164" \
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
            "0.0277885, 0.115128, 0.298469", \
            "-0.0462547, 0.0278696, 0.204332", \
            "-0.232395, -0.146941, 0.00774848" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.000182194, 0.0546093, 0.154919", \
            "-0.0193576, -0.00137979, 0.0359534", \
            "0.0249117, 0.0156319, -0.0166882" \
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
      min_pulse_width_low : 0.0730849;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0369906, -0.131266, -0.339097", \
            "0.0422201, -0.0478824, -0.259491", \
            "0.302816, 0.210808, -0.00154235" \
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
            "0.0381409, 0.132611, 0.341805", \
            "-0.0408753, 0.0494219, 0.262394", \
            "-0.300107, -0.207905, 0.00309388" \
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
            "0.145069, 0.207703, 0.238114, 0.285279, 0.361713, 0.487822, 0.697545", \
            "0.177424, 0.240076, 0.270566, 0.317926, 0.394188, 0.520287, 0.729965", \
            "0.203962, 0.266625, 0.297126, 0.34455, 0.421847, 0.547853, 0.757474", \
            "0.242922, 0.305565, 0.33608, 0.383467, 0.460473, 0.587613, 0.800716", \
            "0.296587, 0.359129, 0.389637, 0.437085, 0.514061, 0.641911, 0.852729", \
            "0.367785, 0.429935, 0.460421, 0.507806, 0.584778, 0.712053, 0.923962", \
            "0.457992, 0.519536, 0.549875, 0.597228, 0.67412, 0.801126, 1.01213" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246361, 0.0802485, 0.116467, 0.179102, 0.287046, 0.469789, 0.776561", \
            "0.0249479, 0.080351, 0.116528, 0.179357, 0.287157, 0.469885, 0.776599", \
            "0.0249924, 0.0803189, 0.116601, 0.179326, 0.287197, 0.470045, 0.776521", \
            "0.0249618, 0.0803034, 0.116652, 0.179353, 0.287376, 0.47026, 0.776681", \
            "0.0245674, 0.0803251, 0.116589, 0.179291, 0.287335, 0.469849, 0.776975", \
            "0.024333, 0.080131, 0.116607, 0.179411, 0.287343, 0.469922, 0.776915", \
            "0.024559, 0.0797065, 0.116188, 0.179283, 0.287169, 0.470251, 0.777209" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108166, 0.163003, 0.189202, 0.229291, 0.293608, 0.39925, 0.574788", \
            "0.140136, 0.194944, 0.221182, 0.261349, 0.325473, 0.431078, 0.606593", \
            "0.166779, 0.221461, 0.247726, 0.288, 0.352535, 0.458479, 0.633959", \
            "0.206521, 0.261433, 0.287728, 0.328032, 0.392743, 0.499221, 0.67553", \
            "0.261775, 0.317709, 0.344171, 0.384598, 0.449245, 0.555693, 0.731989", \
            "0.335327, 0.394153, 0.421155, 0.462014, 0.526867, 0.632995, 0.809357", \
            "0.430411, 0.495186, 0.523508, 0.565524, 0.631157, 0.737479, 0.912814" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208196, 0.0664312, 0.0954886, 0.145156, 0.230203, 0.374697, 0.617961", \
            "0.0210462, 0.0664961, 0.0956195, 0.145447, 0.230463, 0.374782, 0.61789", \
            "0.0210198, 0.0665389, 0.0956104, 0.145433, 0.230346, 0.375131, 0.61816", \
            "0.021764, 0.0667148, 0.0958341, 0.145512, 0.230533, 0.375459, 0.618833", \
            "0.023451, 0.0675293, 0.0964499, 0.145966, 0.230929, 0.375094, 0.618687", \
            "0.0270384, 0.0699371, 0.098395, 0.147489, 0.231901, 0.375463, 0.618714", \
            "0.0326587, 0.0755849, 0.103391, 0.151621, 0.23462, 0.37699, 0.619112" \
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
            "0.099741, 0.156423, 0.181905, 0.220986, 0.284622, 0.390025, 0.565502", \
            "0.130499, 0.187324, 0.212866, 0.252019, 0.315629, 0.421032, 0.596499", \
            "0.158719, 0.215663, 0.24123, 0.280462, 0.344414, 0.449829, 0.625296", \
            "0.201822, 0.26154, 0.287224, 0.326479, 0.390285, 0.495671, 0.673405", \
            "0.259265, 0.323811, 0.349788, 0.389172, 0.452987, 0.558436, 0.735389", \
            "0.33208, 0.402487, 0.428719, 0.468129, 0.531748, 0.637207, 0.813813", \
            "0.421908, 0.498195, 0.5245, 0.563807, 0.627102, 0.73167, 0.904879" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.025046, 0.0662572, 0.0935925, 0.142351, 0.227748, 0.373086, 0.616889", \
            "0.0254012, 0.0665487, 0.0939435, 0.142745, 0.227881, 0.373223, 0.616938", \
            "0.0262981, 0.0668324, 0.0939904, 0.142643, 0.228169, 0.373362, 0.617025", \
            "0.0312075, 0.0686155, 0.0951043, 0.143295, 0.228345, 0.373871, 0.617742", \
            "0.0395348, 0.0718933, 0.0970654, 0.144512, 0.229094, 0.373606, 0.617812", \
            "0.0515291, 0.0761321, 0.0994376, 0.145831, 0.229586, 0.374236, 0.61804", \
            "0.0676913, 0.0812029, 0.102167, 0.147282, 0.230294, 0.374566, 0.618035" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0431859, 0.0433562, 0.0431434, 0.0433226, 0.0434651, 0.0436663, 0.0422927", \
            "0.0431267, 0.0430126, 0.0432159, 0.0453021, 0.0428293, 0.0486875, 0.0354148", \
            "0.0436251, 0.043514, 0.043641, 0.0449813, 0.0418418, 0.0410724, 0.0457758", \
            "0.0448623, 0.0447574, 0.0449376, 0.044751, 0.0440709, 0.0538431, 0.0439235", \
            "0.0476604, 0.0475597, 0.0476215, 0.0478184, 0.0477792, 0.0498946, 0.0502657", \
            "0.0536794, 0.0535753, 0.0536393, 0.0538143, 0.0539585, 0.0528679, 0.0543813", \
            "0.0664055, 0.0662717, 0.0663352, 0.0665008, 0.0667187, 0.0674162, 0.0674952" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0383827, 0.0390438, 0.0387046, 0.0389185, 0.0390594, 0.0392697, 0.0374942", \
            "0.0380515, 0.0382974, 0.038115, 0.0366004, 0.0383515, 0.0394404, 0.0361416", \
            "0.0382631, 0.0384717, 0.0388785, 0.0418542, 0.0361324, 0.0365488, 0.0391111", \
            "0.0392427, 0.0393767, 0.039498, 0.0398617, 0.0407115, 0.0408504, 0.0408264", \
            "0.0419709, 0.0419629, 0.0420684, 0.0422639, 0.0418255, 0.0425921, 0.0421028", \
            "0.0484001, 0.0481547, 0.0482358, 0.0483926, 0.0490088, 0.0492324, 0.0470293", \
            "0.0623226, 0.0616724, 0.0616868, 0.0617022, 0.0613868, 0.0612428, 0.0643108" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0400912, 0.0404585, 0.0400346, 0.0403499, 0.0405568, 0.0409094, 0.0380394", \
            "0.0402268, 0.0400136, 0.0403986, 0.0401767, 0.0401601, 0.0422452, 0.0384708", \
            "0.0408701, 0.040506, 0.0405888, 0.042825, 0.0417429, 0.0417069, 0.0397232", \
            "0.0430839, 0.0423816, 0.0423985, 0.0424974, 0.0425365, 0.0424375, 0.044025", \
            "0.0484219, 0.0472068, 0.0471114, 0.0471732, 0.0466535, 0.0461863, 0.0459429", \
            "0.0593131, 0.0574337, 0.0571656, 0.0569995, 0.0568099, 0.0578746, 0.0560597", \
            "0.0797394, 0.0770372, 0.0765578, 0.0761233, 0.0760155, 0.0747374, 0.0763742" \
          );
        }
      }
    }
  }
}
