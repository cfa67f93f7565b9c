/* hb_fast_1p32V_m40C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ff) from hb_tinv_2.pex.spice, hb_tinv_4.pex.spice.
   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).
   Load index = external load on the output (its own capacitance is in the tables).
   three_state_disable: 10 kOhm pull to the opposite rail,
   delay from the enable pin's 50% to the output 10% of VDD away
   from its level.  Leakage: every input state, a released output held at 0 and
   at 1 (its level is part of the state). See docs/characterization.md. */
library (hb_fast_1p32V_m40C) {
  comment : "haburst, own characterization";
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
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hb_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : hb_fast_1p32V_m40C;
  lu_table_template (hb_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (hb_energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (hb_energy_7x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (hb_tinv_2) {
    area : 14.5152;
    cell_footprint : "hb_tinv_2";
    cell_leakage_power : 396.192;
    leakage_power () {
      value : 39.5941;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 159.633;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 587.834;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 275.452;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 28.2797;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 745.454;
      when : "A&EN&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      three_state : "!EN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0212588, 0.0699892, 0.102397, 0.155459, 0.243887, 0.390966, 0.635889", \
            "0.0349773, 0.0943075, 0.12655, 0.179777, 0.268511, 0.415918, 0.66115", \
            "0.0419806, 0.11773, 0.152489, 0.205224, 0.293695, 0.441015, 0.686263", \
            "0.0515294, 0.149479, 0.195569, 0.257428, 0.345823, 0.492472, 0.737316", \
            "0.0636075, 0.191343, 0.251958, 0.334614, 0.446537, 0.59837, 0.841738", \
            "0.0776106, 0.246127, 0.325486, 0.434183, 0.583908, 0.785883, 1.0552", \
            "0.0921153, 0.315499, 0.42053, 0.563625, 0.760558, 1.02979, 1.39421" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141616, 0.0796831, 0.124851, 0.199394, 0.324122, 0.531968, 0.878356", \
            "0.0288728, 0.083791, 0.125357, 0.199336, 0.32412, 0.531963, 0.878361", \
            "0.0382645, 0.0997189, 0.135728, 0.20233, 0.324068, 0.531963, 0.878354", \
            "0.0543917, 0.131847, 0.169966, 0.227275, 0.33472, 0.532294, 0.87836", \
            "0.0815402, 0.18014, 0.228587, 0.295711, 0.392273, 0.564352, 0.883521", \
            "0.127887, 0.256596, 0.318145, 0.404206, 0.524518, 0.691555, 0.96766", \
            "0.210293, 0.380694, 0.460966, 0.571149, 0.725554, 0.940507, 1.23705" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018587, 0.0532513, 0.0759534, 0.113141, 0.175145, 0.278293, 0.450067", \
            "0.0328014, 0.0811635, 0.103935, 0.141331, 0.203584, 0.306976, 0.478994", \
            "0.0401937, 0.103919, 0.131984, 0.17006, 0.232208, 0.335582, 0.507625", \
            "0.0500889, 0.135394, 0.173662, 0.223983, 0.29066, 0.39368, 0.565509", \
            "0.0624877, 0.177797, 0.22983, 0.299135, 0.391085, 0.511226, 0.682847", \
            "0.0768725, 0.233426, 0.304306, 0.398871, 0.525682, 0.693037, 0.911221", \
            "0.0919345, 0.303677, 0.400563, 0.529919, 0.703401, 0.933874, 1.23829" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00939446, 0.0531348, 0.0836951, 0.13422, 0.218821, 0.359815, 0.594794", \
            "0.022929, 0.0593588, 0.0858225, 0.134214, 0.218817, 0.359815, 0.594804", \
            "0.032764, 0.0767323, 0.0988306, 0.140685, 0.219465, 0.359813, 0.594792", \
            "0.0493476, 0.106994, 0.133645, 0.170732, 0.237215, 0.363869, 0.594801", \
            "0.0770919, 0.155336, 0.190487, 0.238167, 0.303924, 0.409015, 0.61117", \
            "0.124273, 0.233525, 0.28077, 0.344181, 0.430711, 0.548105, 0.719134", \
            "0.207932, 0.360979, 0.427062, 0.513554, 0.629258, 0.785388, 0.996146" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0582845, 0.106268, 0.138176, 0.190859, 0.279041, 0.425975, 0.670855", \
            "0.0883415, 0.136689, 0.168608, 0.221311, 0.309503, 0.45647, 0.701406", \
            "0.108958, 0.159177, 0.191152, 0.243869, 0.332068, 0.479042, 0.723995", \
            "0.136094, 0.190422, 0.222672, 0.27549, 0.363741, 0.510719, 0.755663", \
            "0.168315, 0.230704, 0.263864, 0.316905, 0.405284, 0.552362, 0.797308", \
            "0.200929, 0.277422, 0.313433, 0.367843, 0.456601, 0.603764, 0.848823", \
            "0.222567, 0.321415, 0.363783, 0.423045, 0.513925, 0.662137, 0.907765" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182974, 0.0804528, 0.125108, 0.199438, 0.324123, 0.531968, 0.87836", \
            "0.0191063, 0.0805514, 0.12514, 0.199443, 0.324124, 0.531965, 0.87836", \
            "0.0216399, 0.0812791, 0.125432, 0.1995, 0.324125, 0.531968, 0.878362", \
            "0.0263395, 0.0833963, 0.12653, 0.199906, 0.324252, 0.531983, 0.878361", \
            "0.034272, 0.0885416, 0.129575, 0.201187, 0.324624, 0.532165, 0.878457", \
            "0.046917, 0.0998367, 0.137845, 0.205827, 0.32632, 0.532642, 0.878683", \
            "0.0665892, 0.120756, 0.156416, 0.219281, 0.334018, 0.536004, 0.880225" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199556, 0.0521883, 0.0745364, 0.111486, 0.173344, 0.276383, 0.448186", \
            "0.0352626, 0.0775798, 0.100183, 0.137199, 0.1991, 0.302219, 0.474058", \
            "0.0398142, 0.0968616, 0.12346, 0.161786, 0.223835, 0.32704, 0.498928", \
            "0.0370383, 0.122191, 0.157767, 0.205523, 0.272892, 0.376532, 0.548636", \
            "0.00977364, 0.145549, 0.198418, 0.265259, 0.352966, 0.472561, 0.647516", \
            "-0.0824298, 0.141392, 0.22532, 0.327806, 0.455078, 0.61642, 0.830547", \
            "-0.331563, 0.0438543, 0.18162, 0.346945, 0.54645, 0.78753, 1.08608" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00951211, 0.0531441, 0.083702, 0.134222, 0.218815, 0.359812, 0.594803", \
            "0.0189954, 0.0575364, 0.0855218, 0.134384, 0.218823, 0.359816, 0.594803", \
            "0.0287291, 0.0700047, 0.0948134, 0.139447, 0.219784, 0.359815, 0.594799", \
            "0.0470864, 0.0962527, 0.121961, 0.162083, 0.233398, 0.363968, 0.594805", \
            "0.0808282, 0.145681, 0.1751, 0.218153, 0.2854, 0.398684, 0.609405", \
            "0.14217, 0.234644, 0.272487, 0.323584, 0.397462, 0.510476, 0.693533", \
            "0.25348, 0.391829, 0.445421, 0.513662, 0.604666, 0.732395, 0.92399" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016805, 0.0438588, 0.061976, 0.0917629, 0.141454, 0.224168, 0.362006", \
            "0.00109047, 0.0291985, 0.0473255, 0.078052, 0.127141, 0.209207, 0.346571", \
            "-0.0114935, 0.0192201, 0.0370619, 0.0655766, 0.114538, 0.196436, 0.332775", \
            "-0.0379884, -0.00241111, 0.0175968, 0.0474665, 0.0943001, 0.172931, 0.308137", \
            "-0.0928033, -0.0511186, -0.0274418, 0.00729596, 0.0589635, 0.137511, 0.265427", \
            "-0.204215, -0.156029, -0.127871, -0.0863134, -0.0250154, 0.064834, 0.198876", \
            "-0.42877, -0.374463, -0.341559, -0.292237, -0.218672, -0.110961, 0.046033" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016805, 0.0438588, 0.061976, 0.0917629, 0.141454, 0.224168, 0.362006", \
            "0.00109047, 0.0291985, 0.0473255, 0.078052, 0.127141, 0.209207, 0.346571", \
            "-0.0114935, 0.0192201, 0.0370619, 0.0655766, 0.114538, 0.196436, 0.332775", \
            "-0.0379884, -0.00241111, 0.0175968, 0.0474665, 0.0943001, 0.172931, 0.308137", \
            "-0.0928033, -0.0511186, -0.0274418, 0.00729596, 0.0589635, 0.137511, 0.265427", \
            "-0.204215, -0.156029, -0.127871, -0.0863134, -0.0250154, 0.064834, 0.198876", \
            "-0.42877, -0.374463, -0.341559, -0.292237, -0.218672, -0.110961, 0.046033" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0639238, 0.0965093, 0.116237, 0.147905, 0.200452, 0.287831, 0.433341", \
            "0.0944891, 0.125847, 0.145425, 0.17697, 0.229455, 0.316857, 0.462475", \
            "0.117232, 0.148257, 0.167838, 0.199118, 0.251275, 0.33845, 0.483957", \
            "0.149098, 0.179933, 0.19936, 0.230648, 0.282231, 0.368825, 0.513916", \
            "0.192586, 0.225197, 0.243789, 0.274456, 0.325567, 0.410938, 0.555058", \
            "0.252312, 0.288215, 0.30767, 0.337082, 0.386762, 0.470621, 0.612636", \
            "0.335724, 0.37578, 0.397535, 0.428819, 0.476486, 0.557505, 0.696142" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0639238, 0.0965093, 0.116237, 0.147905, 0.200452, 0.287831, 0.433341", \
            "0.0944891, 0.125847, 0.145425, 0.17697, 0.229455, 0.316857, 0.462475", \
            "0.117232, 0.148257, 0.167838, 0.199118, 0.251275, 0.33845, 0.483957", \
            "0.149098, 0.179933, 0.19936, 0.230648, 0.282231, 0.368825, 0.513916", \
            "0.192586, 0.225197, 0.243789, 0.274456, 0.325567, 0.410938, 0.555058", \
            "0.252312, 0.288215, 0.30767, 0.337082, 0.386762, 0.470621, 0.612636", \
            "0.335724, 0.37578, 0.397535, 0.428819, 0.476486, 0.557505, 0.696142" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116338, 0.013071, 0.0133074, 0.0134726, 0.0135722, 0.0136356, 0.0136356", \
            "0.0123475, 0.0124215, 0.0126436, 0.0129125, 0.013171, 0.0133769, 0.0135194", \
            "0.013618, 0.012853, 0.0128305, 0.0129207, 0.0130918, 0.0132805, 0.0134442", \
            "0.0164898, 0.014586, 0.0141405, 0.0137919, 0.0135907, 0.0135313, 0.013559", \
            "0.022642, 0.0192006, 0.0181254, 0.0170301, 0.0160156, 0.0152011, 0.0146348", \
            "0.0353844, 0.0299905, 0.0279749, 0.0257281, 0.0233402, 0.0210038, 0.0189301", \
            "0.0613584, 0.0537076, 0.0504025, 0.0464178, 0.0418651, 0.0369666, 0.0320021" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00420805, -0.00262156, -0.00239804, -0.00224512, -0.00213992, -0.00209286, -0.00206606", \
            "-0.00380804, -0.00336823, -0.00305932, -0.00274726, -0.00247973, -0.0022792, -0.00214071", \
            "-0.00264157, -0.0031493, -0.00303538, -0.00283065, -0.00259261, -0.00237758, -0.0022115", \
            "0.000145811, -0.0017322, -0.00205269, -0.00223389, -0.00227332, -0.00221996, -0.00213497", \
            "0.00623568, 0.00250933, 0.00145422, 0.000480603, -0.000324837, -0.000903277, -0.00127737", \
            "0.0189346, 0.0129703, 0.0107602, 0.00841724, 0.00611499, 0.00403813, 0.00231896", \
            "0.0448829, 0.0364428, 0.032747, 0.028303, 0.0233822, 0.0184322, 0.0137738" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0068377;
      rise_capacitance : 0.00680693;
      rise_capacitance_range (0.00466765, 0.00894621);
      fall_capacitance : 0.00686846;
      fall_capacitance_range (0.0047951, 0.00894182);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00199853, -0.00203573, -0.00205249, -0.00206855, -0.00208138, -0.00209079, -0.00209524");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00243459, 0.0024745, 0.00249139, 0.00250664, 0.00252088, 0.00253382, 0.00254359");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00502931;
      rise_capacitance : 0.00520701;
      rise_capacitance_range (0.00494052, 0.0054735);
      fall_capacitance : 0.00485161;
      fall_capacitance_range (0.00479877, 0.00490444);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00523512, 0.00520611, 0.00538931, 0.00583227, 0.00683493, 0.0090358, 0.013717");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00394256, 0.0038287, 0.00386547, 0.00413175, 0.00493066, 0.0068787, 0.0112603");
        }
      }
    }
  }
  cell (hb_tinv_4) {
    area : 23.5872;
    cell_footprint : "hb_tinv_4";
    cell_leakage_power : 761.238;
    leakage_power () {
      value : 61.5789;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 301.643;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 1130.98;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 533.299;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 38.9449;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 1446.24;
      when : "A&EN&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      three_state : "!EN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0202734, 0.0452127, 0.0618373, 0.0888926, 0.133736, 0.208038, 0.331514", \
            "0.0330009, 0.0691463, 0.0866063, 0.113276, 0.158158, 0.23276, 0.356624", \
            "0.0394825, 0.0852768, 0.108149, 0.139269, 0.18384, 0.258082, 0.381816", \
            "0.0482854, 0.107101, 0.136884, 0.177976, 0.234077, 0.310559, 0.433526", \
            "0.0593276, 0.136212, 0.174924, 0.228681, 0.303342, 0.404555, 0.539973", \
            "0.0719319, 0.173586, 0.224554, 0.294997, 0.392857, 0.527401, 0.710074", \
            "0.0846597, 0.219041, 0.286804, 0.380199, 0.509248, 0.686031, 0.927979" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126417, 0.0455539, 0.0685358, 0.106397, 0.169535, 0.274445, 0.449092", \
            "0.0271457, 0.0561624, 0.0742696, 0.107861, 0.16928, 0.274391, 0.449079", \
            "0.0362398, 0.073004, 0.0917162, 0.120481, 0.174746, 0.274381, 0.449055", \
            "0.0518744, 0.0975848, 0.121554, 0.155241, 0.203535, 0.290422, 0.45148", \
            "0.07827, 0.136962, 0.167135, 0.209901, 0.270173, 0.354145, 0.493378", \
            "0.123597, 0.201082, 0.24005, 0.294405, 0.371371, 0.479089, 0.628296", \
            "0.204913, 0.307133, 0.358923, 0.430258, 0.529292, 0.666941, 0.859291" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179163, 0.0362366, 0.0480521, 0.0671358, 0.0986895, 0.150962, 0.237851", \
            "0.0311987, 0.0612815, 0.0755531, 0.0950377, 0.12678, 0.179336, 0.266542", \
            "0.0380855, 0.0773906, 0.0963601, 0.121691, 0.155556, 0.207974, 0.295143", \
            "0.0472533, 0.0996222, 0.125078, 0.159504, 0.205636, 0.266296, 0.353342", \
            "0.0586532, 0.129366, 0.163766, 0.210412, 0.273623, 0.357581, 0.467475", \
            "0.0717213, 0.167426, 0.214261, 0.277768, 0.363861, 0.479045, 0.631829", \
            "0.0851844, 0.21375, 0.277511, 0.364234, 0.481941, 0.639384, 0.848904" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0086624, 0.0305903, 0.0460637, 0.0716391, 0.114451, 0.185805, 0.30471", \
            "0.0218068, 0.042788, 0.0538104, 0.0750328, 0.114812, 0.185811, 0.304716", \
            "0.0312945, 0.0579636, 0.0712786, 0.0898962, 0.123685, 0.187864, 0.30473", \
            "0.0473264, 0.0826746, 0.0999641, 0.123748, 0.156887, 0.210199, 0.312818", \
            "0.0742438, 0.122989, 0.145973, 0.177379, 0.220657, 0.279788, 0.366393", \
            "0.120323, 0.188821, 0.220678, 0.263182, 0.32076, 0.399018, 0.505096", \
            "0.202707, 0.297629, 0.342764, 0.402524, 0.481754, 0.586764, 0.728084" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0758535, 0.104517, 0.121645, 0.148822, 0.193484, 0.267542, 0.390838", \
            "0.107912, 0.136685, 0.153837, 0.181034, 0.225741, 0.299856, 0.423293", \
            "0.135002, 0.165309, 0.182672, 0.209965, 0.254701, 0.328843, 0.452261", \
            "0.172336, 0.207461, 0.225995, 0.254115, 0.29915, 0.373376, 0.496857", \
            "0.218697, 0.26205, 0.283135, 0.313381, 0.359673, 0.434248, 0.557836", \
            "0.270249, 0.326506, 0.351953, 0.386733, 0.436536, 0.512682, 0.636531", \
            "0.316747, 0.392118, 0.424646, 0.467095, 0.524768, 0.60642, 0.732408" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211354, 0.0514204, 0.0727573, 0.108849, 0.170558, 0.274706, 0.449116", \
            "0.0213491, 0.0515016, 0.0728104, 0.108873, 0.170568, 0.274709, 0.449119", \
            "0.0240028, 0.0527507, 0.0735874, 0.109269, 0.17071, 0.274742, 0.449123", \
            "0.0302833, 0.0579251, 0.0776562, 0.11189, 0.171959, 0.275108, 0.44916", \
            "0.0406697, 0.067777, 0.0863945, 0.118493, 0.175882, 0.276754, 0.449578", \
            "0.0569301, 0.0844183, 0.102465, 0.132489, 0.185773, 0.281946, 0.451337", \
            "0.0818565, 0.110661, 0.129064, 0.158398, 0.20797, 0.297032, 0.458781" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192569, 0.0356578, 0.0469707, 0.0656608, 0.0969477, 0.149026, 0.235893", \
            "0.0336374, 0.0586155, 0.0717351, 0.0910441, 0.122416, 0.174603, 0.261514", \
            "0.0373564, 0.072524, 0.0894292, 0.112907, 0.146709, 0.199092, 0.286108", \
            "0.0330834, 0.0872909, 0.111682, 0.143718, 0.186898, 0.246753, 0.335086", \
            "0.00321261, 0.0912005, 0.12935, 0.177713, 0.239437, 0.319174, 0.426295", \
            "-0.093479, 0.0530039, 0.115189, 0.192619, 0.288555, 0.406619, 0.554659", \
            "-0.35025, -0.103196, 0.000418381, 0.128095, 0.283913, 0.471086, 0.696355" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00869788, 0.0305992, 0.0460658, 0.0716438, 0.11446, 0.185814, 0.304723", \
            "0.0180119, 0.0384794, 0.0513703, 0.0742946, 0.115038, 0.185817, 0.304733", \
            "0.0274927, 0.0508046, 0.0641066, 0.0848676, 0.121572, 0.187935, 0.304716", \
            "0.0453866, 0.0747657, 0.0897219, 0.111875, 0.146475, 0.20464, 0.311907", \
            "0.0783513, 0.118905, 0.137709, 0.163622, 0.201376, 0.259208, 0.352828", \
            "0.138431, 0.197693, 0.223825, 0.257896, 0.303885, 0.368778, 0.466289", \
            "0.247674, 0.337359, 0.376, 0.424914, 0.487659, 0.569777, 0.682812" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319358, 0.059005, 0.0767963, 0.105709, 0.153655, 0.233114, 0.365275", \
            "0.0212775, 0.0469758, 0.0654977, 0.0949885, 0.141649, 0.220266, 0.351821", \
            "0.0186262, 0.0432297, 0.0593106, 0.086594, 0.134421, 0.211703, 0.341502", \
            "0.012972, 0.0399837, 0.0563714, 0.0820054, 0.124522, 0.198845, 0.326777", \
            "-0.000446538, 0.0308764, 0.0495591, 0.0777155, 0.121038, 0.189907, 0.307608", \
            "-0.0303495, 0.00633044, 0.0283562, 0.061365, 0.110976, 0.185456, 0.300455", \
            "-0.0936918, -0.0512261, -0.0252501, 0.0139075, 0.0727898, 0.160001, 0.289322" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0319358, 0.059005, 0.0767963, 0.105709, 0.153655, 0.233114, 0.365275", \
            "0.0212775, 0.0469758, 0.0654977, 0.0949885, 0.141649, 0.220266, 0.351821", \
            "0.0186262, 0.0432297, 0.0593106, 0.086594, 0.134421, 0.211703, 0.341502", \
            "0.012972, 0.0399837, 0.0563714, 0.0820054, 0.124522, 0.198845, 0.326777", \
            "-0.000446538, 0.0308764, 0.0495591, 0.0777155, 0.121038, 0.189907, 0.307608", \
            "-0.0303495, 0.00633044, 0.0283562, 0.061365, 0.110976, 0.185456, 0.300455", \
            "-0.0936918, -0.0512261, -0.0252501, 0.0139075, 0.0727898, 0.160001, 0.289322" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109035, 0.139018, 0.158404, 0.188909, 0.238443, 0.320089, 0.455756", \
            "0.141399, 0.170903, 0.190071, 0.220397, 0.269833, 0.351499, 0.487317", \
            "0.173226, 0.201499, 0.220178, 0.249986, 0.298919, 0.380178, 0.515726", \
            "0.224403, 0.250997, 0.269165, 0.29844, 0.346357, 0.42644, 0.561046", \
            "0.295751, 0.321535, 0.33825, 0.366497, 0.41374, 0.492082, 0.624718", \
            "0.393519, 0.420435, 0.436767, 0.462804, 0.507866, 0.584559, 0.713952", \
            "0.53, 0.55897, 0.576253, 0.602466, 0.644316, 0.717093, 0.842812" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.109035, 0.139018, 0.158404, 0.188909, 0.238443, 0.320089, 0.455756", \
            "0.141399, 0.170903, 0.190071, 0.220397, 0.269833, 0.351499, 0.487317", \
            "0.173226, 0.201499, 0.220178, 0.249986, 0.298919, 0.380178, 0.515726", \
            "0.224403, 0.250997, 0.269165, 0.29844, 0.346357, 0.42644, 0.561046", \
            "0.295751, 0.321535, 0.33825, 0.366497, 0.41374, 0.492082, 0.624718", \
            "0.393519, 0.420435, 0.436767, 0.462804, 0.507866, 0.584559, 0.713952", \
            "0.53, 0.55897, 0.576253, 0.602466, 0.644316, 0.717093, 0.842812" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230104, 0.0252026, 0.0258273, 0.0263393, 0.0266983, 0.0269359, 0.0270112", \
            "0.0246282, 0.0244149, 0.0246155, 0.0250008, 0.0255182, 0.0260476, 0.0264845", \
            "0.0272356, 0.0259177, 0.0256488, 0.0255341, 0.0256397, 0.0259354, 0.0263063", \
            "0.0330499, 0.0302779, 0.0293627, 0.0284513, 0.0276712, 0.027163, 0.0269557", \
            "0.0454058, 0.0407698, 0.0389327, 0.036861, 0.0346619, 0.0325525, 0.0307745", \
            "0.0708897, 0.0640712, 0.0609746, 0.0571943, 0.052837, 0.0481364, 0.0434003", \
            "0.122723, 0.113491, 0.1089, 0.102881, 0.0953581, 0.0866197, 0.0770484" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00852931, -0.00598446, -0.00535532, -0.00486012, -0.0045034, -0.00429838, -0.00417945", \
            "-0.00752417, -0.00728198, -0.00686499, -0.0062872, -0.00564972, -0.00507573, -0.00462797", \
            "-0.00510459, -0.00619953, -0.00626626, -0.00612035, -0.00576259, -0.00529486, -0.00484085", \
            "0.000553695, -0.00232284, -0.00315, -0.00385783, -0.00432555, -0.00449481, -0.00443696", \
            "0.0127908, 0.00772509, 0.0057594, 0.00366696, 0.00163878, -0.000104741, -0.00141483", \
            "0.038193, 0.030693, 0.0272529, 0.023079, 0.0184374, 0.0137745, 0.00944682", \
            "0.0899794, 0.0798607, 0.074766, 0.0680502, 0.0596429, 0.050058, 0.04014" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0132192;
      rise_capacitance : 0.0131663;
      rise_capacitance_range (0.00880538, 0.0175273);
      fall_capacitance : 0.0132722;
      fall_capacitance_range (0.00902356, 0.0175208);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00403965, -0.00413469, -0.00417306, -0.00420915, -0.00423687, -0.00425406, -0.00425683");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00489049, 0.00498961, 0.00502928, 0.00506378, 0.00509384, 0.0051178, 0.00513124");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00801548;
      rise_capacitance : 0.00837311;
      rise_capacitance_range (0.00784152, 0.0089047);
      fall_capacitance : 0.00765785;
      fall_capacitance_range (0.00755464, 0.00776106);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0113309, 0.0112299, 0.0113275, 0.0117229, 0.0126444, 0.0146932, 0.0191557");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00490466, 0.00476623, 0.00479668, 0.0049428, 0.00555075, 0.00722614, 0.011217");
        }
      }
    }
  }
}
