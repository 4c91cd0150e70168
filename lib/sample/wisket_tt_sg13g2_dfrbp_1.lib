/* Written by `wisket liberty --corner tt --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1`; do not edit. */
library (wisket_tt_sg13g2_dfrbp_1) {
  comment : "wisket characterisation of IHP SG13G2 cells in ngspice";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (wisket_tt_sg13g2_dfrbp_1) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : wisket_tt_sg13g2_dfrbp_1;
  lu_table_template (delay_template_7x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_template_6x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
    index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (constraint_template_7x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 2.5074");
    index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (constraint_template_5x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (constraint_template_6x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
    index_2 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (pulse_template_6) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (pulse_template_7) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
  }
  power_lut_template (power_template_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_template_7x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_template_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_footprint : "dfrbp";
    cell_leakage_power : 461.705;
    leakage_power () {
      value : 428.684;
      when : "!CLK&!D&RESET_B&!Q&Q_N";
    }
    leakage_power () {
      value : 523.886;
      when : "!CLK&D&RESET_B&Q&!Q_N";
    }
    leakage_power () {
      value : 432.544;
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158756, 0.173438, 0.18858, 0.219279, 0.262197, 0.333168, 0.452014, 0.650132, 0.980359", \
            "0.191547, 0.206205, 0.221331, 0.252048, 0.294982, 0.365941, 0.484765, 0.682877, 1.0131", \
            "0.218519, 0.233199, 0.248296, 0.279057, 0.321986, 0.392954, 0.511794, 0.7099, 1.04011", \
            "0.258674, 0.273335, 0.288437, 0.319179, 0.362097, 0.433054, 0.55188, 0.749993, 1.08021", \
            "0.31641, 0.331006, 0.346073, 0.376809, 0.419743, 0.490703, 0.609519, 0.807627, 1.13785", \
            "0.397123, 0.411486, 0.426485, 0.457037, 0.499941, 0.570877, 0.689699, 0.887802, 1.21802", \
            "0.506955, 0.520815, 0.53549, 0.565824, 0.608599, 0.679448, 0.798244, 0.99633, 1.32654" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197842, 0.037672, 0.0588222, 0.102981, 0.165052, 0.26796, 0.440449, 0.728124, 1.20766", \
            "0.0197915, 0.0377153, 0.0589109, 0.103003, 0.16523, 0.268057, 0.440488, 0.728161, 1.20768", \
            "0.0196856, 0.0376108, 0.0588985, 0.103067, 0.165207, 0.268074, 0.440521, 0.728144, 1.20768", \
            "0.0196891, 0.037693, 0.0589115, 0.103079, 0.165205, 0.268079, 0.44051, 0.728164, 1.20768", \
            "0.0197641, 0.0377029, 0.0588984, 0.103081, 0.165205, 0.268084, 0.440514, 0.728162, 1.20767", \
            "0.020053, 0.0378837, 0.0589609, 0.103091, 0.165243, 0.268058, 0.440515, 0.728164, 1.20768", \
            "0.0214055, 0.0383752, 0.0592477, 0.103186, 0.165258, 0.268107, 0.440533, 0.728153, 1.20768" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158557, 0.172503, 0.185314, 0.210151, 0.244429, 0.300999, 0.395641, 0.553365, 0.816241", \
            "0.192089, 0.205998, 0.21882, 0.243685, 0.278005, 0.334571, 0.429222, 0.586943, 0.849815", \
            "0.219253, 0.233176, 0.246002, 0.270879, 0.30517, 0.361732, 0.456398, 0.614126, 0.877001", \
            "0.258594, 0.272505, 0.285297, 0.310178, 0.344476, 0.401051, 0.495723, 0.653461, 0.916341", \
            "0.313327, 0.327174, 0.340012, 0.364878, 0.399158, 0.455727, 0.550389, 0.708117, 0.971008", \
            "0.386238, 0.400115, 0.412902, 0.437772, 0.472068, 0.528618, 0.623292, 0.781012, 1.04389", \
            "0.480999, 0.494813, 0.507563, 0.532429, 0.566728, 0.623268, 0.71794, 0.875664, 1.13854" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161353, 0.030306, 0.0458329, 0.0780812, 0.123913, 0.200259, 0.328369, 0.542023, 0.898174", \
            "0.0160501, 0.0303334, 0.0458236, 0.0781225, 0.124032, 0.200364, 0.32845, 0.54209, 0.898214", \
            "0.016039, 0.0303311, 0.0458509, 0.0781289, 0.124024, 0.200403, 0.32843, 0.54209, 0.89821", \
            "0.0160252, 0.0302721, 0.0458217, 0.0781577, 0.124096, 0.2004, 0.328471, 0.542068, 0.898213", \
            "0.0160175, 0.0303228, 0.0458032, 0.0781546, 0.124076, 0.200404, 0.328441, 0.54209, 0.898211", \
            "0.0159645, 0.0303035, 0.0458303, 0.0781256, 0.124067, 0.200371, 0.328456, 0.542067, 0.898213", \
            "0.0159849, 0.0302286, 0.0457777, 0.0781019, 0.124048, 0.200377, 0.328456, 0.542085, 0.898215" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.239646, 0.266348, 0.291204, 0.325509, 0.382098, 0.476792, 0.634525, 0.896828", \
            "0.273414, 0.300028, 0.324946, 0.359258, 0.415862, 0.510549, 0.668312, 0.930713", \
            "0.307303, 0.333946, 0.358845, 0.393174, 0.449747, 0.544427, 0.702186, 0.9647", \
            "0.3694, 0.396, 0.420905, 0.455224, 0.511805, 0.606513, 0.764287, 1.02693", \
            "0.46437, 0.49095, 0.515867, 0.550158, 0.60676, 0.701457, 0.859277, 1.12204", \
            "0.596178, 0.622715, 0.647609, 0.681963, 0.738565, 0.833238, 0.991049, 1.254", \
            "0.773318, 0.799768, 0.824641, 0.858956, 0.915575, 1.01027, 1.16806, 1.43103" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157775, 0.0455938, 0.0779612, 0.123843, 0.200226, 0.328359, 0.542024, 0.898176", \
            "0.0156682, 0.0456142, 0.0780427, 0.124005, 0.200377, 0.328429, 0.542089, 0.898204", \
            "0.0156921, 0.0456176, 0.0780339, 0.123993, 0.200365, 0.328426, 0.542089, 0.898205", \
            "0.0156851, 0.0456339, 0.0780462, 0.124007, 0.200333, 0.32842, 0.542087, 0.898205", \
            "0.0157829, 0.0456501, 0.0780189, 0.123963, 0.200375, 0.328424, 0.542085, 0.898211", \
            "0.0159217, 0.0457206, 0.0780659, 0.124006, 0.200385, 0.328445, 0.542064, 0.898212", \
            "0.0162876, 0.0458638, 0.0781448, 0.124044, 0.20039, 0.32845, 0.542062, 0.89821" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255679, 0.0259089, 0.0261164, 0.0263024, 0.0263591, 0.0263835, 0.0263817, 0.0263367, 0.0260583", \
            "0.0251124, 0.0254501, 0.0256323, 0.0258087, 0.0259172, 0.0259665, 0.0259744, 0.0259505, 0.0259124", \
            "0.0251976, 0.0254968, 0.0256724, 0.0258562, 0.0259698, 0.0260283, 0.0260488, 0.0260329, 0.0260131", \
            "0.0254625, 0.0257224, 0.0258898, 0.0260676, 0.0261874, 0.026265, 0.026294, 0.0262882, 0.02627", \
            "0.0264432, 0.0266678, 0.0268199, 0.0270033, 0.0271349, 0.0272204, 0.0272728, 0.0272811, 0.0272633", \
            "0.0289177, 0.029056, 0.0291862, 0.0293585, 0.0294922, 0.0295967, 0.0296733, 0.0297101, 0.0297212", \
            "0.0345472, 0.0345769, 0.0346701, 0.0348089, 0.0349346, 0.0350417, 0.0351284, 0.0351902, 0.0352227" \
          );
        }
        fall_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270538, 0.0273617, 0.0275317, 0.0277216, 0.0278525, 0.0279523, 0.0280073, 0.0280575, 0.028065", \
            "0.0267392, 0.0270651, 0.0272156, 0.0273949, 0.0275465, 0.0276526, 0.0277337, 0.0277861, 0.0279004", \
            "0.0269204, 0.0272277, 0.0273844, 0.0275602, 0.0276953, 0.0278062, 0.0278871, 0.0279567, 0.0280064", \
            "0.0273353, 0.0276356, 0.0277798, 0.0279467, 0.0280813, 0.0281864, 0.0282769, 0.0283672, 0.0284435", \
            "0.0284826, 0.0287718, 0.0289202, 0.029079, 0.0292016, 0.0292929, 0.0293749, 0.02945, 0.0295249", \
            "0.0310474, 0.0313299, 0.0314601, 0.0316151, 0.0317342, 0.0318227, 0.0318974, 0.0319576, 0.0320098", \
            "0.0365834, 0.0368529, 0.0369727, 0.037122, 0.0372333, 0.0373207, 0.0373904, 0.0374495, 0.0374986" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333708, 0.0338247, 0.0340229, 0.0341552, 0.0342569, 0.0342815, 0.0343186, 0.034485", \
            "0.0330387, 0.0334675, 0.0336724, 0.0338102, 0.0339027, 0.0339429, 0.0339715, 0.0341124", \
            "0.0328675, 0.0332909, 0.0335014, 0.0336398, 0.0337754, 0.0337652, 0.0338143, 0.0339983", \
            "0.0327376, 0.0331338, 0.0333299, 0.0334961, 0.0335868, 0.0337327, 0.033801, 0.0340269", \
            "0.0331379, 0.0334825, 0.0336573, 0.0337988, 0.0339198, 0.0340023, 0.0341048, 0.0344825", \
            "0.0346263, 0.0348968, 0.035051, 0.0351947, 0.0353116, 0.0353986, 0.0354933, 0.0358422", \
            "0.038153, 0.0383334, 0.0384648, 0.0385823, 0.0386889, 0.0387802, 0.0388847, 0.0392562" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.126304, 0.151474, 0.171641, 0.205905, 0.25021, 0.321764, 0.440915, 0.639225, 0.96959", \
            "0.159845, 0.184975, 0.205143, 0.239408, 0.283761, 0.355263, 0.474415, 0.672723, 1.00307", \
            "0.187042, 0.212161, 0.232313, 0.266568, 0.310886, 0.382391, 0.501552, 0.699863, 1.03022", \
            "0.226366, 0.251471, 0.271604, 0.305795, 0.350122, 0.421642, 0.540783, 0.739117, 1.06948", \
            "0.281154, 0.306135, 0.326253, 0.360399, 0.404703, 0.476243, 0.595404, 0.793732, 1.12411", \
            "0.354205, 0.37903, 0.399057, 0.433183, 0.477478, 0.548962, 0.668133, 0.866476, 1.19686", \
            "0.448994, 0.473669, 0.493534, 0.527481, 0.571707, 0.643191, 0.762352, 0.960688, 1.29109" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258162, 0.0496023, 0.070389, 0.111176, 0.169862, 0.270687, 0.442321, 0.729823, 1.20933", \
            "0.0259419, 0.0495437, 0.0703866, 0.11125, 0.169963, 0.270822, 0.442336, 0.729856, 1.20934", \
            "0.0258149, 0.0495138, 0.0703215, 0.111215, 0.169931, 0.270806, 0.442357, 0.729853, 1.20935", \
            "0.0258618, 0.0494597, 0.0702976, 0.111165, 0.16998, 0.270805, 0.442367, 0.729861, 1.20934", \
            "0.0258579, 0.0494169, 0.0702528, 0.111125, 0.169971, 0.270793, 0.44236, 0.72986, 1.20935", \
            "0.025601, 0.0492446, 0.0700832, 0.111058, 0.169887, 0.270816, 0.442363, 0.729893, 1.20937", \
            "0.0258108, 0.0490663, 0.0697706, 0.110765, 0.169734, 0.270737, 0.442327, 0.729865, 1.20938" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121719, 0.151071, 0.173298, 0.207979, 0.247756, 0.307216, 0.402904, 0.560906, 0.823895", \
            "0.154548, 0.183827, 0.206058, 0.24076, 0.280624, 0.340075, 0.435732, 0.593721, 0.856701", \
            "0.181588, 0.210738, 0.232958, 0.26767, 0.30755, 0.367015, 0.462679, 0.620667, 0.883647", \
            "0.221735, 0.250837, 0.273061, 0.307797, 0.347696, 0.407176, 0.502843, 0.660842, 0.923832", \
            "0.279341, 0.308423, 0.330642, 0.365427, 0.40531, 0.464788, 0.560461, 0.718472, 0.981471", \
            "0.358986, 0.388961, 0.411376, 0.446188, 0.486133, 0.545643, 0.641349, 0.79935, 1.06231", \
            "0.465534, 0.498729, 0.522162, 0.55763, 0.597787, 0.65742, 0.753176, 0.9112, 1.17419" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303633, 0.05448, 0.0726086, 0.102367, 0.142319, 0.211824, 0.334779, 0.545909, 0.901343", \
            "0.0305053, 0.0545208, 0.0726615, 0.10252, 0.142548, 0.211994, 0.334827, 0.54595, 0.90137", \
            "0.0303574, 0.0544951, 0.0726576, 0.10252, 0.142557, 0.211993, 0.334857, 0.545943, 0.901375", \
            "0.0308062, 0.0545771, 0.0727512, 0.102563, 0.14257, 0.212053, 0.334848, 0.545947, 0.901376", \
            "0.0316495, 0.0550177, 0.0729765, 0.102633, 0.142584, 0.211971, 0.334829, 0.545919, 0.90138", \
            "0.0345091, 0.0568107, 0.0741616, 0.103235, 0.14284, 0.212096, 0.334862, 0.545883, 0.901321", \
            "0.041513, 0.0626984, 0.0785964, 0.105808, 0.144279, 0.212809, 0.335194, 0.54606, 0.901363" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.208425, 0.251989, 0.285647, 0.329588, 0.400997, 0.520078, 0.718327, 1.04864", \
            "0.242206, 0.285664, 0.31937, 0.363332, 0.434739, 0.553789, 0.752028, 1.08233", \
            "0.276093, 0.319568, 0.353242, 0.39722, 0.468619, 0.587689, 0.785925, 1.11624", \
            "0.338165, 0.381619, 0.415307, 0.459278, 0.530688, 0.649799, 0.848051, 1.17836", \
            "0.432889, 0.476594, 0.510244, 0.554135, 0.625584, 0.744726, 0.943039, 1.27336", \
            "0.564166, 0.608593, 0.642347, 0.686326, 0.757714, 0.876767, 1.07492, 1.4053", \
            "0.740377, 0.786055, 0.819993, 0.863975, 0.935393, 1.05452, 1.2528, 1.58307" \
          );
        }
        rise_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0260763, 0.0684844, 0.109477, 0.168812, 0.27016, 0.442177, 0.729788, 1.20931", \
            "0.0263788, 0.0684945, 0.109564, 0.168924, 0.270221, 0.442226, 0.729812, 1.20933", \
            "0.0264327, 0.0685121, 0.109539, 0.168922, 0.270272, 0.442231, 0.729811, 1.20933", \
            "0.0264793, 0.0685258, 0.109604, 0.16894, 0.270261, 0.442227, 0.729816, 1.20932", \
            "0.0271479, 0.0687849, 0.109588, 0.168891, 0.27016, 0.442225, 0.729813, 1.20931", \
            "0.0286204, 0.0695949, 0.110117, 0.16905, 0.270117, 0.44188, 0.729522, 1.20913", \
            "0.0309995, 0.070838, 0.110823, 0.169456, 0.270332, 0.442035, 0.729502, 1.20884" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270538, 0.0273617, 0.0275317, 0.0277216, 0.0278525, 0.0279523, 0.0280073, 0.0280575, 0.028065", \
            "0.0267392, 0.0270651, 0.0272156, 0.0273949, 0.0275465, 0.0276526, 0.0277337, 0.0277861, 0.0279004", \
            "0.0269204, 0.0272277, 0.0273844, 0.0275602, 0.0276953, 0.0278062, 0.0278871, 0.0279567, 0.0280064", \
            "0.0273353, 0.0276356, 0.0277798, 0.0279467, 0.0280813, 0.0281864, 0.0282769, 0.0283672, 0.0284435", \
            "0.0284826, 0.0287718, 0.0289202, 0.029079, 0.0292016, 0.0292929, 0.0293749, 0.02945, 0.0295249", \
            "0.0310474, 0.0313299, 0.0314601, 0.0316151, 0.0317342, 0.0318227, 0.0318974, 0.0319576, 0.0320098", \
            "0.0365834, 0.0368529, 0.0369727, 0.037122, 0.0372333, 0.0373207, 0.0373904, 0.0374495, 0.0374986" \
          );
        }
        fall_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255679, 0.0259089, 0.0261164, 0.0263024, 0.0263591, 0.0263835, 0.0263817, 0.0263367, 0.0260583", \
            "0.0251124, 0.0254501, 0.0256323, 0.0258087, 0.0259172, 0.0259665, 0.0259744, 0.0259505, 0.0259124", \
            "0.0251976, 0.0254968, 0.0256724, 0.0258562, 0.0259698, 0.0260283, 0.0260488, 0.0260329, 0.0260131", \
            "0.0254625, 0.0257224, 0.0258898, 0.0260676, 0.0261874, 0.026265, 0.026294, 0.0262882, 0.02627", \
            "0.0264432, 0.0266678, 0.0268199, 0.0270033, 0.0271349, 0.0272204, 0.0272728, 0.0272811, 0.0272633", \
            "0.0289177, 0.029056, 0.0291862, 0.0293585, 0.0294922, 0.0295967, 0.0296733, 0.0297101, 0.0297212", \
            "0.0345472, 0.0345769, 0.0346701, 0.0348089, 0.0349346, 0.0350417, 0.0351284, 0.0351902, 0.0352227" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (power_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333708, 0.0338247, 0.0340229, 0.0341552, 0.0342569, 0.0342815, 0.0343186, 0.034485", \
            "0.0330387, 0.0334675, 0.0336724, 0.0338102, 0.0339027, 0.0339429, 0.0339715, 0.0341124", \
            "0.0328675, 0.0332909, 0.0335014, 0.0336398, 0.0337754, 0.0337652, 0.0338143, 0.0339983", \
            "0.0327376, 0.0331338, 0.0333299, 0.0334961, 0.0335868, 0.0337327, 0.033801, 0.0340269", \
            "0.0331379, 0.0334825, 0.0336573, 0.0337988, 0.0339198, 0.0340023, 0.0341048, 0.0344825", \
            "0.0346263, 0.0348968, 0.035051, 0.0351947, 0.0353116, 0.0353986, 0.0354933, 0.0358422", \
            "0.038153, 0.0383334, 0.0384648, 0.0385823, 0.0386889, 0.0387802, 0.0388847, 0.0392562" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00331432;
      rise_capacitance : 0.00331264;
      fall_capacitance : 0.003316;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template_6) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
            "0.161647, 0.172647, 0.211647, 0.267647, 0.364397, 0.453647" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q&Q_N";
        rise_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00959513, 0.0091943, 0.00927097, 0.0095778, 0.0105569, 0.0129268, 0.0182267" \
          );
        }
        fall_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0129933, 0.0126667, 0.0127511, 0.0131038, 0.014104, 0.0164932, 0.0218027" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00205324;
      rise_capacitance : 0.00205245;
      fall_capacitance : 0.00205403;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_6x8) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.166685, 0.120185, 0.0976851, 0.0741851, 0.0506851, 0.0321851, 0.00718506, -0.0138149", \
            "0.261685, 0.214685, 0.192185, 0.166685, 0.142185, 0.123185, 0.0966851, 0.0751851", \
            "0.338685, 0.290935, 0.266435, 0.238185, 0.211685, 0.191685, 0.164685, 0.142685", \
            "0.424685, 0.376435, 0.349935, 0.318685, 0.289435, 0.267935, 0.239935, 0.216935", \
            "0.492185, 0.443185, 0.415935, 0.382435, 0.351185, 0.328685, 0.299435, 0.275685", \
            "0.653685, 0.602185, 0.573435, 0.536935, 0.502185, 0.477685, 0.445935, 0.420935" \
          );
        }
        fall_constraint (constraint_template_7x8) {
          index_1 ("0.0186, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.149431, 0.0969312, 0.0634312, 0.0179312, -0.0290688, -0.0650688, -0.112069, -0.149569", \
            "0.254431, 0.202431, 0.168931, 0.123431, 0.0754312, 0.0389312, -0.00806885, -0.0460688", \
            "0.300181, 0.248181, 0.215181, 0.169681, 0.121681, 0.0851812, 0.0371812, -0.000818848", \
            "0.340681, 0.288931, 0.255931, 0.210431, 0.162431, 0.125931, 0.0779312, 0.0394312", \
            "0.438181, 0.386181, 0.353181, 0.308181, 0.260681, 0.224181, 0.176181, 0.137681", \
            "0.515681, 0.462681, 0.429681, 0.385181, 0.338181, 0.301931, 0.254431, 0.215931", \
            "0.710181, 0.653181, 0.617681, 0.573181, 0.527681, 0.492931, 0.447181, 0.409681" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q&Q_N";
        rise_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0135267, 0.0134191, 0.0134214, 0.0134816, 0.0138247, 0.0146988, 0.0167569" \
          );
        }
        fall_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0125167, 0.0123453, 0.0123093, 0.0123868, 0.0127389, 0.0136635, 0.0158073" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0057111;
      rise_capacitance : 0.00570997;
      fall_capacitance : 0.00571224;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_5x8) {
          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.171923, 0.125423, 0.103923, 0.0809229, 0.0574229, 0.0389229, 0.0129229, -0.00857715", \
            "0.258923, 0.211923, 0.189923, 0.165923, 0.141923, 0.122923, 0.0974229, 0.0759229", \
            "0.330673, 0.283673, 0.260423, 0.234423, 0.209423, 0.190423, 0.164423, 0.142923", \
            "0.487423, 0.439423, 0.413673, 0.383173, 0.355173, 0.334673, 0.307923, 0.285923", \
            "0.676923, 0.627923, 0.600673, 0.567173, 0.536173, 0.514173, 0.486923, 0.464923" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_6x7) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "-0.11554, -0.0735396, -0.0545396, -0.0335396, -0.0165396, 0.00646045, 0.0254604", \
            "-0.20254, -0.15854, -0.13854, -0.11704, -0.10004, -0.0775396, -0.0585396", \
            "-0.27004, -0.22429, -0.20379, -0.18179, -0.16529, -0.14229, -0.12379", \
            "-0.34829, -0.30054, -0.27929, -0.25704, -0.24004, -0.21704, -0.19804", \
            "-0.41254, -0.36354, -0.34229, -0.31979, -0.30254, -0.27954, -0.26054", \
            "-0.58104, -0.53004, -0.50929, -0.48779, -0.47104, -0.44879, -0.43029" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template_7) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          values ( \
            "0.116525, 0.219025, 0.305025, 0.420275, 0.537275, 0.625275, 0.840775" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q&Q_N";
        rise_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00391313, -0.00390762, -0.00391467, -0.00391282, -0.00391244, -0.00391216, -0.00391193" \
          );
        }
        fall_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00391973, 0.0039049, 0.00391022, 0.00390981, 0.00390915, 0.00390801, 0.00390616" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
