/* Written by `wisket liberty --corner tt --cells sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_sdfbbp_1 --build build/sdfpart`; do not edit. */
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
  lu_table_template (constraint_template_7x8) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
  }
  lu_table_template (pulse_template_7) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  power_lut_template (power_template_7x9) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
            "0.158754, 0.173443, 0.188562, 0.219265, 0.262187, 0.333158, 0.452005, 0.65012, 0.980357", \
            "0.191518, 0.206218, 0.221337, 0.252043, 0.295024, 0.365966, 0.484798, 0.682901, 1.01312", \
            "0.218421, 0.233161, 0.248261, 0.279018, 0.321961, 0.392898, 0.511764, 0.709859, 1.04007", \
            "0.258703, 0.273361, 0.288502, 0.319194, 0.362133, 0.433061, 0.551912, 0.750019, 1.08024", \
            "0.316456, 0.331016, 0.346091, 0.376811, 0.419747, 0.490706, 0.609522, 0.807631, 1.13786", \
            "0.397147, 0.411494, 0.426452, 0.457039, 0.499915, 0.570882, 0.689691, 0.887801, 1.21802", \
            "0.506969, 0.520819, 0.535517, 0.565797, 0.608607, 0.679455, 0.798241, 0.996331, 1.32654" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0197792, 0.0376297, 0.0588221, 0.102967, 0.165069, 0.267958, 0.440454, 0.728121, 1.20766", \
            "0.0196836, 0.037692, 0.0588577, 0.103048, 0.165199, 0.268081, 0.440523, 0.728161, 1.20768", \
            "0.0196557, 0.0376063, 0.0589012, 0.103067, 0.16524, 0.26805, 0.440523, 0.72815, 1.20768", \
            "0.0196856, 0.0376798, 0.0588986, 0.103077, 0.165205, 0.268079, 0.440511, 0.728164, 1.20768", \
            "0.019772, 0.0377371, 0.0589159, 0.103086, 0.165241, 0.268081, 0.440513, 0.728167, 1.20768", \
            "0.0201279, 0.0378718, 0.0589891, 0.103095, 0.165242, 0.268079, 0.440523, 0.728153, 1.20767", \
            "0.0214978, 0.0383921, 0.0592167, 0.10317, 0.165305, 0.26808, 0.440514, 0.728167, 1.20768" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.158553, 0.172503, 0.185325, 0.21016, 0.244442, 0.300997, 0.395633, 0.553377, 0.816241", \
            "0.192091, 0.206001, 0.218813, 0.243693, 0.278004, 0.334564, 0.429205, 0.586933, 0.84982", \
            "0.219199, 0.233134, 0.245952, 0.270885, 0.305164, 0.36174, 0.456395, 0.614126, 0.877001", \
            "0.258609, 0.272509, 0.285308, 0.310217, 0.344483, 0.40105, 0.495722, 0.653461, 0.916334", \
            "0.313272, 0.327178, 0.339977, 0.364827, 0.399158, 0.455726, 0.550386, 0.708114, 0.970993", \
            "0.386285, 0.4001, 0.41291, 0.437782, 0.472069, 0.528649, 0.623331, 0.781007, 1.04389", \
            "0.481057, 0.494784, 0.507591, 0.532404, 0.566725, 0.623306, 0.71795, 0.875668, 1.13855" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0161817, 0.0303126, 0.0458223, 0.0780704, 0.123912, 0.20026, 0.328365, 0.542023, 0.898175", \
            "0.0160529, 0.0303338, 0.0458235, 0.0781277, 0.124031, 0.200368, 0.328473, 0.54209, 0.898215", \
            "0.0160128, 0.0303312, 0.0458004, 0.0781325, 0.124086, 0.200424, 0.328454, 0.54209, 0.898212", \
            "0.016018, 0.0302865, 0.0458267, 0.0781587, 0.124096, 0.200398, 0.328471, 0.542067, 0.898215", \
            "0.0160566, 0.0303203, 0.045795, 0.0781368, 0.124078, 0.200414, 0.32844, 0.54209, 0.89821", \
            "0.0160404, 0.0303038, 0.0458342, 0.0781009, 0.124074, 0.200416, 0.328473, 0.542067, 0.898213", \
            "0.0160481, 0.030279, 0.0457556, 0.0781144, 0.124062, 0.200424, 0.328469, 0.54209, 0.898206" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255647, 0.0259247, 0.0261114, 0.0262745, 0.0263743, 0.0264399, 0.026345, 0.0262808, 0.02621", \
            "0.0251058, 0.0254498, 0.0256301, 0.0258037, 0.0259262, 0.0259761, 0.0259809, 0.0259561, 0.0259119", \
            "0.0251813, 0.0254856, 0.0256634, 0.0258462, 0.0259591, 0.0260181, 0.0260382, 0.0260178, 0.0259842", \
            "0.0254753, 0.0257275, 0.0258866, 0.0260684, 0.0261973, 0.0262673, 0.0263004, 0.026288, 0.02626", \
            "0.0264532, 0.0266759, 0.0268206, 0.0270092, 0.0271337, 0.0272231, 0.0272707, 0.0272684, 0.0272335", \
            "0.0289169, 0.0290568, 0.0291897, 0.0293599, 0.0294925, 0.0296015, 0.0296786, 0.0297003, 0.0296731", \
            "0.0345495, 0.0345768, 0.0346804, 0.0348079, 0.0349387, 0.0350452, 0.0351331, 0.035192, 0.0352116" \
          );
        }
        fall_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270508, 0.0273618, 0.0275351, 0.0277235, 0.0278661, 0.0279898, 0.0281448, 0.028247, 0.0282821", \
            "0.0267393, 0.0270582, 0.0272149, 0.0274018, 0.0275786, 0.0277923, 0.0281197, 0.0285186, 0.0286892", \
            "0.0269082, 0.0272137, 0.0273716, 0.0275592, 0.027717, 0.0279124, 0.028229, 0.0285797, 0.0289226", \
            "0.0273375, 0.0276316, 0.0277737, 0.0279508, 0.0280741, 0.0281939, 0.0283526, 0.0285967, 0.0288397", \
            "0.0284728, 0.0287653, 0.0289103, 0.0290757, 0.0291975, 0.029284, 0.0293859, 0.0296359, 0.0301298", \
            "0.0310454, 0.0313237, 0.0314618, 0.0316083, 0.0317273, 0.0318186, 0.0318939, 0.0319439, 0.0320139", \
            "0.0365857, 0.0368447, 0.036975, 0.0371149, 0.0372334, 0.0373208, 0.0373923, 0.0374475, 0.0374927" \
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
            "0.126299, 0.151474, 0.171657, 0.205916, 0.250219, 0.321764, 0.440908, 0.639237, 0.96959", \
            "0.159847, 0.184976, 0.205136, 0.239405, 0.283761, 0.355256, 0.474397, 0.672709, 1.00308", \
            "0.186999, 0.212118, 0.232272, 0.266568, 0.310896, 0.382401, 0.501547, 0.699863, 1.03022", \
            "0.22644, 0.25148, 0.271611, 0.30583, 0.350128, 0.42164, 0.540783, 0.739116, 1.06948", \
            "0.281094, 0.306129, 0.326234, 0.36041, 0.404702, 0.476243, 0.595402, 0.79373, 1.1241", \
            "0.354211, 0.37902, 0.399071, 0.433152, 0.477446, 0.548982, 0.668165, 0.866474, 1.19687", \
            "0.44904, 0.473647, 0.493554, 0.527475, 0.571696, 0.643213, 0.762354, 0.960692, 1.29109" \
          );
        }
        rise_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258238, 0.0496014, 0.0704025, 0.111171, 0.169879, 0.270688, 0.44232, 0.729823, 1.20932", \
            "0.0259362, 0.0495491, 0.0703858, 0.11125, 0.169962, 0.270822, 0.442375, 0.729851, 1.20934", \
            "0.0258048, 0.0495116, 0.0703497, 0.111214, 0.170005, 0.270783, 0.44234, 0.729851, 1.20935", \
            "0.026049, 0.0494687, 0.070297, 0.111163, 0.16998, 0.270806, 0.442365, 0.729861, 1.20934", \
            "0.0257185, 0.0494264, 0.0702558, 0.111149, 0.169975, 0.270791, 0.442362, 0.729859, 1.20935", \
            "0.0256516, 0.0492505, 0.0700619, 0.111052, 0.169919, 0.270801, 0.4424, 0.729893, 1.20936", \
            "0.026006, 0.0490586, 0.06977, 0.110759, 0.169723, 0.27069, 0.442364, 0.729855, 1.20938" \
          );
        }
        cell_fall (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.12171, 0.151063, 0.173293, 0.207976, 0.247751, 0.30721, 0.402899, 0.560901, 0.82389", \
            "0.154497, 0.183829, 0.206061, 0.240768, 0.280634, 0.34009, 0.435747, 0.59373, 0.856712", \
            "0.181519, 0.210701, 0.232921, 0.267631, 0.307508, 0.366975, 0.462639, 0.620627, 0.883608", \
            "0.221742, 0.250858, 0.273087, 0.307823, 0.347739, 0.407185, 0.502852, 0.660849, 0.923841", \
            "0.279332, 0.308428, 0.330657, 0.365429, 0.405313, 0.46479, 0.560461, 0.71847, 0.981472", \
            "0.358971, 0.388961, 0.411353, 0.446196, 0.486121, 0.545645, 0.641339, 0.799343, 1.06231", \
            "0.465534, 0.498729, 0.522168, 0.557622, 0.59779, 0.657427, 0.753181, 0.911203, 1.17419" \
          );
        }
        fall_transition (delay_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303598, 0.0545157, 0.0726081, 0.102383, 0.142303, 0.211818, 0.334783, 0.545912, 0.901346", \
            "0.030477, 0.0545422, 0.0726764, 0.102499, 0.142561, 0.212034, 0.334854, 0.545923, 0.901373", \
            "0.0304771, 0.0544957, 0.0726554, 0.102519, 0.142509, 0.212052, 0.334854, 0.545947, 0.901376", \
            "0.0307265, 0.054589, 0.0727308, 0.102566, 0.142568, 0.212053, 0.334849, 0.545946, 0.901377", \
            "0.0316892, 0.0549905, 0.072968, 0.102638, 0.142532, 0.21198, 0.334823, 0.545933, 0.901372", \
            "0.0346019, 0.0568224, 0.0741599, 0.103234, 0.142838, 0.212084, 0.334867, 0.545888, 0.901326", \
            "0.0416134, 0.0626969, 0.0786057, 0.105816, 0.144294, 0.212847, 0.335207, 0.546045, 0.901355" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0270508, 0.0273618, 0.0275351, 0.0277235, 0.0278661, 0.0279898, 0.0281448, 0.028247, 0.0282821", \
            "0.0267393, 0.0270582, 0.0272149, 0.0274018, 0.0275786, 0.0277923, 0.0281197, 0.0285186, 0.0286892", \
            "0.0269082, 0.0272137, 0.0273716, 0.0275592, 0.027717, 0.0279124, 0.028229, 0.0285797, 0.0289226", \
            "0.0273375, 0.0276316, 0.0277737, 0.0279508, 0.0280741, 0.0281939, 0.0283526, 0.0285967, 0.0288397", \
            "0.0284728, 0.0287653, 0.0289103, 0.0290757, 0.0291975, 0.029284, 0.0293859, 0.0296359, 0.0301298", \
            "0.0310454, 0.0313237, 0.0314618, 0.0316083, 0.0317273, 0.0318186, 0.0318939, 0.0319439, 0.0320139", \
            "0.0365857, 0.0368447, 0.036975, 0.0371149, 0.0372334, 0.0373208, 0.0373923, 0.0374475, 0.0374927" \
          );
        }
        fall_power (power_template_7x9) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255647, 0.0259247, 0.0261114, 0.0262745, 0.0263743, 0.0264399, 0.026345, 0.0262808, 0.02621", \
            "0.0251058, 0.0254498, 0.0256301, 0.0258037, 0.0259262, 0.0259761, 0.0259809, 0.0259561, 0.0259119", \
            "0.0251813, 0.0254856, 0.0256634, 0.0258462, 0.0259591, 0.0260181, 0.0260382, 0.0260178, 0.0259842", \
            "0.0254753, 0.0257275, 0.0258866, 0.0260684, 0.0261973, 0.0262673, 0.0263004, 0.026288, 0.02626", \
            "0.0264532, 0.0266759, 0.0268206, 0.0270092, 0.0271337, 0.0272231, 0.0272707, 0.0272684, 0.0272335", \
            "0.0289169, 0.0290568, 0.0291897, 0.0293599, 0.0294925, 0.0296015, 0.0296786, 0.0297003, 0.0296731", \
            "0.0345495, 0.0345768, 0.0346804, 0.0348079, 0.0349387, 0.0350452, 0.0351331, 0.035192, 0.0352116" \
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
        fall_constraint (pulse_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.161647, 0.161147, 0.182647, 0.228147, 0.288647, 0.364397, 0.453647" \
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
        rise_constraint (constraint_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          values ( \
            "0.166685, 0.132685, 0.112685, 0.0904351, 0.0654351, 0.0324351, 0.00693506, -0.0140649", \
            "0.197185, 0.163185, 0.143185, 0.120435, 0.0954351, 0.0619351, 0.0364351, 0.0149351", \
            "0.227185, 0.193185, 0.173185, 0.150435, 0.124435, 0.0904351, 0.0649351, 0.0434351", \
            "0.282935, 0.249185, 0.228685, 0.204935, 0.177435, 0.142435, 0.115935, 0.0939351", \
            "0.369935, 0.336185, 0.314685, 0.287935, 0.257185, 0.219685, 0.192185, 0.170185", \
            "0.492185, 0.457935, 0.435185, 0.405935, 0.370685, 0.328685, 0.299185, 0.275685", \
            "0.653685, 0.617435, 0.593685, 0.562435, 0.523685, 0.477685, 0.445935, 0.420935" \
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
