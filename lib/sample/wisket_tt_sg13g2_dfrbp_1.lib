/* Written by `wisket liberty --corner tt --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 --build build/regen`; do not edit. */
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
            "0.158758, 0.173448, 0.188567, 0.21927, 0.262193, 0.333164, 0.452011, 0.650127, 0.980353", \
            "0.19154, 0.20622, 0.22134, 0.252067, 0.295021, 0.365953, 0.484802, 0.682908, 1.01312", \
            "0.218519, 0.233198, 0.248296, 0.279057, 0.321988, 0.392956, 0.511805, 0.7099, 1.04011", \
            "0.258669, 0.273338, 0.288438, 0.319181, 0.362107, 0.433057, 0.551881, 0.749995, 1.08022", \
            "0.316416, 0.331009, 0.346071, 0.376811, 0.419743, 0.490706, 0.609522, 0.807631, 1.13786", \
            "0.397119, 0.411482, 0.426481, 0.457038, 0.499949, 0.570871, 0.689694, 0.887801, 1.21802", \
            "0.506949, 0.520815, 0.53549, 0.565824, 0.6086, 0.679446, 0.798244, 0.996329, 1.32654" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019781, 0.0376207, 0.0588238, 0.102969, 0.165069, 0.267958, 0.440454, 0.728121, 1.20766", \
            "0.0197848, 0.0377137, 0.0588697, 0.103031, 0.165238, 0.268061, 0.440495, 0.728164, 1.20767", \
            "0.0196867, 0.037611, 0.0588985, 0.103066, 0.165212, 0.268073, 0.440523, 0.728145, 1.20768", \
            "0.0196629, 0.0376785, 0.0589116, 0.103079, 0.165215, 0.268079, 0.44051, 0.728164, 1.20768", \
            "0.0197421, 0.0377238, 0.0589015, 0.103087, 0.165243, 0.268081, 0.440513, 0.728167, 1.20768", \
            "0.0200731, 0.0378757, 0.0589481, 0.103074, 0.165254, 0.268023, 0.440501, 0.728153, 1.20767", \
            "0.021408, 0.038376, 0.0592484, 0.103186, 0.165261, 0.268106, 0.440532, 0.728157, 1.20768" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158565, 0.172507, 0.185316, 0.21016, 0.244408, 0.301009, 0.395635, 0.553376, 0.81625", \
            "0.192058, 0.206014, 0.218789, 0.243686, 0.277971, 0.334572, 0.429204, 0.586938, 0.849811", \
            "0.219254, 0.233175, 0.246004, 0.270868, 0.305165, 0.361742, 0.456397, 0.614076, 0.877017", \
            "0.258594, 0.272504, 0.285294, 0.310179, 0.344475, 0.40105, 0.495723, 0.653461, 0.916334", \
            "0.313309, 0.327197, 0.339999, 0.364871, 0.399156, 0.455732, 0.550386, 0.708114, 0.970993", \
            "0.386239, 0.400126, 0.412908, 0.437767, 0.472078, 0.528619, 0.623283, 0.781007, 1.04388", \
            "0.48102, 0.494792, 0.507561, 0.532453, 0.566745, 0.623294, 0.717942, 0.875678, 1.13855" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161345, 0.0302991, 0.0458295, 0.0780704, 0.123912, 0.200259, 0.328371, 0.542026, 0.898176", \
            "0.0160548, 0.0303316, 0.0458025, 0.078121, 0.124028, 0.200367, 0.328445, 0.54209, 0.898214", \
            "0.016045, 0.0303312, 0.0458478, 0.0781314, 0.124044, 0.200425, 0.328434, 0.542088, 0.898209", \
            "0.0160194, 0.0302711, 0.0458085, 0.0781578, 0.124096, 0.200398, 0.328471, 0.542067, 0.898215", \
            "0.0160626, 0.0303103, 0.045844, 0.0781592, 0.124076, 0.200407, 0.32844, 0.54209, 0.89821", \
            "0.0160046, 0.0303099, 0.0458115, 0.0781268, 0.124059, 0.200391, 0.328469, 0.542067, 0.898213", \
            "0.0159553, 0.0302845, 0.0457583, 0.0781281, 0.124048, 0.200421, 0.32843, 0.542088, 0.898206" \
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
            "0.239644, 0.266342, 0.291194, 0.325505, 0.382098, 0.476792, 0.634525, 0.896827", \
            "0.273418, 0.30004, 0.324929, 0.359254, 0.415846, 0.510568, 0.668307, 0.930733", \
            "0.307266, 0.333928, 0.358824, 0.393174, 0.449743, 0.544455, 0.702184, 0.964701", \
            "0.369395, 0.39602, 0.420906, 0.45525, 0.511806, 0.606514, 0.764305, 1.02693", \
            "0.464363, 0.490934, 0.515865, 0.550163, 0.606782, 0.701467, 0.859241, 1.12204", \
            "0.596186, 0.622714, 0.647593, 0.681958, 0.738548, 0.83327, 0.991054, 1.25397", \
            "0.773318, 0.799774, 0.824651, 0.858954, 0.915529, 1.01025, 1.16806, 1.43104" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157981, 0.0456178, 0.0779609, 0.123846, 0.200225, 0.32836, 0.542025, 0.898176", \
            "0.0156685, 0.0456344, 0.0780439, 0.123964, 0.200364, 0.328462, 0.542088, 0.898206", \
            "0.0156588, 0.0456566, 0.0780434, 0.123997, 0.200367, 0.328424, 0.542089, 0.898203", \
            "0.0157001, 0.0456229, 0.0780456, 0.123997, 0.200346, 0.328416, 0.542079, 0.898207", \
            "0.0157688, 0.0456842, 0.0780139, 0.123961, 0.20038, 0.328451, 0.542073, 0.898215", \
            "0.0158926, 0.0457423, 0.0780877, 0.123998, 0.200382, 0.328425, 0.542063, 0.898212", \
            "0.0162719, 0.0458458, 0.0781386, 0.124052, 0.20036, 0.328453, 0.542088, 0.898209" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255647, 0.025923, 0.0261112, 0.0262749, 0.0263738, 0.0264367, 0.0263442, 0.0262776, 0.0263804", \
            "0.0251098, 0.0254506, 0.0256324, 0.0258075, 0.0259211, 0.0259746, 0.02598, 0.0259566, 0.0259114", \
            "0.0251976, 0.0254967, 0.0256723, 0.0258561, 0.0259698, 0.0260292, 0.0260537, 0.0260329, 0.0260193", \
            "0.0254617, 0.0257212, 0.02589, 0.026068, 0.0261879, 0.0262662, 0.026294, 0.0262905, 0.026273", \
            "0.0264429, 0.0266688, 0.0268197, 0.0270058, 0.0271285, 0.0272209, 0.0272729, 0.0272825, 0.0272624", \
            "0.0289175, 0.0290545, 0.0291841, 0.0293579, 0.0294926, 0.0295977, 0.0296724, 0.0297102, 0.0297124", \
            "0.0345468, 0.0345771, 0.0346701, 0.0348089, 0.0349348, 0.0350419, 0.0351286, 0.0351904, 0.0352232" \
          );
        }
        fall_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270484, 0.027359, 0.0275347, 0.0277219, 0.0278485, 0.02795, 0.0280295, 0.0280788, 0.0280806", \
            "0.0267359, 0.0270566, 0.0272185, 0.027401, 0.0275511, 0.0276521, 0.0277277, 0.0277732, 0.0278765", \
            "0.0269205, 0.0272278, 0.0273843, 0.0275562, 0.0276968, 0.0278026, 0.0278839, 0.0279438, 0.0279902", \
            "0.0273351, 0.0276356, 0.0277804, 0.0279473, 0.0280811, 0.0281861, 0.0282757, 0.0283637, 0.0284181", \
            "0.0284795, 0.0287737, 0.0289162, 0.0290799, 0.029202, 0.0292986, 0.0293748, 0.0294478, 0.0295129", \
            "0.0310481, 0.0313309, 0.0314607, 0.0316141, 0.0317316, 0.0318227, 0.0318967, 0.031957, 0.0320092", \
            "0.0365863, 0.0368463, 0.0369731, 0.037125, 0.0372331, 0.0373221, 0.0373906, 0.0374499, 0.0374986" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (power_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333716, 0.033824, 0.0340216, 0.0341624, 0.0342522, 0.0342612, 0.0342898, 0.0344578", \
            "0.0330395, 0.0334586, 0.0336695, 0.0338257, 0.0339389, 0.0340162, 0.0341567, 0.0342896", \
            "0.0328609, 0.0332854, 0.033487, 0.0336403, 0.0337697, 0.0337813, 0.0337933, 0.0342193", \
            "0.0327383, 0.033139, 0.0333303, 0.0334846, 0.0335929, 0.033725, 0.0337623, 0.0339972", \
            "0.0331386, 0.0334791, 0.0336613, 0.0338019, 0.0339194, 0.0340145, 0.0341219, 0.0344239", \
            "0.0346262, 0.0348969, 0.0350485, 0.0351936, 0.0353141, 0.0353948, 0.035494, 0.0358346", \
            "0.038154, 0.0383324, 0.0384607, 0.0385855, 0.0386909, 0.0387797, 0.0388823, 0.0392636" \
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
            "0.126304, 0.151484, 0.171637, 0.205916, 0.250188, 0.321775, 0.440909, 0.639237, 0.9696", \
            "0.159814, 0.184988, 0.20512, 0.239408, 0.28374, 0.355265, 0.474399, 0.672716, 1.00307", \
            "0.187041, 0.212161, 0.232314, 0.26656, 0.310891, 0.382403, 0.501552, 0.699817, 1.03023", \
            "0.226365, 0.25147, 0.271608, 0.305797, 0.350121, 0.42164, 0.540784, 0.739116, 1.06948", \
            "0.281118, 0.306153, 0.326247, 0.36042, 0.404702, 0.476239, 0.595402, 0.79373, 1.1241", \
            "0.354202, 0.379036, 0.399059, 0.433179, 0.477468, 0.548958, 0.668123, 0.866474, 1.19686", \
            "0.44902, 0.473651, 0.493532, 0.527492, 0.5717, 0.64321, 0.762357, 0.960689, 1.29109" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257797, 0.0495719, 0.070395, 0.111171, 0.169863, 0.270687, 0.442317, 0.729822, 1.20932", \
            "0.0259332, 0.049554, 0.0703898, 0.11125, 0.169955, 0.270822, 0.442343, 0.729854, 1.20934", \
            "0.0258168, 0.0495132, 0.0703264, 0.111214, 0.16996, 0.270782, 0.44236, 0.729858, 1.20935", \
            "0.025862, 0.0494594, 0.070295, 0.111166, 0.16998, 0.270806, 0.442365, 0.729861, 1.20934", \
            "0.0257396, 0.0494566, 0.0702322, 0.111121, 0.169971, 0.270787, 0.442362, 0.729859, 1.20935", \
            "0.0255807, 0.0492716, 0.0700969, 0.111057, 0.169919, 0.270811, 0.442385, 0.729893, 1.20936", \
            "0.0259238, 0.0490741, 0.0697703, 0.110739, 0.169697, 0.27069, 0.44235, 0.729853, 1.20938" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121714, 0.151068, 0.173298, 0.207981, 0.247756, 0.307215, 0.402904, 0.560906, 0.823895", \
            "0.154541, 0.183838, 0.206066, 0.240767, 0.280637, 0.340097, 0.435747, 0.593731, 0.856716", \
            "0.181588, 0.210738, 0.232958, 0.26767, 0.30755, 0.367014, 0.462678, 0.620667, 0.883647", \
            "0.221733, 0.250837, 0.273061, 0.307798, 0.347696, 0.407176, 0.502844, 0.660842, 0.923833", \
            "0.279334, 0.308424, 0.330642, 0.365424, 0.40531, 0.46479, 0.560461, 0.71847, 0.981472", \
            "0.358975, 0.388963, 0.411372, 0.446189, 0.486129, 0.545645, 0.64134, 0.799343, 1.06231", \
            "0.465512, 0.498729, 0.522162, 0.557629, 0.597787, 0.657421, 0.753177, 0.911201, 1.17419" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303623, 0.0545137, 0.0726093, 0.102382, 0.142303, 0.211818, 0.334783, 0.545912, 0.901345", \
            "0.0305018, 0.0545085, 0.0726783, 0.102528, 0.142519, 0.212064, 0.334831, 0.545947, 0.901377", \
            "0.0303599, 0.0544951, 0.0726575, 0.10252, 0.142554, 0.211983, 0.334852, 0.545944, 0.901374", \
            "0.0308137, 0.0545822, 0.0727512, 0.102562, 0.142565, 0.212054, 0.334848, 0.545947, 0.901377", \
            "0.0316614, 0.0550152, 0.0729764, 0.102656, 0.142523, 0.21198, 0.334823, 0.545933, 0.901372", \
            "0.034539, 0.0568206, 0.0741572, 0.103253, 0.142829, 0.212142, 0.33484, 0.545888, 0.901326", \
            "0.0414594, 0.0626987, 0.0785963, 0.105809, 0.144281, 0.212806, 0.335198, 0.54606, 0.901362" \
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
            "0.208424, 0.251987, 0.285638, 0.329583, 0.400997, 0.520078, 0.718327, 1.04864", \
            "0.24221, 0.285667, 0.31937, 0.363333, 0.434716, 0.553786, 0.752026, 1.08234", \
            "0.276073, 0.319556, 0.353256, 0.397218, 0.468617, 0.587698, 0.785922, 1.11624", \
            "0.338163, 0.381629, 0.415305, 0.459266, 0.530683, 0.649801, 0.848049, 1.17836", \
            "0.432887, 0.47658, 0.510241, 0.554146, 0.625588, 0.744729, 0.943023, 1.27337", \
            "0.56416, 0.608594, 0.64235, 0.686324, 0.757716, 0.876779, 1.07493, 1.4053", \
            "0.740392, 0.786056, 0.819974, 0.863988, 0.935384, 1.05453, 1.25281, 1.58308" \
          );
        }
        rise_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261013, 0.0684941, 0.109477, 0.168824, 0.270161, 0.442178, 0.729788, 1.20931", \
            "0.026379, 0.0685116, 0.109578, 0.168994, 0.270274, 0.442221, 0.729818, 1.20933", \
            "0.0263233, 0.0685098, 0.109584, 0.168934, 0.270272, 0.442227, 0.729814, 1.20933", \
            "0.0265155, 0.0685342, 0.109595, 0.169016, 0.270272, 0.442228, 0.729821, 1.20932", \
            "0.0271693, 0.0687936, 0.109589, 0.168952, 0.270158, 0.442206, 0.729821, 1.20932", \
            "0.0286125, 0.0695705, 0.110113, 0.169068, 0.270119, 0.44188, 0.72952, 1.20914", \
            "0.0309446, 0.0708707, 0.110844, 0.169474, 0.270329, 0.442069, 0.729488, 1.20885" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270484, 0.027359, 0.0275347, 0.0277219, 0.0278485, 0.02795, 0.0280295, 0.0280788, 0.0280806", \
            "0.0267359, 0.0270566, 0.0272185, 0.027401, 0.0275511, 0.0276521, 0.0277277, 0.0277732, 0.0278765", \
            "0.0269205, 0.0272278, 0.0273843, 0.0275562, 0.0276968, 0.0278026, 0.0278839, 0.0279438, 0.0279902", \
            "0.0273351, 0.0276356, 0.0277804, 0.0279473, 0.0280811, 0.0281861, 0.0282757, 0.0283637, 0.0284181", \
            "0.0284795, 0.0287737, 0.0289162, 0.0290799, 0.029202, 0.0292986, 0.0293748, 0.0294478, 0.0295129", \
            "0.0310481, 0.0313309, 0.0314607, 0.0316141, 0.0317316, 0.0318227, 0.0318967, 0.031957, 0.0320092", \
            "0.0365863, 0.0368463, 0.0369731, 0.037125, 0.0372331, 0.0373221, 0.0373906, 0.0374499, 0.0374986" \
          );
        }
        fall_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255647, 0.025923, 0.0261112, 0.0262749, 0.0263738, 0.0264367, 0.0263442, 0.0262776, 0.0263804", \
            "0.0251098, 0.0254506, 0.0256324, 0.0258075, 0.0259211, 0.0259746, 0.02598, 0.0259566, 0.0259114", \
            "0.0251976, 0.0254967, 0.0256723, 0.0258561, 0.0259698, 0.0260292, 0.0260537, 0.0260329, 0.0260193", \
            "0.0254617, 0.0257212, 0.02589, 0.026068, 0.0261879, 0.0262662, 0.026294, 0.0262905, 0.026273", \
            "0.0264429, 0.0266688, 0.0268197, 0.0270058, 0.0271285, 0.0272209, 0.0272729, 0.0272825, 0.0272624", \
            "0.0289175, 0.0290545, 0.0291841, 0.0293579, 0.0294926, 0.0295977, 0.0296724, 0.0297102, 0.0297124", \
            "0.0345468, 0.0345771, 0.0346701, 0.0348089, 0.0349348, 0.0350419, 0.0351286, 0.0351904, 0.0352232" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (power_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333716, 0.033824, 0.0340216, 0.0341624, 0.0342522, 0.0342612, 0.0342898, 0.0344578", \
            "0.0330395, 0.0334586, 0.0336695, 0.0338257, 0.0339389, 0.0340162, 0.0341567, 0.0342896", \
            "0.0328609, 0.0332854, 0.033487, 0.0336403, 0.0337697, 0.0337813, 0.0337933, 0.0342193", \
            "0.0327383, 0.033139, 0.0333303, 0.0334846, 0.0335929, 0.033725, 0.0337623, 0.0339972", \
            "0.0331386, 0.0334791, 0.0336613, 0.0338019, 0.0339194, 0.0340145, 0.0341219, 0.0344239", \
            "0.0346262, 0.0348969, 0.0350485, 0.0351936, 0.0353141, 0.0353948, 0.035494, 0.0358346", \
            "0.038154, 0.0383324, 0.0384607, 0.0385855, 0.0386909, 0.0387797, 0.0388823, 0.0392636" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0033131;
      rise_capacitance : 0.00331356;
      fall_capacitance : 0.00331265;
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
            "0.00959343, 0.00919076, 0.00927094, 0.00957767, 0.0105565, 0.012927, 0.0182267" \
          );
        }
        fall_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0129964, 0.0126635, 0.0127511, 0.0131038, 0.0141058, 0.0164927, 0.0218027" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00205232;
      rise_capacitance : 0.00205245;
      fall_capacitance : 0.00205219;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_6x8) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
            "0.166685, 0.120185, 0.0976851, 0.0741851, 0.0506851, 0.0321851, 0.00718506, -0.0138149", \
            "0.261685, 0.214685, 0.192185, 0.166685, 0.142185, 0.123185, 0.0971851, 0.0751851", \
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
            "0.254931, 0.202431, 0.168931, 0.123431, 0.0754312, 0.0389312, -0.00806885, -0.0460688", \
            "0.300181, 0.248181, 0.215181, 0.169681, 0.121681, 0.0851812, 0.0371812, -0.000818848", \
            "0.340681, 0.288931, 0.255931, 0.210431, 0.162431, 0.125931, 0.0779312, 0.0394312", \
            "0.438181, 0.386181, 0.353181, 0.308181, 0.260681, 0.224181, 0.176181, 0.137681", \
            "0.515681, 0.462681, 0.429681, 0.385181, 0.338181, 0.301931, 0.254431, 0.215931", \
            "0.709681, 0.653181, 0.617681, 0.573181, 0.527681, 0.492931, 0.447181, 0.409681" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q&Q_N";
        rise_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.013526, 0.0134191, 0.0134213, 0.0134816, 0.0138247, 0.0146988, 0.0167569" \
          );
        }
        fall_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0125197, 0.0123446, 0.0123093, 0.0123868, 0.0127387, 0.0136636, 0.0158073" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00571397;
      rise_capacitance : 0.00571522;
      fall_capacitance : 0.00571273;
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
            "0.677423, 0.627923, 0.600673, 0.567173, 0.536173, 0.514173, 0.486923, 0.464923" \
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
            "-0.20204, -0.15854, -0.13854, -0.11704, -0.10004, -0.0775396, -0.0585396", \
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
            "-0.00391287, -0.00391147, -0.00391519, -0.00391281, -0.00391242, -0.00391216, -0.00391193" \
          );
        }
        fall_power (passive_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00392281, 0.00390529, 0.00391022, 0.00390982, 0.00390916, 0.00390801, 0.00390616" \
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
