library (livote_typ_1p20V_25C) {
  comment : "Written by livote 0.1.0";
  /* livote corner typ_1p20V_25C, process tt */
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (livote_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : livote_typ_1p20V_25C;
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
    cell_leakage_power : 234.033;
    leakage_power () {
      value : 201.878;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 216.12;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 190.181;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 293.3;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 242.058;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 238.689;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 265.995;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 224.045;
      when : "A&B&C";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00664587;
      rise_capacitance : 0.00664587;
      fall_capacitance : 0.00658533;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00608248;
      rise_capacitance : 0.00608248;
      fall_capacitance : 0.00604853;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00543625;
      rise_capacitance : 0.00543625;
      fall_capacitance : 0.00534329;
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
            "0.103289, 0.176255, 0.220079, 0.291686, 0.411041, 0.60957, 0.940152", \
            "0.132968, 0.205791, 0.249607, 0.321231, 0.440597, 0.639119, 0.969673", \
            "0.163398, 0.236144, 0.279959, 0.351604, 0.471011, 0.66957, 1.00015", \
            "0.213097, 0.289273, 0.33317, 0.404805, 0.52422, 0.722806, 1.05342", \
            "0.281576, 0.364874, 0.409167, 0.481234, 0.601084, 0.799655, 1.13026", \
            "0.372644, 0.469693, 0.514722, 0.586604, 0.706261, 0.905421, 1.23655", \
            "0.493511, 0.612988, 0.661296, 0.734122, 0.853754, 1.05265, 1.38377" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244933, 0.107588, 0.168581, 0.270973, 0.443365, 0.731025, 1.21055", \
            "0.0249675, 0.10764, 0.168589, 0.270949, 0.44331, 0.730949, 1.21045", \
            "0.0254237, 0.107706, 0.168608, 0.270947, 0.443309, 0.730936, 1.21044", \
            "0.0305684, 0.109483, 0.169513, 0.271213, 0.443354, 0.730957, 1.21044", \
            "0.039447, 0.113502, 0.172231, 0.273241, 0.444725, 0.731624, 1.21053", \
            "0.052342, 0.122595, 0.177255, 0.275516, 0.446339, 0.733466, 1.21221", \
            "0.0703249, 0.142711, 0.191204, 0.283025, 0.449548, 0.735269, 1.21435" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1294, 0.20017, 0.237149, 0.295304, 0.390829, 0.549148, 0.812503", \
            "0.1552, 0.225911, 0.262895, 0.321065, 0.416593, 0.574908, 0.83825", \
            "0.183438, 0.254025, 0.291031, 0.349225, 0.444783, 0.60312, 0.866477", \
            "0.233076, 0.306867, 0.344136, 0.402434, 0.498027, 0.656386, 0.919761", \
            "0.299918, 0.381123, 0.419634, 0.479063, 0.575777, 0.734234, 0.99757", \
            "0.385755, 0.479987, 0.520272, 0.580398, 0.677005, 0.836417, 1.10137", \
            "0.495393, 0.609712, 0.654379, 0.717199, 0.81473, 0.973944, 1.23825" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271699, 0.0904423, 0.133794, 0.207563, 0.333882, 0.546758, 0.902706", \
            "0.0274109, 0.09054, 0.133828, 0.207564, 0.333855, 0.546713, 0.902643", \
            "0.0275501, 0.090639, 0.133869, 0.207587, 0.333865, 0.546717, 0.902638", \
            "0.0319827, 0.0927922, 0.135141, 0.208148, 0.334054, 0.546763, 0.902648", \
            "0.0405368, 0.0989783, 0.140459, 0.212641, 0.337035, 0.54831, 0.902916", \
            "0.0531234, 0.110099, 0.14835, 0.217265, 0.340297, 0.551951, 0.906331", \
            "0.0707714, 0.131093, 0.165622, 0.229079, 0.346672, 0.554509, 0.908921" \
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
            "0.0962944, 0.171621, 0.215509, 0.287031, 0.406266, 0.604682, 0.935157", \
            "0.125859, 0.200944, 0.244836, 0.316384, 0.435635, 0.63404, 0.96448", \
            "0.155534, 0.230859, 0.274757, 0.346331, 0.465625, 0.664069, 0.994534", \
            "0.200337, 0.280948, 0.32522, 0.396795, 0.516083, 0.714545, 1.04503", \
            "0.262606, 0.35056, 0.395648, 0.468108, 0.588326, 0.786732, 1.11719", \
            "0.344637, 0.446348, 0.493065, 0.565634, 0.685552, 0.885052, 1.2165", \
            "0.450153, 0.574715, 0.626637, 0.701808, 0.822227, 1.0214, 1.35275" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259281, 0.108373, 0.168836, 0.270841, 0.443081, 0.730737, 1.21028", \
            "0.0259854, 0.108418, 0.168833, 0.270798, 0.443003, 0.730635, 1.21015", \
            "0.0273501, 0.108574, 0.168888, 0.270802, 0.442996, 0.73062, 1.21013", \
            "0.031966, 0.111748, 0.170676, 0.271381, 0.443051, 0.730608, 1.21012", \
            "0.0401522, 0.117338, 0.174856, 0.274775, 0.44532, 0.731698, 1.21013", \
            "0.0531377, 0.128237, 0.182052, 0.278266, 0.447707, 0.734386, 1.21274", \
            "0.072374, 0.15078, 0.199955, 0.290083, 0.45308, 0.736725, 1.21548" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116101, 0.191876, 0.231053, 0.290766, 0.386977, 0.545473, 0.80894", \
            "0.142976, 0.218343, 0.257471, 0.317115, 0.413222, 0.571592, 0.834915", \
            "0.171657, 0.246772, 0.28595, 0.345623, 0.441734, 0.600084, 0.863371", \
            "0.216424, 0.297078, 0.336191, 0.396294, 0.492539, 0.650911, 0.9142", \
            "0.277425, 0.36452, 0.405593, 0.468154, 0.566817, 0.725684, 0.988945", \
            "0.356098, 0.454624, 0.499013, 0.563892, 0.663244, 0.823926, 1.09013", \
            "0.455265, 0.573591, 0.624432, 0.695263, 0.798106, 0.959396, 1.22455" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293068, 0.0972328, 0.139433, 0.211161, 0.335213, 0.546519, 0.901906", \
            "0.0293088, 0.0973351, 0.139473, 0.211143, 0.335168, 0.546443, 0.901792", \
            "0.0296039, 0.0976335, 0.139626, 0.211224, 0.33519, 0.546444, 0.90179", \
            "0.0338247, 0.0980059, 0.143165, 0.212989, 0.335863, 0.546613, 0.901805", \
            "0.0412934, 0.105625, 0.152278, 0.221487, 0.341798, 0.549698, 0.902308", \
            "0.0538424, 0.116988, 0.164723, 0.230351, 0.348317, 0.556135, 0.907819", \
            "0.0726474, 0.138341, 0.188545, 0.250255, 0.361348, 0.561511, 0.911651" \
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
            "0.102215, 0.175132, 0.218937, 0.290534, 0.40988, 0.608397, 0.938958", \
            "0.131251, 0.204111, 0.24791, 0.319525, 0.438881, 0.6374, 0.967956", \
            "0.158691, 0.231558, 0.275373, 0.347002, 0.46639, 0.664936, 0.995509", \
            "0.204181, 0.279878, 0.323798, 0.395449, 0.51486, 0.713435, 1.04403", \
            "0.270174, 0.352146, 0.396443, 0.468286, 0.587881, 0.786454, 1.11705", \
            "0.360197, 0.454475, 0.499775, 0.571796, 0.691326, 0.890089, 1.22086", \
            "0.48188, 0.596897, 0.645419, 0.718789, 0.838702, 1.03757, 1.36839" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244874, 0.107577, 0.168559, 0.270939, 0.443316, 0.73096, 1.21047", \
            "0.0247255, 0.107638, 0.168569, 0.27094, 0.443308, 0.730942, 1.21044", \
            "0.0253422, 0.107703, 0.168607, 0.270947, 0.443311, 0.730935, 1.21043", \
            "0.0289445, 0.109113, 0.169314, 0.271195, 0.443367, 0.730961, 1.21045", \
            "0.0360663, 0.112772, 0.171576, 0.272504, 0.444101, 0.731345, 1.21054", \
            "0.0475108, 0.121101, 0.176648, 0.27505, 0.44544, 0.732373, 1.21137", \
            "0.0639623, 0.139041, 0.189565, 0.282638, 0.449269, 0.734502, 1.213" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1275, 0.198868, 0.236954, 0.295857, 0.391708, 0.550158, 0.813629", \
            "0.152967, 0.22425, 0.26237, 0.32131, 0.417198, 0.575687, 0.839196", \
            "0.17692, 0.248052, 0.286209, 0.345179, 0.441091, 0.599596, 0.863117", \
            "0.217679, 0.29141, 0.329548, 0.388743, 0.484744, 0.643287, 0.906834", \
            "0.275819, 0.35613, 0.394774, 0.455137, 0.551898, 0.71063, 0.974185", \
            "0.353897, 0.44563, 0.486242, 0.548123, 0.645656, 0.804829, 1.06899", \
            "0.454463, 0.564598, 0.609477, 0.675439, 0.775576, 0.935678, 1.19987" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271587, 0.0939244, 0.136504, 0.209128, 0.334313, 0.546483, 0.90221", \
            "0.0274121, 0.0940416, 0.136557, 0.209141, 0.334314, 0.546475, 0.902196", \
            "0.02763, 0.0942196, 0.136653, 0.20919, 0.334328, 0.546478, 0.902198", \
            "0.0309671, 0.0925869, 0.138288, 0.210061, 0.334687, 0.546594, 0.902233", \
            "0.0372122, 0.098105, 0.143949, 0.2143, 0.337234, 0.547805, 0.902572", \
            "0.0476631, 0.108184, 0.14761, 0.221468, 0.341636, 0.550549, 0.904388", \
            "0.0631996, 0.126844, 0.163754, 0.236838, 0.351675, 0.555786, 0.907212" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00616008, 0.00650947, 0.0066254, 0.00669904, 0.00677015, 0.00679208, 0.00690368", \
            "0.00575718, 0.00607476, 0.0061684, 0.00625094, 0.00631825, 0.00637198, 0.00641681", \
            "0.00563582, 0.00588995, 0.00598283, 0.00607301, 0.00615142, 0.00621541, 0.00626522", \
            "0.00574281, 0.00589224, 0.00597587, 0.00606692, 0.00615453, 0.0062307, 0.00629266", \
            "0.00641765, 0.00641798, 0.0064809, 0.00656097, 0.00664973, 0.00673326, 0.00680737", \
            "0.00829513, 0.00808209, 0.00810902, 0.00816322, 0.00823711, 0.00832003, 0.00839923", \
            "0.0126714, 0.0121338, 0.0121017, 0.0121068, 0.0121453, 0.0122083, 0.0122815" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186098, 0.0189901, 0.0190747, 0.0191656, 0.0192507, 0.019336, 0.0193871", \
            "0.0182673, 0.0185998, 0.0186918, 0.0187795, 0.0188623, 0.0189226, 0.0189843", \
            "0.0182054, 0.0184944, 0.0185927, 0.0186892, 0.018775, 0.0188529, 0.018918", \
            "0.0184341, 0.018603, 0.0187026, 0.0188045, 0.0189012, 0.018984, 0.0190592", \
            "0.0192191, 0.0192262, 0.0193069, 0.0194022, 0.0195035, 0.0195978, 0.0196809", \
            "0.0211736, 0.0209444, 0.0209901, 0.0210647, 0.0211579, 0.0212558, 0.0213463", \
            "0.0255572, 0.0249756, 0.0249634, 0.0249943, 0.0250601, 0.0251455, 0.025236" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00578373, 0.0061753, 0.0062387, 0.00630184, 0.00634112, 0.0063961, 0.00638092", \
            "0.00533072, 0.00565536, 0.0057424, 0.00581436, 0.00586861, 0.00590616, 0.00593608", \
            "0.00520008, 0.00545528, 0.00554264, 0.00562378, 0.00568981, 0.00573981, 0.00577566", \
            "0.00531146, 0.00545961, 0.00553861, 0.00562153, 0.00569879, 0.00576078, 0.00580748", \
            "0.0059959, 0.00599439, 0.00605278, 0.00612541, 0.00620279, 0.0062752, 0.00633366", \
            "0.00788666, 0.00766806, 0.00769026, 0.00773711, 0.00780067, 0.00787137, 0.00793769", \
            "0.0123402, 0.0117823, 0.011745, 0.0117425, 0.0117707, 0.0118217, 0.0118816" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0164437, 0.0163398, 0.0163945, 0.0164579, 0.0165087, 0.0165765, 0.0165756", \
            "0.0160888, 0.0159154, 0.0159868, 0.0160465, 0.0160962, 0.0161253, 0.0161526", \
            "0.0160639, 0.0158702, 0.0159488, 0.0160189, 0.0160741, 0.0161174, 0.0161473", \
            "0.0163227, 0.0164738, 0.0161471, 0.016222, 0.0162875, 0.0163362, 0.016375", \
            "0.0171491, 0.0171399, 0.016862, 0.0169283, 0.0169953, 0.0170529, 0.0170985", \
            "0.0191632, 0.018913, 0.0186927, 0.0187309, 0.0187844, 0.0188401, 0.018889", \
            "0.0236968, 0.0230748, 0.0229208, 0.0229006, 0.0229138, 0.0229468, 0.0229871" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00555978, 0.00586631, 0.00602967, 0.00609523, 0.00618403, 0.00614328, 0.00639222", \
            "0.00532994, 0.00565071, 0.00574028, 0.00581811, 0.00588238, 0.00593395, 0.00597746", \
            "0.00525967, 0.00553638, 0.00562809, 0.00571305, 0.00578604, 0.00584534, 0.00589404", \
            "0.00530512, 0.00549669, 0.00558455, 0.00567483, 0.00575807, 0.00582888, 0.00588658", \
            "0.00573163, 0.00579364, 0.00586562, 0.00595102, 0.00604026, 0.00612294, 0.0061923", \
            "0.00720907, 0.0070761, 0.00711572, 0.00717949, 0.00726038, 0.00734596, 0.0074251", \
            "0.0110276, 0.0106057, 0.0105929, 0.0106141, 0.0106647, 0.0107352, 0.010813" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184349, 0.0183311, 0.0184794, 0.0185594, 0.0186682, 0.0186641, 0.0189153", \
            "0.0183126, 0.018202, 0.0182902, 0.018375, 0.0184576, 0.0185205, 0.0185865", \
            "0.0182768, 0.0181356, 0.0182302, 0.018321, 0.0184025, 0.0184792, 0.0185464", \
            "0.0183759, 0.0185987, 0.0182579, 0.0183529, 0.0184409, 0.0185167, 0.0185881", \
            "0.0188811, 0.018967, 0.0186546, 0.0187431, 0.0188324, 0.0189135, 0.0189848", \
            "0.0204913, 0.0203672, 0.0204261, 0.0201763, 0.0202551, 0.0203341, 0.0204054", \
            "0.0244212, 0.0239904, 0.0239991, 0.0238238, 0.023874, 0.023939, 0.0240073" \
          );
        }
      }
    }
  }
  cell (livote_maj3n_x1) {
    area : 39.9168;
    cell_leakage_power : 368.321;
    leakage_power () {
      value : 358.907;
      when : "!A&!B&!C";
    }
    leakage_power () {
      value : 347.209;
      when : "A&!B&!C";
    }
    leakage_power () {
      value : 399.088;
      when : "!A&B&!C";
    }
    leakage_power () {
      value : 338.454;
      when : "A&B&!C";
    }
    leakage_power () {
      value : 373.149;
      when : "!A&!B&C";
    }
    leakage_power () {
      value : 262.496;
      when : "A&!B&C";
    }
    leakage_power () {
      value : 338.453;
      when : "!A&B&C";
    }
    leakage_power () {
      value : 528.815;
      when : "A&B&C";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0065538;
      rise_capacitance : 0.00641526;
      fall_capacitance : 0.0065538;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00529498;
      rise_capacitance : 0.00529498;
      fall_capacitance : 0.00519687;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00580675;
      rise_capacitance : 0.00580675;
      fall_capacitance : 0.0057568;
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
            "0.0852931, 0.153103, 0.196412, 0.267626, 0.386644, 0.58487, 0.915165", \
            "0.114972, 0.182722, 0.226102, 0.297364, 0.416422, 0.614674, 0.944985", \
            "0.142626, 0.211079, 0.25449, 0.325793, 0.444882, 0.643157, 0.973484", \
            "0.183076, 0.254375, 0.298225, 0.36953, 0.488598, 0.686867, 1.01719", \
            "0.238623, 0.315317, 0.359152, 0.430855, 0.550582, 0.748791, 1.07904", \
            "0.313323, 0.401871, 0.446319, 0.51782, 0.637084, 0.835818, 1.1667", \
            "0.414762, 0.524881, 0.572922, 0.645849, 0.765669, 0.96441, 1.29506" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285971, 0.113444, 0.174981, 0.277695, 0.450218, 0.73792, 1.21746", \
            "0.0291618, 0.113497, 0.175013, 0.277712, 0.450224, 0.737927, 1.21746", \
            "0.0314861, 0.113797, 0.175098, 0.277727, 0.450223, 0.737927, 1.21746", \
            "0.0372456, 0.116204, 0.176559, 0.27842, 0.450294, 0.737927, 1.21746", \
            "0.047354, 0.119918, 0.178913, 0.28033, 0.451892, 0.738848, 1.21749", \
            "0.0625288, 0.129416, 0.184226, 0.282548, 0.45332, 0.740519, 1.21926", \
            "0.0846198, 0.152239, 0.200742, 0.292386, 0.458363, 0.743187, 1.22146" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0889387, 0.223803, 0.316568, 0.469845, 0.72638, 1.15382, 1.8661", \
            "0.11929, 0.254689, 0.347772, 0.50123, 0.757805, 1.18518, 1.89737", \
            "0.143765, 0.280013, 0.373175, 0.526734, 0.783403, 1.21084, 1.92302", \
            "0.178935, 0.315983, 0.409072, 0.562645, 0.819369, 1.24687, 1.95909", \
            "0.22461, 0.363015, 0.456312, 0.610097, 0.866722, 1.29421, 2.00644", \
            "0.279761, 0.423777, 0.516535, 0.670033, 0.927016, 1.35458, 2.0667", \
            "0.340215, 0.499674, 0.592774, 0.746182, 1.00271, 1.43021, 2.14275" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0429321, 0.218789, 0.341401, 0.544173, 0.883691, 1.44955, 2.39264", \
            "0.0430805, 0.219465, 0.342088, 0.544873, 0.884389, 1.45025, 2.39264", \
            "0.0460032, 0.219475, 0.342095, 0.544869, 0.884386, 1.45025, 2.39333", \
            "0.0500146, 0.220283, 0.342434, 0.54487, 0.884388, 1.45024, 2.39333", \
            "0.05792, 0.221725, 0.343666, 0.545859, 0.884785, 1.45025, 2.39333", \
            "0.0715743, 0.225129, 0.345122, 0.547085, 0.886061, 1.45121, 2.39355", \
            "0.092719, 0.237707, 0.352229, 0.550696, 0.888153, 1.45286, 2.39489" \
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
            "0.0926513, 0.159525, 0.202861, 0.274124, 0.393194, 0.591468, 0.9218", \
            "0.121427, 0.188346, 0.231715, 0.302996, 0.422085, 0.62037, 0.950709", \
            "0.147112, 0.214389, 0.257777, 0.329091, 0.448194, 0.646491, 0.976838", \
            "0.18682, 0.256237, 0.299826, 0.371123, 0.490212, 0.688501, 1.01884", \
            "0.243091, 0.316713, 0.360518, 0.432018, 0.551322, 0.749524, 1.0798", \
            "0.320337, 0.403399, 0.448056, 0.519705, 0.638892, 0.837277, 1.16769", \
            "0.426823, 0.527876, 0.575827, 0.649265, 0.7694, 0.968166, 1.29858" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313532, 0.116904, 0.178538, 0.281337, 0.453947, 0.741745, 1.22139", \
            "0.0317001, 0.116937, 0.17855, 0.281342, 0.453958, 0.741747, 1.22139", \
            "0.0330407, 0.117111, 0.178606, 0.281359, 0.453956, 0.741753, 1.22139", \
            "0.0369923, 0.11871, 0.179477, 0.281701, 0.453986, 0.741749, 1.22139", \
            "0.0447198, 0.122174, 0.181572, 0.282941, 0.454765, 0.742141, 1.2214", \
            "0.058066, 0.130609, 0.186727, 0.285472, 0.456082, 0.743116, 1.22221", \
            "0.0776033, 0.1502, 0.201486, 0.29495, 0.461405, 0.746067, 1.22402" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0983346, 0.234335, 0.327263, 0.480643, 0.737225, 1.16467, 1.87692", \
            "0.131006, 0.267014, 0.360071, 0.51356, 0.770223, 1.19772, 1.91", \
            "0.158235, 0.294388, 0.387519, 0.541094, 0.797829, 1.22538, 1.9377", \
            "0.196834, 0.333842, 0.427018, 0.580665, 0.83748, 1.2651, 1.97748", \
            "0.247739, 0.386363, 0.479705, 0.633499, 0.890361, 1.31805, 2.03048", \
            "0.310726, 0.453764, 0.54703, 0.700844, 0.957949, 1.38576, 2.09823", \
            "0.383731, 0.53761, 0.631217, 0.785126, 1.04222, 1.47017, 2.18294" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0437483, 0.218923, 0.341505, 0.544268, 0.88378, 1.44964, 2.39273", \
            "0.0439792, 0.218952, 0.341522, 0.54427, 0.88378, 1.44963, 2.39272", \
            "0.0446259, 0.218965, 0.341517, 0.544278, 0.883783, 1.44963, 2.39272", \
            "0.0470137, 0.21933, 0.341651, 0.544304, 0.883793, 1.44964, 2.39272", \
            "0.0518795, 0.220205, 0.342269, 0.544732, 0.883976, 1.44966, 2.39273", \
            "0.0613856, 0.222173, 0.343137, 0.545369, 0.884586, 1.45011, 2.39285", \
            "0.077408, 0.228668, 0.346482, 0.546922, 0.885545, 1.45093, 2.39351" \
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
            "0.0876353, 0.154514, 0.197856, 0.269124, 0.388198, 0.586475, 0.91681", \
            "0.117833, 0.184763, 0.228143, 0.299453, 0.418554, 0.61685, 0.947196", \
            "0.145821, 0.213182, 0.256593, 0.327919, 0.447041, 0.645353, 0.975709", \
            "0.187193, 0.256732, 0.300426, 0.371722, 0.490809, 0.689099, 1.01945", \
            "0.244401, 0.318217, 0.361923, 0.433474, 0.553005, 0.751194, 1.08146", \
            "0.321516, 0.405452, 0.449707, 0.521109, 0.640248, 0.838782, 1.16944", \
            "0.426016, 0.529534, 0.577069, 0.649857, 0.769585, 0.968196, 1.29866" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313725, 0.116908, 0.178539, 0.281337, 0.453947, 0.741745, 1.22139", \
            "0.0317695, 0.116965, 0.17856, 0.281351, 0.453956, 0.741752, 1.22139", \
            "0.0336448, 0.117202, 0.178624, 0.281353, 0.453959, 0.741749, 1.22139", \
            "0.0388189, 0.119214, 0.179829, 0.281909, 0.454012, 0.741747, 1.22139", \
            "0.0481328, 0.12272, 0.18195, 0.283475, 0.455242, 0.742453, 1.22141", \
            "0.0626896, 0.131714, 0.187034, 0.285647, 0.456524, 0.743789, 1.22277", \
            "0.0841927, 0.153468, 0.202927, 0.295198, 0.461468, 0.746435, 1.22472" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0938483, 0.229886, 0.322786, 0.476135, 0.732685, 1.1601, 1.87232", \
            "0.125793, 0.261914, 0.35497, 0.508447, 0.765092, 1.19257, 1.90482", \
            "0.151071, 0.287362, 0.3805, 0.534062, 0.790778, 1.21831, 1.9306", \
            "0.186204, 0.323389, 0.416566, 0.570203, 0.826999, 1.2546, 1.96695", \
            "0.232001, 0.370859, 0.464215, 0.618039, 0.87488, 1.30254, 2.01496", \
            "0.287762, 0.431695, 0.524956, 0.678753, 0.935851, 1.36366, 2.07611", \
            "0.349437, 0.506514, 0.600406, 0.754452, 1.01154, 1.43945, 2.15221" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0438137, 0.21947, 0.342085, 0.544863, 0.884385, 1.45024, 2.39334", \
            "0.0440531, 0.219498, 0.342103, 0.544869, 0.884389, 1.45025, 2.39334", \
            "0.0450345, 0.219501, 0.342101, 0.544873, 0.88439, 1.45024, 2.39333", \
            "0.0474236, 0.219879, 0.342241, 0.544874, 0.884389, 1.45025, 2.39333", \
            "0.0526921, 0.220687, 0.342805, 0.545303, 0.884567, 1.45024, 2.39333", \
            "0.06319, 0.222829, 0.343625, 0.545838, 0.885096, 1.45067, 2.39343", \
            "0.0811509, 0.231076, 0.348048, 0.547865, 0.88614, 1.4514, 2.39401" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00536712, 0.00576446, 0.00590252, 0.00593608, 0.00600277, 0.00592257, 0.00619673", \
            "0.00499407, 0.00543309, 0.00550859, 0.00556732, 0.00561341, 0.00565038, 0.00568179", \
            "0.0049904, 0.00540259, 0.00549319, 0.00556701, 0.00562467, 0.00567027, 0.00570665", \
            "0.00526574, 0.0056109, 0.00571311, 0.00580309, 0.00587636, 0.00593323, 0.00597836", \
            "0.00613077, 0.00636408, 0.00646681, 0.00656752, 0.00665688, 0.00672793, 0.00678336", \
            "0.00826746, 0.00833721, 0.00842434, 0.00852398, 0.00862235, 0.00870851, 0.00877734", \
            "0.0131232, 0.0129458, 0.0129957, 0.013075, 0.0131691, 0.0132626, 0.0133449" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0170413, 0.0171348, 0.0172529, 0.0172573, 0.0173209, 0.0172084, 0.0175176", \
            "0.0167237, 0.0153807, 0.0154296, 0.01547, 0.0155043, 0.0155125, 0.0170612", \
            "0.0150487, 0.0153634, 0.0154286, 0.0154835, 0.0155223, 0.0155518, 0.0155675", \
            "0.0153444, 0.015596, 0.0156751, 0.0157426, 0.0157949, 0.0158293, 0.0158555", \
            "0.0162502, 0.0164114, 0.0164866, 0.0165584, 0.0166213, 0.0166699, 0.0167042", \
            "0.018467, 0.0184923, 0.0185474, 0.0186133, 0.0186797, 0.018738, 0.018782", \
            "0.0234287, 0.0232513, 0.0232671, 0.023307, 0.0233613, 0.0234184, 0.0234691" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00643298, 0.00667217, 0.00676776, 0.00678853, 0.00683415, 0.00677561, 0.0069641", \
            "0.00620822, 0.00649873, 0.00654369, 0.00657844, 0.00660544, 0.00662864, 0.00664888", \
            "0.00613922, 0.00643036, 0.00648521, 0.00652878, 0.00656301, 0.00658993, 0.00661267", \
            "0.00619661, 0.00646431, 0.00653073, 0.00658637, 0.00663061, 0.00666496, 0.00669268", \
            "0.00670056, 0.00689671, 0.00696839, 0.0070346, 0.00709119, 0.00713555, 0.00717077", \
            "0.00841785, 0.00848906, 0.00854982, 0.00861717, 0.00868117, 0.00873695, 0.00878108", \
            "0.012718, 0.0126052, 0.0126343, 0.0126829, 0.0127417, 0.0128007, 0.0128528" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163563, 0.016615, 0.0166746, 0.0167136, 0.0167672, 0.0167841, 0.0168794", \
            "0.0161641, 0.0164247, 0.0164764, 0.0165279, 0.0165802, 0.0166178, 0.0166604", \
            "0.01619, 0.0164616, 0.0165256, 0.016587, 0.016642, 0.0166942, 0.0167394", \
            "0.0164663, 0.016716, 0.0167915, 0.0168626, 0.0169275, 0.0169829, 0.0170353", \
            "0.0172966, 0.0175182, 0.017595, 0.0176724, 0.0177467, 0.0178133, 0.0178715", \
            "0.0193476, 0.019516, 0.0195884, 0.0196679, 0.0197482, 0.0198241, 0.0198907", \
            "0.0239297, 0.0239974, 0.024055, 0.0241272, 0.0242077, 0.0242881, 0.0243623" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00580528, 0.00604474, 0.00613991, 0.00616308, 0.00621003, 0.00615199, 0.00634808", \
            "0.00554949, 0.00583986, 0.00589152, 0.00593239, 0.00596466, 0.00599145, 0.00601289", \
            "0.0055792, 0.00585786, 0.00592002, 0.00597115, 0.00601222, 0.00604394, 0.00607027", \
            "0.00587403, 0.00611005, 0.00618032, 0.00624232, 0.00629341, 0.00633376, 0.00636508", \
            "0.00675093, 0.00690396, 0.00697315, 0.00704106, 0.00710198, 0.00715114, 0.00718996", \
            "0.00889691, 0.00891735, 0.00897057, 0.00903412, 0.00909875, 0.00915574, 0.00920227", \
            "0.0137606, 0.0135728, 0.0135882, 0.013627, 0.01368, 0.0137367, 0.0137888" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154885, 0.0156933, 0.0158024, 0.0158182, 0.0158779, 0.0157942, 0.016043", \
            "0.0152034, 0.0154565, 0.0154958, 0.0155328, 0.0155693, 0.0155853, 0.0156063", \
            "0.0152297, 0.0154865, 0.0155386, 0.0155857, 0.0156232, 0.0156566, 0.0156808", \
            "0.0155216, 0.0157543, 0.0158193, 0.0158757, 0.0159225, 0.0159572, 0.0159884", \
            "0.0163875, 0.016587, 0.0166523, 0.0167142, 0.0167694, 0.0168151, 0.0168512", \
            "0.0185187, 0.0186587, 0.0187173, 0.0187793, 0.0188401, 0.0188941, 0.0189372", \
            "0.0233365, 0.023366, 0.0234068, 0.023459, 0.0235159, 0.0235717, 0.0236211" \
          );
        }
      }
    }
  }
  cell (livote_dfr_x1) {
    area : 67.1328;
    cell_leakage_power : 4143.93;
    leakage_power () {
      value : 362.36;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 7357.22;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 8631.5;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 4233.9;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 2719.88;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 2318.51;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3964.77;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 3273.1;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 5507.8;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 2805.81;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 4805.83;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 3746.42;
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
      capacitance : 0.0024937;
      rise_capacitance : 0.0024937;
      fall_capacitance : 0.0024937;
      max_transition : 2.5074;
      min_pulse_width_high : 0.128906;
      min_pulse_width_low : 0.125;
      internal_power () {
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0151401, 0.0148626, 0.0147688, 0.0148669, 0.0153984, 0.0168884, 0.0204518" \
          );
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0206558, 0.0204193, 0.0203531, 0.0204733, 0.0210422, 0.0225754, 0.0261824" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00165719;
      rise_capacitance : 0.00165719;
      fall_capacitance : 0.00165552;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0184687, -0.12375, -0.396836", \
            "0.128125, 0.00707178, -0.285219", \
            "0.495352, 0.395969, 0.134477" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0116577, -0.050625, -0.196094", \
            "0.111875, 0.0571797, -0.0632246", \
            "0.316914, 0.225672, 0.172984" \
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
            "0.042875, 0.15625, 0.441445", \
            "-0.046875, 0.0646016, 0.333875", \
            "-0.294609, -0.201344, 0.0436221" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00250537, 0.075, 0.218398", \
            "-0.046875, -0.00960889, 0.0905938", \
            "-0.0715625, 0.00696582, -0.0213599" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.00361149;
      rise_capacitance : 0.00361148;
      fall_capacitance : 0.00361149;
      max_transition : 2.5074;
      min_pulse_width_low : 0.117188;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0611797, -0.180625, -0.486055", \
            "0.03875, -0.07475, -0.382531", \
            "0.383828, 0.274328, -0.053249" \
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
            "0.0672813, 0.18875, 0.508359", \
            "-0.030625, 0.0848984, 0.406859", \
            "-0.361523, -0.25, 0.0556558" \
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
            "0.219558, 0.313165, 0.35947, 0.43254, 0.552345, 0.750902, 1.08139", \
            "0.254598, 0.348231, 0.394536, 0.467597, 0.587396, 0.785951, 1.11644", \
            "0.288134, 0.381766, 0.428068, 0.501131, 0.620925, 0.819478, 1.14997", \
            "0.343533, 0.437197, 0.483503, 0.556556, 0.676346, 0.874896, 1.20539", \
            "0.423682, 0.517373, 0.563703, 0.63676, 0.756546, 0.955093, 1.28558", \
            "0.53294, 0.626472, 0.672824, 0.745946, 0.865777, 1.06437, 1.39487", \
            "0.675006, 0.768005, 0.814331, 0.887505, 1.00735, 1.20592, 1.53646" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0365338, 0.120579, 0.177377, 0.276104, 0.445923, 0.732151, 1.21128", \
            "0.0367846, 0.120669, 0.177425, 0.276113, 0.445934, 0.732154, 1.21128", \
            "0.0367951, 0.120671, 0.177423, 0.276124, 0.445934, 0.732151, 1.21128", \
            "0.0367947, 0.120668, 0.177426, 0.276116, 0.445935, 0.732155, 1.21128", \
            "0.0367726, 0.120695, 0.177452, 0.27616, 0.445946, 0.732159, 1.21129", \
            "0.0365584, 0.120614, 0.1775, 0.276294, 0.446098, 0.732251, 1.21134", \
            "0.0364129, 0.120407, 0.177435, 0.276327, 0.446153, 0.732274, 1.21141" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.163987, 0.247506, 0.286658, 0.346657, 0.443003, 0.6013, 0.864371", \
            "0.19885, 0.282366, 0.321519, 0.381518, 0.477861, 0.63616, 0.899232", \
            "0.231874, 0.31532, 0.354477, 0.414483, 0.510836, 0.669141, 0.932221", \
            "0.287413, 0.370728, 0.409898, 0.469926, 0.5663, 0.724629, 0.987731", \
            "0.369304, 0.453099, 0.492366, 0.55247, 0.648902, 0.807265, 1.0704", \
            "0.481822, 0.568121, 0.607776, 0.668238, 0.764808, 0.923174, 1.18628", \
            "0.628933, 0.72211, 0.763001, 0.824583, 0.921716, 1.0802, 1.34331" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322192, 0.0984924, 0.140537, 0.212845, 0.336943, 0.547781, 0.902764", \
            "0.032422, 0.0985893, 0.140586, 0.212871, 0.336955, 0.547787, 0.902767", \
            "0.0323307, 0.0986021, 0.140577, 0.212855, 0.336944, 0.547782, 0.902768", \
            "0.0325096, 0.09861, 0.140556, 0.212852, 0.336948, 0.547785, 0.902768", \
            "0.0339483, 0.0989655, 0.140842, 0.21305, 0.337039, 0.547821, 0.902776", \
            "0.037784, 0.10066, 0.142178, 0.21405, 0.337545, 0.547888, 0.90271", \
            "0.0451887, 0.105867, 0.146661, 0.217562, 0.339668, 0.548704, 0.902817" \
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
            "0.157351, 0.243625, 0.281827, 0.340407, 0.435797, 0.593797, 0.856838", \
            "0.190636, 0.276959, 0.315175, 0.373762, 0.469158, 0.627164, 0.890209", \
            "0.22317, 0.309606, 0.347841, 0.406449, 0.50186, 0.65988, 0.922935", \
            "0.283245, 0.370201, 0.40845, 0.467066, 0.562495, 0.720534, 0.983608", \
            "0.372766, 0.465724, 0.504315, 0.563106, 0.658548, 0.816573, 1.07966", \
            "0.491505, 0.594121, 0.633257, 0.692321, 0.787866, 0.945964, 1.2091", \
            "0.640892, 0.755337, 0.794957, 0.854206, 0.949677, 1.10759, 1.37067" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0387704, 0.0979509, 0.13762, 0.208629, 0.333176, 0.545232, 0.900994", \
            "0.0389342, 0.0981443, 0.137715, 0.208681, 0.333195, 0.545239, 0.900996", \
            "0.0391908, 0.098326, 0.137837, 0.208704, 0.333197, 0.545237, 0.900998", \
            "0.0413695, 0.0988312, 0.138092, 0.208827, 0.333239, 0.545245, 0.900998", \
            "0.0505324, 0.102112, 0.139994, 0.209795, 0.333617, 0.545323, 0.901", \
            "0.0665228, 0.107649, 0.143263, 0.211714, 0.334665, 0.545893, 0.901287", \
            "0.0900855, 0.114801, 0.147259, 0.213917, 0.335698, 0.546325, 0.901664" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0352189, 0.0352736, 0.0354352, 0.0354868, 0.0355838, 0.0355109, 0.0358278", \
            "0.0349702, 0.0350817, 0.0351388, 0.035201, 0.0352608, 0.0353127, 0.0353527", \
            "0.0349847, 0.0350982, 0.0351552, 0.0352163, 0.035275, 0.0353269, 0.035367", \
            "0.035337, 0.0354537, 0.035511, 0.0355707, 0.0356284, 0.0356781, 0.0357183", \
            "0.0362031, 0.0363219, 0.0363791, 0.0364383, 0.0364939, 0.0365426, 0.0365829", \
            "0.0380725, 0.0381911, 0.0382476, 0.0383058, 0.0383606, 0.0384085, 0.0384491", \
            "0.0420258, 0.0421313, 0.0421869, 0.0422447, 0.0422987, 0.042347, 0.0423881" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315238, 0.0317923, 0.0319607, 0.0319931, 0.0320653, 0.0319485, 0.0322463", \
            "0.0311989, 0.0315204, 0.031584, 0.0316286, 0.031662, 0.0316767, 0.0316906", \
            "0.0310268, 0.0313469, 0.031412, 0.0314587, 0.03149, 0.0315091, 0.0315198", \
            "0.0310525, 0.0313454, 0.0314145, 0.0314678, 0.0315057, 0.0315274, 0.0315405", \
            "0.0315976, 0.0318368, 0.0319113, 0.031973, 0.0320183, 0.0320484, 0.032066", \
            "0.0333122, 0.0334577, 0.0335298, 0.0335973, 0.033651, 0.0336887, 0.0337129", \
            "0.037471, 0.0374516, 0.0375105, 0.0375748, 0.0376327, 0.0376769, 0.0377068" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0327519, 0.0328187, 0.03295, 0.0330113, 0.0330857, 0.0330672, 0.0332426", \
            "0.0325157, 0.0325839, 0.032657, 0.0327265, 0.032787, 0.0328425, 0.0328786", \
            "0.0325039, 0.032541, 0.0326123, 0.0326851, 0.0327481, 0.0328034, 0.032849", \
            "0.032791, 0.0327092, 0.0327664, 0.032836, 0.0329042, 0.0329676, 0.0330191", \
            "0.034073, 0.0337608, 0.033781, 0.0338287, 0.0338897, 0.0339513, 0.0340064", \
            "0.0373892, 0.0367273, 0.03668, 0.0366737, 0.0367017, 0.0367459, 0.0367957", \
            "0.0444357, 0.0432974, 0.0431457, 0.0430478, 0.0430037, 0.0430018, 0.0430258" \
          );
        }
      }
    }
  }
}
