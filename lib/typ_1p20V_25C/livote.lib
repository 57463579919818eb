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
      capacitance : 0.00665397;
      rise_capacitance : 0.00665397;
      fall_capacitance : 0.00658547;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0060889;
      rise_capacitance : 0.0060889;
      fall_capacitance : 0.00604942;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00543638;
      rise_capacitance : 0.00543638;
      fall_capacitance : 0.00534346;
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
            "0.103253, 0.17623, 0.220049, 0.291653, 0.411003, 0.609533, 0.940114", \
            "0.132968, 0.205791, 0.24962, 0.321258, 0.440651, 0.63916, 0.969686", \
            "0.163398, 0.236144, 0.279966, 0.351614, 0.470878, 0.669155, 0.999651", \
            "0.213097, 0.289273, 0.333192, 0.404914, 0.524446, 0.723285, 1.05413", \
            "0.281576, 0.364874, 0.409207, 0.481322, 0.601334, 0.800207, 1.1312", \
            "0.372644, 0.469693, 0.514737, 0.586642, 0.70641, 0.905849, 1.23732", \
            "0.493511, 0.612988, 0.661304, 0.734183, 0.853891, 1.053, 1.38431" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246523, 0.107604, 0.168589, 0.270979, 0.443366, 0.731023, 1.21055", \
            "0.0249675, 0.10764, 0.168631, 0.270939, 0.44342, 0.730954, 1.2104", \
            "0.0254237, 0.107706, 0.168604, 0.271039, 0.443482, 0.730987, 1.21053", \
            "0.0305684, 0.109483, 0.169548, 0.271327, 0.443496, 0.731303, 1.21059", \
            "0.039447, 0.113502, 0.172296, 0.273374, 0.444904, 0.73199, 1.21091", \
            "0.052342, 0.122595, 0.177312, 0.275593, 0.446518, 0.733577, 1.21233", \
            "0.0703249, 0.142711, 0.191281, 0.283295, 0.449847, 0.735637, 1.21461" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.129366, 0.200147, 0.237125, 0.295277, 0.390802, 0.54912, 0.812475", \
            "0.1552, 0.225911, 0.262896, 0.32103, 0.416523, 0.574815, 0.838149", \
            "0.183438, 0.254025, 0.29105, 0.349276, 0.444869, 0.603171, 0.866494", \
            "0.233076, 0.306867, 0.344163, 0.40252, 0.498194, 0.656676, 0.920248", \
            "0.299918, 0.381123, 0.419647, 0.47914, 0.575979, 0.734671, 0.998428", \
            "0.385755, 0.479987, 0.520289, 0.580446, 0.677167, 0.836755, 1.10203", \
            "0.495393, 0.609712, 0.654391, 0.717268, 0.814843, 0.974329, 1.23875" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272825, 0.0904638, 0.133817, 0.207569, 0.333882, 0.546759, 0.902707", \
            "0.0274109, 0.09054, 0.133878, 0.207721, 0.333983, 0.546788, 0.902675", \
            "0.0275501, 0.090639, 0.13393, 0.207659, 0.334038, 0.546995, 0.902812", \
            "0.0319827, 0.0927922, 0.135202, 0.208185, 0.334289, 0.547214, 0.903124", \
            "0.0405368, 0.0989783, 0.140457, 0.212689, 0.337237, 0.548756, 0.903464", \
            "0.0531234, 0.110099, 0.148491, 0.217528, 0.340511, 0.552224, 0.906847", \
            "0.0707714, 0.131093, 0.165732, 0.229296, 0.347184, 0.554811, 0.909123" \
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
            "0.0962588, 0.171601, 0.215482, 0.287002, 0.406236, 0.604651, 0.935125", \
            "0.125859, 0.200944, 0.244863, 0.31645, 0.435734, 0.634099, 0.964529", \
            "0.155534, 0.230859, 0.274766, 0.346331, 0.465592, 0.663891, 0.994296", \
            "0.200337, 0.280948, 0.32524, 0.396884, 0.516353, 0.715111, 1.04586", \
            "0.262606, 0.35056, 0.395681, 0.468201, 0.588528, 0.787346, 1.11812", \
            "0.344637, 0.446348, 0.493079, 0.565713, 0.685706, 0.885547, 1.21726", \
            "0.450153, 0.574715, 0.626642, 0.701855, 0.822382, 1.02172, 1.3534" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260548, 0.108398, 0.168846, 0.270844, 0.443081, 0.730733, 1.21028", \
            "0.0259854, 0.108418, 0.16885, 0.270891, 0.443089, 0.730667, 1.21017", \
            "0.0273501, 0.108574, 0.168935, 0.270815, 0.443037, 0.730773, 1.21027", \
            "0.031966, 0.111748, 0.170727, 0.271443, 0.443252, 0.730966, 1.21043", \
            "0.0401522, 0.117338, 0.174914, 0.274925, 0.445485, 0.731867, 1.21022", \
            "0.0531377, 0.128237, 0.182122, 0.278432, 0.447878, 0.734741, 1.21312", \
            "0.072374, 0.15078, 0.200047, 0.290231, 0.453296, 0.737092, 1.21585" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11608, 0.191866, 0.231045, 0.290753, 0.386963, 0.545459, 0.808925", \
            "0.142976, 0.218343, 0.257474, 0.317115, 0.413185, 0.571529, 0.834858", \
            "0.171657, 0.246772, 0.285966, 0.345656, 0.441814, 0.600045, 0.863307", \
            "0.216424, 0.297078, 0.336213, 0.396362, 0.492736, 0.651205, 0.91466", \
            "0.277425, 0.36452, 0.405609, 0.468226, 0.56698, 0.726123, 0.989739", \
            "0.356098, 0.454624, 0.499016, 0.563946, 0.663393, 0.824327, 1.0907", \
            "0.455265, 0.573591, 0.624428, 0.695284, 0.79823, 0.959703, 1.22504" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0293911, 0.0972715, 0.139458, 0.21117, 0.335216, 0.546521, 0.901906", \
            "0.0293088, 0.0973351, 0.139574, 0.21131, 0.335329, 0.546529, 0.901815", \
            "0.0296039, 0.0976335, 0.139713, 0.211422, 0.335437, 0.546735, 0.901937", \
            "0.0338247, 0.0980059, 0.143259, 0.213186, 0.336007, 0.546977, 0.902167", \
            "0.0412934, 0.105625, 0.152369, 0.221738, 0.342124, 0.549996, 0.902905", \
            "0.0538424, 0.116988, 0.164831, 0.230631, 0.348807, 0.556762, 0.908121", \
            "0.0726474, 0.138341, 0.188671, 0.250521, 0.361723, 0.562154, 0.912229" \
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
            "0.102167, 0.175091, 0.218894, 0.29049, 0.409833, 0.608349, 0.93891", \
            "0.131251, 0.204111, 0.247934, 0.319603, 0.439032, 0.637527, 0.968073", \
            "0.158691, 0.231558, 0.275384, 0.346998, 0.466314, 0.664659, 0.995166", \
            "0.204181, 0.279878, 0.323827, 0.395539, 0.515105, 0.714025, 1.04479", \
            "0.270174, 0.352146, 0.396471, 0.46837, 0.588033, 0.786977, 1.11786", \
            "0.360197, 0.454475, 0.499796, 0.571844, 0.691482, 0.890514, 1.22149", \
            "0.48188, 0.596897, 0.645417, 0.718809, 0.838787, 1.0379, 1.36893" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246478, 0.1076, 0.168563, 0.270939, 0.443319, 0.730962, 1.21047", \
            "0.0247255, 0.107638, 0.168612, 0.270985, 0.443419, 0.730947, 1.21047", \
            "0.0253422, 0.107703, 0.168657, 0.270943, 0.443376, 0.731077, 1.21057", \
            "0.0289445, 0.109113, 0.169319, 0.271272, 0.443562, 0.731306, 1.21076", \
            "0.0360663, 0.112772, 0.171596, 0.272621, 0.444262, 0.731509, 1.21062", \
            "0.0475108, 0.121101, 0.176711, 0.275178, 0.445484, 0.73271, 1.2117", \
            "0.0639623, 0.139041, 0.189649, 0.282865, 0.449423, 0.734551, 1.21343" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127451, 0.198839, 0.236927, 0.295824, 0.391677, 0.550126, 0.813597", \
            "0.152967, 0.22425, 0.262383, 0.321338, 0.41722, 0.575687, 0.83919", \
            "0.17692, 0.248052, 0.28623, 0.345222, 0.441195, 0.599677, 0.863177", \
            "0.217679, 0.29141, 0.329572, 0.388823, 0.484924, 0.643649, 0.907338", \
            "0.275819, 0.35613, 0.394793, 0.455205, 0.552059, 0.711082, 0.974913", \
            "0.353897, 0.44563, 0.486225, 0.54816, 0.645789, 0.805131, 1.06948", \
            "0.454463, 0.564598, 0.609472, 0.675453, 0.775679, 0.935976, 1.20033" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272581, 0.0939613, 0.136526, 0.209132, 0.334317, 0.546482, 0.90221", \
            "0.0274121, 0.0940416, 0.13662, 0.209322, 0.334436, 0.54654, 0.902195", \
            "0.02763, 0.0942196, 0.136732, 0.209383, 0.33457, 0.546765, 0.902348", \
            "0.0309671, 0.0925869, 0.138389, 0.210154, 0.334958, 0.546741, 0.902392", \
            "0.0372122, 0.098105, 0.144043, 0.214403, 0.337527, 0.548199, 0.902985", \
            "0.0476631, 0.108184, 0.147729, 0.221687, 0.34204, 0.550727, 0.904873", \
            "0.0631996, 0.126844, 0.163898, 0.237059, 0.352175, 0.556261, 0.907602" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00616673, 0.00650175, 0.00661399, 0.00669107, 0.00675643, 0.00681347, 0.00681013", \
            "0.00575718, 0.00607476, 0.00618899, 0.0067342, 0.00640331, 0.00525048, 0.00776641", \
            "0.00563582, 0.00588995, 0.00600169, 0.00625026, 0.00599835, 0.00641704, 0.00622325", \
            "0.00574281, 0.00589224, 0.00597332, 0.00604393, 0.00611349, 0.00579388, 0.0055911", \
            "0.00641765, 0.00641798, 0.00648011, 0.00655724, 0.00666332, 0.006817, 0.0067967", \
            "0.00829513, 0.00808209, 0.00810735, 0.00815822, 0.00824553, 0.00832587, 0.00856332", \
            "0.0126714, 0.0121338, 0.0121008, 0.0121036, 0.01215, 0.0122231, 0.0123321" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185874, 0.0189566, 0.0190665, 0.019147, 0.019243, 0.0192878, 0.0194924", \
            "0.0182673, 0.0185998, 0.0187131, 0.0189608, 0.0188535, 0.0185263, 0.0192557", \
            "0.0182054, 0.0184944, 0.0186276, 0.0188025, 0.0186649, 0.0188106, 0.0188217", \
            "0.0184341, 0.018603, 0.0187168, 0.018873, 0.0189043, 0.0190823, 0.0191692", \
            "0.0192191, 0.0192262, 0.0193109, 0.0194254, 0.0194985, 0.0196402, 0.0196631", \
            "0.0211736, 0.0209444, 0.0209928, 0.0210732, 0.0211552, 0.0212743, 0.0213789", \
            "0.0255572, 0.0249756, 0.0249656, 0.025002, 0.0250602, 0.0251564, 0.0252478" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00579739, 0.00612785, 0.00625195, 0.00630383, 0.00634618, 0.00637477, 0.0064742", \
            "0.00533072, 0.00565536, 0.00578988, 0.00608681, 0.00594566, 0.00549669, 0.00676468", \
            "0.00520008, 0.00545528, 0.00554914, 0.00572207, 0.00553902, 0.00581545, 0.00568803", \
            "0.00531146, 0.00545961, 0.00553714, 0.00561171, 0.00570295, 0.00537465, 0.00532885", \
            "0.0059959, 0.00599439, 0.00605217, 0.00612307, 0.00620093, 0.00625199, 0.0061794", \
            "0.00788666, 0.00766806, 0.00768939, 0.00773568, 0.0078157, 0.00788427, 0.00791454", \
            "0.0123402, 0.0117823, 0.0117446, 0.0117412, 0.0117725, 0.011831, 0.0118617" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0164293, 0.0163115, 0.016395, 0.0164483, 0.0165099, 0.0165358, 0.0166818", \
            "0.0160888, 0.0159154, 0.0160179, 0.0159986, 0.0160531, 0.016927, 0.0155662", \
            "0.0160639, 0.0158702, 0.0159619, 0.0160066, 0.0160209, 0.0161308, 0.0161023", \
            "0.0163227, 0.0164738, 0.0161575, 0.0162733, 0.0162654, 0.0164664, 0.0163892", \
            "0.0171491, 0.0171399, 0.0168657, 0.0169458, 0.0169819, 0.0170653, 0.0170891", \
            "0.0191632, 0.018913, 0.0186947, 0.0187377, 0.0187814, 0.0188715, 0.0188699", \
            "0.0236968, 0.0230748, 0.022922, 0.0229058, 0.0229147, 0.0229491, 0.0229996" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00555379, 0.00591868, 0.00597908, 0.00607713, 0.00615727, 0.00624309, 0.00596294", \
            "0.00532994, 0.00565071, 0.00576792, 0.00634583, 0.00594092, 0.00505673, 0.00704883", \
            "0.00525967, 0.00553638, 0.005641, 0.00586428, 0.00565061, 0.00590136, 0.00575888", \
            "0.00530512, 0.00549669, 0.00558062, 0.00565163, 0.00574677, 0.00536616, 0.0052531", \
            "0.00573163, 0.00579364, 0.00586371, 0.00594254, 0.00604231, 0.00610863, 0.00598749", \
            "0.00720907, 0.0070761, 0.00711351, 0.007172, 0.00726734, 0.00732438, 0.0074941", \
            "0.0110276, 0.0106057, 0.0105912, 0.0106083, 0.0106687, 0.0107441, 0.0108426" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183975, 0.0183861, 0.0184228, 0.0185332, 0.018651, 0.0187408, 0.0184956", \
            "0.0183126, 0.018202, 0.018319, 0.0187974, 0.0184306, 0.0176782, 0.0194372", \
            "0.0182768, 0.0181356, 0.0182622, 0.0184027, 0.018421, 0.0185058, 0.0184961", \
            "0.0183759, 0.0185987, 0.018273, 0.0184222, 0.0184302, 0.0186787, 0.0186895", \
            "0.0188811, 0.018967, 0.0186607, 0.0187715, 0.018816, 0.018936, 0.0189558", \
            "0.0204913, 0.0203672, 0.0204277, 0.0201895, 0.0202483, 0.0203637, 0.0203756", \
            "0.0244212, 0.0239904, 0.0240012, 0.0238324, 0.0238737, 0.0239416, 0.0240245" \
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
      capacitance : 0.00655455;
      rise_capacitance : 0.00641466;
      fall_capacitance : 0.00655455;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0052948;
      rise_capacitance : 0.0052948;
      fall_capacitance : 0.00519699;
      max_transition : 2.5074;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.00580669;
      rise_capacitance : 0.00580669;
      fall_capacitance : 0.00575816;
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
            "0.0852739, 0.153075, 0.196384, 0.267597, 0.386612, 0.584838, 0.915132", \
            "0.114972, 0.182722, 0.226101, 0.297331, 0.416331, 0.61456, 0.944854", \
            "0.142626, 0.211079, 0.254518, 0.325872, 0.44502, 0.643228, 0.973489", \
            "0.183076, 0.254375, 0.298262, 0.369621, 0.488865, 0.68734, 1.01853", \
            "0.238623, 0.315317, 0.359172, 0.430927, 0.550788, 0.749341, 1.07985", \
            "0.313323, 0.401871, 0.446347, 0.517906, 0.63729, 0.836217, 1.16746", \
            "0.414762, 0.524881, 0.572939, 0.645925, 0.765839, 0.964809, 1.29567" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0286904, 0.113458, 0.174982, 0.277695, 0.450221, 0.737922, 1.21746", \
            "0.0291618, 0.113497, 0.175003, 0.277818, 0.450322, 0.737965, 1.2175", \
            "0.0314861, 0.113797, 0.175136, 0.27781, 0.450395, 0.738098, 1.21752", \
            "0.0372456, 0.116204, 0.176604, 0.278459, 0.450489, 0.738245, 1.21786", \
            "0.047354, 0.119918, 0.178921, 0.280405, 0.452034, 0.739088, 1.21791", \
            "0.0625288, 0.129416, 0.184275, 0.2826, 0.453539, 0.740823, 1.21959", \
            "0.0846198, 0.152239, 0.200846, 0.292554, 0.458638, 0.743387, 1.22174" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0889237, 0.22378, 0.316546, 0.469825, 0.726362, 1.15381, 1.86608", \
            "0.11929, 0.254689, 0.347758, 0.50112, 0.75748, 1.18484, 1.89708", \
            "0.143765, 0.280013, 0.373199, 0.526812, 0.78358, 1.21109, 1.92325", \
            "0.178935, 0.315983, 0.409089, 0.562717, 0.81957, 1.24737, 1.95991", \
            "0.22461, 0.363015, 0.456323, 0.610147, 0.866874, 1.29463, 2.00717", \
            "0.279761, 0.423777, 0.516547, 0.670074, 0.92713, 1.3549, 2.0673", \
            "0.340215, 0.499674, 0.592787, 0.746216, 1.00281, 1.43046, 2.14317" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0429689, 0.218791, 0.341406, 0.544176, 0.883693, 1.44955, 2.39264", \
            "0.0430805, 0.219465, 0.342127, 0.54493, 0.88445, 1.45027, 2.39266", \
            "0.0460032, 0.219475, 0.342126, 0.54493, 0.884493, 1.45038, 2.39342", \
            "0.0500146, 0.220283, 0.34246, 0.544942, 0.884461, 1.45046, 2.39349", \
            "0.05792, 0.221725, 0.343691, 0.545893, 0.884846, 1.45048, 2.39351", \
            "0.0715743, 0.225129, 0.345151, 0.547135, 0.886132, 1.45141, 2.3938", \
            "0.092719, 0.237707, 0.352276, 0.550753, 0.888232, 1.45294, 2.39513" \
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
            "0.0926158, 0.159486, 0.202821, 0.274082, 0.393152, 0.591425, 0.921757", \
            "0.121427, 0.188346, 0.231732, 0.303052, 0.422151, 0.620403, 0.950747", \
            "0.147112, 0.214389, 0.257794, 0.329163, 0.448352, 0.64664, 0.976954", \
            "0.18682, 0.256237, 0.299854, 0.371196, 0.490458, 0.688992, 1.01966", \
            "0.243091, 0.316713, 0.360541, 0.432078, 0.551491, 0.749993, 1.08055", \
            "0.320337, 0.403399, 0.448073, 0.519773, 0.639046, 0.837572, 1.16826", \
            "0.426823, 0.527876, 0.575842, 0.649323, 0.769532, 0.968525, 1.29911" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314683, 0.116908, 0.178547, 0.281343, 0.453951, 0.741747, 1.22139", \
            "0.0317001, 0.116937, 0.178583, 0.281349, 0.454031, 0.741809, 1.22142", \
            "0.0330407, 0.117111, 0.178621, 0.281369, 0.454154, 0.741976, 1.2215", \
            "0.0369923, 0.11871, 0.179515, 0.281794, 0.454197, 0.742032, 1.22181", \
            "0.0447198, 0.122174, 0.181601, 0.282972, 0.454926, 0.74242, 1.22184", \
            "0.058066, 0.130609, 0.186752, 0.285593, 0.456229, 0.74344, 1.22252", \
            "0.0776033, 0.1502, 0.201569, 0.295179, 0.46159, 0.746343, 1.22435" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0983038, 0.234296, 0.327224, 0.480605, 0.737192, 1.16464, 1.87688", \
            "0.131006, 0.267014, 0.360093, 0.513578, 0.770113, 1.19761, 1.90989", \
            "0.158235, 0.294388, 0.38756, 0.541239, 0.798214, 1.22576, 1.93806", \
            "0.196834, 0.333842, 0.427045, 0.580771, 0.837829, 1.2661, 1.97959", \
            "0.247739, 0.386363, 0.479727, 0.633569, 0.890564, 1.31868, 2.0318", \
            "0.310726, 0.453764, 0.547045, 0.70089, 0.958091, 1.38616, 2.09902", \
            "0.383731, 0.53761, 0.631229, 0.785163, 1.04232, 1.47044, 2.18342" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0437815, 0.218932, 0.34151, 0.544272, 0.883785, 1.44964, 2.39273", \
            "0.0439792, 0.218952, 0.341526, 0.544338, 0.883808, 1.44967, 2.39274", \
            "0.0446259, 0.218965, 0.341553, 0.544325, 0.883857, 1.44974, 2.39275", \
            "0.0470137, 0.21933, 0.341679, 0.544341, 0.883905, 1.44979, 2.39299", \
            "0.0518795, 0.220205, 0.342293, 0.544758, 0.884062, 1.44978, 2.39298", \
            "0.0613856, 0.222173, 0.343163, 0.545433, 0.884698, 1.45034, 2.3931", \
            "0.077408, 0.228668, 0.346511, 0.546955, 0.885662, 1.45106, 2.39373" \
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
            "0.0876073, 0.154485, 0.197825, 0.269091, 0.388164, 0.58644, 0.916774", \
            "0.117833, 0.184763, 0.228153, 0.299413, 0.418444, 0.616711, 0.94705", \
            "0.145821, 0.213182, 0.256616, 0.327998, 0.447194, 0.645412, 0.975722", \
            "0.187193, 0.256732, 0.300453, 0.371799, 0.491069, 0.689578, 1.0208", \
            "0.244401, 0.318217, 0.361954, 0.43356, 0.553208, 0.751735, 1.08226", \
            "0.321516, 0.405452, 0.44973, 0.521173, 0.640424, 0.839174, 1.17018", \
            "0.426016, 0.529534, 0.577087, 0.649916, 0.76973, 0.968594, 1.29927" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314629, 0.116925, 0.178545, 0.281341, 0.453948, 0.741746, 1.22139", \
            "0.0317695, 0.116965, 0.178606, 0.281444, 0.454062, 0.74178, 1.22143", \
            "0.0336448, 0.117202, 0.178678, 0.281388, 0.454153, 0.741963, 1.22149", \
            "0.0388189, 0.119214, 0.179868, 0.282015, 0.454224, 0.742019, 1.22182", \
            "0.0481328, 0.12272, 0.182014, 0.283535, 0.455436, 0.742754, 1.22186", \
            "0.0626896, 0.131714, 0.187102, 0.285796, 0.45664, 0.74413, 1.22304", \
            "0.0841927, 0.153468, 0.203009, 0.295453, 0.461653, 0.746716, 1.22507" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0938176, 0.229848, 0.322751, 0.476103, 0.732656, 1.16007, 1.87228", \
            "0.125793, 0.261914, 0.354975, 0.508397, 0.764862, 1.19234, 1.9046", \
            "0.151071, 0.287362, 0.380537, 0.534207, 0.791257, 1.21916, 1.93144", \
            "0.186204, 0.323389, 0.416594, 0.5703, 0.827303, 1.25562, 1.96846", \
            "0.232001, 0.370859, 0.464235, 0.618097, 0.875072, 1.30307, 2.01603", \
            "0.287762, 0.431695, 0.524971, 0.678796, 0.935983, 1.36402, 2.07671", \
            "0.349437, 0.506514, 0.600417, 0.75448, 1.01163, 1.43969, 2.15265" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0438688, 0.219474, 0.342093, 0.544871, 0.88439, 1.45025, 2.39334", \
            "0.0440531, 0.219498, 0.34213, 0.544933, 0.884447, 1.45028, 2.39336", \
            "0.0450345, 0.219501, 0.34213, 0.544934, 0.884518, 1.45039, 2.39341", \
            "0.0474236, 0.219879, 0.342283, 0.544908, 0.884499, 1.45047, 2.39357", \
            "0.0526921, 0.220687, 0.34283, 0.545355, 0.8847, 1.45046, 2.39344", \
            "0.06319, 0.222829, 0.343662, 0.545876, 0.885209, 1.45076, 2.39359", \
            "0.0811509, 0.231076, 0.348088, 0.547922, 0.88625, 1.4516, 2.39424" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00535585, 0.0058637, 0.00584622, 0.00593094, 0.00599692, 0.00608731, 0.00553621", \
            "0.00499407, 0.00543309, 0.0055254, 0.00579041, 0.0056239, 0.0050264, 0.00655839", \
            "0.0049904, 0.00540259, 0.00548335, 0.0055319, 0.00542331, 0.00529975, 0.00532192", \
            "0.00526574, 0.0056109, 0.00571283, 0.00579231, 0.00591328, 0.00576839, 0.00622773", \
            "0.00613077, 0.00636408, 0.00646557, 0.00656713, 0.00666572, 0.00667717, 0.00660312", \
            "0.00826746, 0.00833721, 0.00842306, 0.00851886, 0.00863232, 0.00874261, 0.00866448", \
            "0.0131232, 0.0129458, 0.0129944, 0.013071, 0.0131741, 0.0132739, 0.0133247" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0169645, 0.0173222, 0.0171504, 0.0172411, 0.0173295, 0.0174104, 0.0166173", \
            "0.0167237, 0.0153807, 0.0154872, 0.0158352, 0.0155341, 0.0147452, 0.0176452", \
            "0.0150487, 0.0153634, 0.0154464, 0.0155717, 0.0155889, 0.0157887, 0.0157826", \
            "0.0153444, 0.015596, 0.0156847, 0.0157928, 0.0157679, 0.0159065, 0.0158013", \
            "0.0162502, 0.0164114, 0.0164912, 0.0165828, 0.0166078, 0.0167135, 0.0167576", \
            "0.018467, 0.0184923, 0.0185509, 0.0186265, 0.0186759, 0.0187488, 0.0188145", \
            "0.0234287, 0.0232513, 0.0232692, 0.0233155, 0.0233607, 0.0234324, 0.0234607" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00641646, 0.00673868, 0.00672075, 0.00678123, 0.00682875, 0.00689634, 0.00645885", \
            "0.00620822, 0.00649873, 0.00657008, 0.00675252, 0.0066043, 0.00606562, 0.00742861", \
            "0.00613922, 0.00643036, 0.0064751, 0.00649214, 0.0063949, 0.00613634, 0.00614859", \
            "0.00619661, 0.00646431, 0.00653001, 0.00657835, 0.00668934, 0.00656884, 0.00697005", \
            "0.00670056, 0.00689671, 0.00696672, 0.00703293, 0.00709802, 0.00713779, 0.00705676", \
            "0.00841785, 0.00848906, 0.00854836, 0.00861084, 0.00868892, 0.00877338, 0.00869403", \
            "0.012718, 0.0126052, 0.0126332, 0.0126785, 0.0127468, 0.0128122, 0.0128371" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163212, 0.0166651, 0.0166371, 0.0167127, 0.0167987, 0.0168699, 0.0164897", \
            "0.0161641, 0.0164247, 0.0165334, 0.0168415, 0.0165615, 0.015709, 0.0178153", \
            "0.01619, 0.0164616, 0.0165537, 0.0167085, 0.0167111, 0.0169526, 0.0169708", \
            "0.0164663, 0.016716, 0.016804, 0.016919, 0.0168622, 0.0171997, 0.0171586", \
            "0.0172966, 0.0175182, 0.0176012, 0.0176946, 0.0177538, 0.0178559, 0.0180126", \
            "0.0193476, 0.019516, 0.0195912, 0.0196841, 0.0197468, 0.0198513, 0.0198877", \
            "0.0239297, 0.0239974, 0.024057, 0.0241359, 0.0242024, 0.0243062, 0.0243552" \
          );
        }
      }
      internal_power () {
        related_pin : "C";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00579663, 0.00609561, 0.00610097, 0.00615257, 0.00619407, 0.0062495, 0.00594082", \
            "0.00554949, 0.00583986, 0.0059052, 0.00614724, 0.0059637, 0.00541282, 0.00680594", \
            "0.0055792, 0.00585786, 0.00590983, 0.00593139, 0.00582034, 0.0056654, 0.00567923", \
            "0.00587403, 0.00611005, 0.00617943, 0.00623026, 0.00633301, 0.0061967, 0.00666009", \
            "0.00675093, 0.00690396, 0.0069715, 0.00703992, 0.00711226, 0.00710491, 0.00702268", \
            "0.00889691, 0.00891735, 0.00896919, 0.00902801, 0.00910758, 0.00918894, 0.00908902", \
            "0.0137606, 0.0135728, 0.0135872, 0.0136228, 0.0136851, 0.0137482, 0.0137672" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154252, 0.0158076, 0.015723, 0.0157973, 0.0158759, 0.0159366, 0.0153815", \
            "0.0152034, 0.0154565, 0.0155374, 0.0158367, 0.0155556, 0.0148452, 0.0164731", \
            "0.0152297, 0.0154865, 0.0155557, 0.0156674, 0.0157418, 0.0159783, 0.0159831", \
            "0.0155216, 0.0157543, 0.0158278, 0.0159166, 0.0158885, 0.0161022, 0.0160337", \
            "0.0163875, 0.016587, 0.016659, 0.0167444, 0.0167679, 0.0168185, 0.0169207", \
            "0.0185187, 0.0186587, 0.0187203, 0.0187926, 0.018829, 0.018874, 0.0189392", \
            "0.0233365, 0.023366, 0.0234091, 0.0234673, 0.0235168, 0.0235679, 0.0235817" \
          );
        }
      }
    }
  }
  cell (livote_dfr_x1) {
    area : 67.1328;
    cell_leakage_power : 433.615;
    leakage_power () {
      value : 362.362;
      when : "!CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 356.991;
      when : "!CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 434.155;
      when : "CLK&D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 378.921;
      when : "CLK&!D&!RESET_B&!Q";
    }
    leakage_power () {
      value : 411.984;
      when : "CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 467.218;
      when : "CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 506.575;
      when : "!CLK&D&RESET_B&!Q";
    }
    leakage_power () {
      value : 395.424;
      when : "!CLK&!D&RESET_B&!Q";
    }
    leakage_power () {
      value : 459.785;
      when : "CLK&D&RESET_B&Q";
    }
    leakage_power () {
      value : 515.182;
      when : "CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 457.129;
      when : "!CLK&!D&RESET_B&Q";
    }
    leakage_power () {
      value : 457.649;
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
      capacitance : 0.00249239;
      rise_capacitance : 0.00249239;
      fall_capacitance : 0.00249239;
      max_transition : 2.5074;
      min_pulse_width_high : 0.124718;
      min_pulse_width_low : 0.133734;
      internal_power () {
        rise_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0151162, 0.0148626, 0.0147688, 0.0148669, 0.0153978, 0.0168884, 0.0204519" \
          );
        }
        fall_power (PASSIVE_POWER_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0206385, 0.0204225, 0.0203528, 0.0204723, 0.0210417, 0.0225751, 0.0261822" \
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
            "-0.0220372, -0.132611, -0.417643", \
            "0.124256, 0.00907701, -0.297231", \
            "0.495118, 0.384993, 0.125683" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "0.0113204, -0.0546093, -0.200964", \
            "0.105428, 0.0537209, -0.0620811", \
            "0.305524, 0.219518, 0.159817" \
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
            "0.0392911, 0.152784, 0.431185", \
            "-0.0489444, 0.0494219, 0.320455", \
            "-0.291982, -0.222421, 0.0333488" \
          );
        }
        fall_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.00211833, 0.0694027, 0.217215", \
            "-0.0516341, -0.0136953, 0.0853058", \
            "-0.056343, -0.0104959, -0.024058" \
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
      min_pulse_width_low : 0.113449;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
            "-0.0645969, -0.183715, -0.504314", \
            "0.0354959, -0.0832896, -0.401742", \
            "0.378653, 0.263064, -0.0554581" \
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
            "0.0657472, 0.18506, 0.507023", \
            "-0.0354959, 0.0848291, 0.401742", \
            "-0.375945, -0.260161, 0.0554581" \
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
            "0.219516, 0.313132, 0.359437, 0.432503, 0.552307, 0.750864, 1.08136", \
            "0.254598, 0.348231, 0.394594, 0.467795, 0.587638, 0.786197, 1.11664", \
            "0.288134, 0.381766, 0.428125, 0.501296, 0.621296, 0.819496, 1.14991", \
            "0.343533, 0.437197, 0.483584, 0.556858, 0.677209, 0.877538, 1.21011", \
            "0.423682, 0.517373, 0.563769, 0.637003, 0.757188, 0.956694, 1.28921", \
            "0.53294, 0.626472, 0.672883, 0.746157, 0.866329, 1.06571, 1.39748", \
            "0.675006, 0.768005, 0.81438, 0.887686, 1.00779, 1.20706, 1.53846" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0365837, 0.120595, 0.177393, 0.276106, 0.445927, 0.732153, 1.21128", \
            "0.0367846, 0.120669, 0.177509, 0.276223, 0.446003, 0.732204, 1.21128", \
            "0.0367951, 0.120671, 0.177513, 0.276167, 0.446092, 0.732284, 1.21096", \
            "0.0367947, 0.120668, 0.177463, 0.276209, 0.446006, 0.732295, 1.21141", \
            "0.0367726, 0.120695, 0.17751, 0.276305, 0.446137, 0.732334, 1.2117", \
            "0.0365584, 0.120614, 0.177595, 0.276394, 0.446291, 0.732564, 1.21166", \
            "0.0364129, 0.120407, 0.177524, 0.276427, 0.446333, 0.732548, 1.21164" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.163941, 0.247482, 0.286644, 0.346657, 0.443029, 0.601359, 0.864473", \
            "0.198851, 0.282381, 0.321548, 0.38153, 0.477826, 0.636125, 0.899241", \
            "0.231874, 0.315331, 0.354517, 0.414578, 0.511009, 0.668969, 0.932045", \
            "0.287413, 0.370733, 0.409941, 0.47007, 0.566616, 0.725211, 0.988862", \
            "0.369303, 0.453095, 0.492394, 0.552576, 0.649221, 0.808062, 1.072", \
            "0.481821, 0.568109, 0.607782, 0.668303, 0.765022, 0.923761, 1.18722", \
            "0.628932, 0.72209, 0.762986, 0.824606, 0.921815, 1.08065, 1.34373" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322788, 0.0985226, 0.140552, 0.212852, 0.336945, 0.547784, 0.902764", \
            "0.0324222, 0.0985907, 0.140703, 0.213008, 0.337121, 0.54783, 0.902757", \
            "0.0323308, 0.0986037, 0.140702, 0.212937, 0.337126, 0.547943, 0.902905", \
            "0.0325097, 0.0986109, 0.140645, 0.213007, 0.337227, 0.548145, 0.903261", \
            "0.0339484, 0.0989661, 0.14096, 0.213233, 0.337263, 0.548259, 0.903096", \
            "0.0377841, 0.10066, 0.142297, 0.214129, 0.337709, 0.548238, 0.902925", \
            "0.0451887, 0.105868, 0.14673, 0.217712, 0.340037, 0.549074, 0.90297" \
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
            "0.15729, 0.243576, 0.281778, 0.340355, 0.435744, 0.593744, 0.856785", \
            "0.190631, 0.276954, 0.315153, 0.373667, 0.468966, 0.62695, 0.88998", \
            "0.223162, 0.309598, 0.347852, 0.406495, 0.501917, 0.660029, 0.923057", \
            "0.283229, 0.370186, 0.408468, 0.467175, 0.562706, 0.720917, 0.984377", \
            "0.372728, 0.465687, 0.504307, 0.563158, 0.658717, 0.81692, 1.07981", \
            "0.491423, 0.59403, 0.63319, 0.692299, 0.787919, 0.946014, 1.20949", \
            "0.640715, 0.755136, 0.794779, 0.854066, 0.949531, 1.10729, 1.37034" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0388254, 0.0979919, 0.137643, 0.208634, 0.33318, 0.545232, 0.900995", \
            "0.0389328, 0.0981432, 0.137804, 0.208894, 0.33328, 0.545275, 0.901022", \
            "0.0391903, 0.0983243, 0.137937, 0.20888, 0.333458, 0.545535, 0.901118", \
            "0.0413687, 0.0988274, 0.138146, 0.208936, 0.333468, 0.545531, 0.901552", \
            "0.050526, 0.102105, 0.140097, 0.210042, 0.333924, 0.545779, 0.901479", \
            "0.066512, 0.107632, 0.143414, 0.21196, 0.334875, 0.54618, 0.90184", \
            "0.090059, 0.114771, 0.147427, 0.214181, 0.335976, 0.546783, 0.902211" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0352, 0.0353758, 0.0353652, 0.0354613, 0.035545, 0.0356384, 0.0352786", \
            "0.0349702, 0.0350817, 0.0351391, 0.03525, 0.0352799, 0.0336353, 0.037758", \
            "0.0349847, 0.0350982, 0.0351862, 0.0355361, 0.0350173, 0.0346632, 0.0350858", \
            "0.035337, 0.0354537, 0.035571, 0.0357422, 0.0364094, 0.0324292, 0.0361219", \
            "0.0362031, 0.0363219, 0.0363936, 0.0364885, 0.0365002, 0.0369012, 0.0355707", \
            "0.0380725, 0.0381911, 0.0382506, 0.0383085, 0.0384979, 0.0384278, 0.0390874", \
            "0.0420258, 0.0421313, 0.042191, 0.0422716, 0.0423671, 0.0424284, 0.0427563" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315151, 0.0318578, 0.0319126, 0.0319607, 0.0320032, 0.0320431, 0.031938", \
            "0.0311973, 0.0315251, 0.0313939, 0.0326516, 0.0317922, 0.0282072, 0.0356377", \
            "0.0310291, 0.0313517, 0.0313397, 0.0312752, 0.0313848, 0.031786, 0.0307444", \
            "0.0310515, 0.0313502, 0.0314388, 0.031962, 0.0319307, 0.0286325, 0.0379351", \
            "0.0315978, 0.0318415, 0.0319281, 0.032057, 0.0322076, 0.0326544, 0.0323804", \
            "0.0333127, 0.0334618, 0.0335437, 0.0336528, 0.0337565, 0.0334777, 0.0330666", \
            "0.0374714, 0.0374565, 0.0375218, 0.0376018, 0.0376173, 0.0373235, 0.03716" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0327087, 0.0329125, 0.0328991, 0.0330138, 0.0330833, 0.0331865, 0.0326873", \
            "0.0325085, 0.0325886, 0.0327927, 0.0340567, 0.0328442, 0.030132, 0.0366028", \
            "0.032501, 0.0325363, 0.0326527, 0.0330463, 0.0318528, 0.0317308, 0.0335853", \
            "0.032785, 0.0327062, 0.03281, 0.0334335, 0.0334924, 0.035979, 0.0299545", \
            "0.0340672, 0.0337563, 0.0337848, 0.033884, 0.0337706, 0.0337581, 0.0348668", \
            "0.0373832, 0.0367218, 0.0366793, 0.0366829, 0.0366372, 0.036386, 0.0361107", \
            "0.0444314, 0.0432925, 0.0431438, 0.0430407, 0.04303, 0.0427885, 0.0423613" \
          );
        }
      }
    }
  }
}
