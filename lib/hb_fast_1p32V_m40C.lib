/* hb_fast_1p32V_m40C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ff) from hb_tinv_2.pex.spice, hb_tinv_4.pex.spice, hb_tinv_8.pex.spice.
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
            "0.0212099, 0.069931, 0.102338, 0.155398, 0.243826, 0.390904, 0.635827", \
            "0.0348991, 0.0942562, 0.126496, 0.179721, 0.268453, 0.415858, 0.661089", \
            "0.0418896, 0.117673, 0.152438, 0.205171, 0.293639, 0.440958, 0.686204", \
            "0.0514184, 0.149413, 0.195511, 0.257375, 0.34577, 0.492417, 0.737259", \
            "0.0634671, 0.191266, 0.25189, 0.334553, 0.446482, 0.598317, 0.841683", \
            "0.0774317, 0.246033, 0.325405, 0.434111, 0.583844, 0.785826, 1.05515", \
            "0.091887, 0.315382, 0.42043, 0.563539, 0.760483, 1.02972, 1.39415" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141192, 0.079643, 0.124811, 0.199355, 0.324083, 0.531929, 0.878317", \
            "0.02882, 0.0837587, 0.125322, 0.199297, 0.324081, 0.531924, 0.878323", \
            "0.038204, 0.0996906, 0.135697, 0.202296, 0.32403, 0.531925, 0.878315", \
            "0.0543177, 0.131809, 0.169936, 0.227244, 0.334687, 0.532256, 0.878322", \
            "0.0814462, 0.180092, 0.228546, 0.295676, 0.392243, 0.56432, 0.883484", \
            "0.127762, 0.256537, 0.318095, 0.404162, 0.524481, 0.691524, 0.967629", \
            "0.210134, 0.380615, 0.460901, 0.571095, 0.725507, 0.940468, 1.23702" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185505, 0.0532104, 0.0759117, 0.113099, 0.175102, 0.278249, 0.450023", \
            "0.0327368, 0.0811269, 0.103897, 0.141292, 0.203543, 0.306934, 0.478951", \
            "0.0401143, 0.103875, 0.131945, 0.170022, 0.232169, 0.335542, 0.507583", \
            "0.0499885, 0.135341, 0.173615, 0.223942, 0.290623, 0.393641, 0.565469", \
            "0.062356, 0.177731, 0.229773, 0.299085, 0.391042, 0.511188, 0.682808", \
            "0.0767009, 0.233342, 0.304235, 0.398811, 0.52563, 0.692992, 0.911182", \
            "0.0917137, 0.303568, 0.400472, 0.529842, 0.703336, 0.933819, 1.23824" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00937689, 0.0531085, 0.083668, 0.134193, 0.218794, 0.359788, 0.594767", \
            "0.0228979, 0.059339, 0.0858005, 0.134187, 0.21879, 0.359788, 0.594776", \
            "0.03272, 0.0767129, 0.0988133, 0.140664, 0.219439, 0.359786, 0.594764", \
            "0.0492891, 0.106969, 0.133625, 0.170715, 0.237195, 0.363844, 0.594774", \
            "0.0770093, 0.155304, 0.190461, 0.238146, 0.303908, 0.408997, 0.611148", \
            "0.124157, 0.23348, 0.280735, 0.344153, 0.430688, 0.548087, 0.719117", \
            "0.207775, 0.360916, 0.427011, 0.513515, 0.629228, 0.785363, 0.996126" \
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
            "0.0582541, 0.106244, 0.138153, 0.190835, 0.279017, 0.425951, 0.670831", \
            "0.08831, 0.136665, 0.168584, 0.221288, 0.309479, 0.456447, 0.701382", \
            "0.108923, 0.159153, 0.191127, 0.243845, 0.332044, 0.479018, 0.723971", \
            "0.13605, 0.190397, 0.222637, 0.275466, 0.363717, 0.510694, 0.755638", \
            "0.168259, 0.230677, 0.263839, 0.316881, 0.405259, 0.552337, 0.797283", \
            "0.200852, 0.277391, 0.313406, 0.367818, 0.456576, 0.603739, 0.848797", \
            "0.222463, 0.321377, 0.363751, 0.423017, 0.513898, 0.66211, 0.907739" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182605, 0.080415, 0.12507, 0.1994, 0.324084, 0.531929, 0.878322", \
            "0.019071, 0.0805136, 0.125101, 0.199405, 0.324086, 0.531926, 0.878322", \
            "0.021607, 0.081242, 0.125394, 0.199461, 0.324087, 0.531929, 0.878324", \
            "0.0263048, 0.0833597, 0.126493, 0.199868, 0.324214, 0.531944, 0.878323", \
            "0.0342362, 0.0885067, 0.129538, 0.201149, 0.324585, 0.532126, 0.878419", \
            "0.0468788, 0.0998036, 0.137809, 0.20579, 0.326282, 0.532603, 0.878644", \
            "0.066549, 0.120722, 0.156383, 0.219246, 0.333981, 0.535965, 0.880186" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019934, 0.052167, 0.0745151, 0.111464, 0.173323, 0.276362, 0.448165", \
            "0.0352178, 0.077557, 0.100161, 0.137177, 0.199079, 0.302198, 0.474036", \
            "0.0397497, 0.0968334, 0.123436, 0.161764, 0.223813, 0.327018, 0.498907", \
            "0.0369365, 0.122152, 0.157736, 0.205497, 0.27287, 0.37651, 0.548614", \
            "0.00960522, 0.14549, 0.198374, 0.265225, 0.352938, 0.472538, 0.647494", \
            "-0.0827112, 0.141298, 0.22525, 0.327754, 0.455039, 0.61639, 0.830523", \
            "-0.332035, 0.0437005, 0.181508, 0.346863, 0.54639, 0.787487, 1.08604" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00948647, 0.0531164, 0.083675, 0.134195, 0.218789, 0.359785, 0.594776", \
            "0.0189674, 0.0575133, 0.0854967, 0.134358, 0.218796, 0.359789, 0.594776", \
            "0.0286953, 0.0699833, 0.0947916, 0.139422, 0.219758, 0.359788, 0.594773", \
            "0.0470394, 0.0962307, 0.12194, 0.162063, 0.233375, 0.363942, 0.594778", \
            "0.0807611, 0.145655, 0.175077, 0.218132, 0.28538, 0.398662, 0.60938", \
            "0.14207, 0.23461, 0.272461, 0.323562, 0.397441, 0.510456, 0.693512", \
            "0.253326, 0.391779, 0.445383, 0.513634, 0.604642, 0.732374, 0.923971" \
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
            "0.0167842, 0.0438409, 0.0619581, 0.0917451, 0.141436, 0.224151, 0.361989", \
            "0.00106745, 0.0291809, 0.0473076, 0.0780337, 0.127123, 0.209189, 0.346554", \
            "-0.0115195, 0.0192021, 0.037045, 0.0655596, 0.11452, 0.196419, 0.332758", \
            "-0.0380176, -0.00243144, 0.0175783, 0.0474496, 0.0942837, 0.172914, 0.30812", \
            "-0.0928364, -0.0511425, -0.0274633, 0.00727669, 0.0589462, 0.137495, 0.265411", \
            "-0.204251, -0.156057, -0.127897, -0.0863362, -0.0250355, 0.0648162, 0.19886", \
            "-0.42881, -0.374496, -0.341589, -0.292264, -0.218696, -0.110982, 0.0460144" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0167842, 0.0438409, 0.0619581, 0.0917451, 0.141436, 0.224151, 0.361989", \
            "0.00106745, 0.0291809, 0.0473076, 0.0780337, 0.127123, 0.209189, 0.346554", \
            "-0.0115195, 0.0192021, 0.037045, 0.0655596, 0.11452, 0.196419, 0.332758", \
            "-0.0380176, -0.00243144, 0.0175783, 0.0474496, 0.0942837, 0.172914, 0.30812", \
            "-0.0928364, -0.0511425, -0.0274633, 0.00727669, 0.0589462, 0.137495, 0.265411", \
            "-0.204251, -0.156057, -0.127897, -0.0863362, -0.0250355, 0.0648162, 0.19886", \
            "-0.42881, -0.374496, -0.341589, -0.292264, -0.218696, -0.110982, 0.0460144" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0639036, 0.0964958, 0.116224, 0.147893, 0.20044, 0.287818, 0.433329", \
            "0.0944706, 0.125833, 0.145412, 0.176958, 0.229442, 0.316845, 0.462463", \
            "0.117213, 0.148243, 0.167826, 0.199105, 0.251263, 0.338438, 0.483945", \
            "0.149077, 0.179919, 0.199347, 0.230635, 0.282219, 0.368812, 0.513904", \
            "0.192563, 0.225183, 0.243776, 0.274443, 0.325554, 0.410925, 0.555045", \
            "0.252286, 0.288198, 0.307656, 0.337069, 0.386749, 0.470608, 0.612622", \
            "0.335697, 0.375761, 0.397519, 0.428805, 0.476473, 0.557492, 0.696128" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0639036, 0.0964958, 0.116224, 0.147893, 0.20044, 0.287818, 0.433329", \
            "0.0944706, 0.125833, 0.145412, 0.176958, 0.229442, 0.316845, 0.462463", \
            "0.117213, 0.148243, 0.167826, 0.199105, 0.251263, 0.338438, 0.483945", \
            "0.149077, 0.179919, 0.199347, 0.230635, 0.282219, 0.368812, 0.513904", \
            "0.192563, 0.225183, 0.243776, 0.274443, 0.325554, 0.410925, 0.555045", \
            "0.252286, 0.288198, 0.307656, 0.337069, 0.386749, 0.470608, 0.612622", \
            "0.335697, 0.375761, 0.397519, 0.428805, 0.476473, 0.557492, 0.696128" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116285, 0.0130625, 0.0132982, 0.0134628, 0.0135617, 0.013625, 0.013625", \
            "0.0123449, 0.0124159, 0.0126372, 0.012905, 0.0131617, 0.0133676, 0.0135089", \
            "0.0136165, 0.0128485, 0.0128254, 0.0129145, 0.0130838, 0.0132726, 0.013435", \
            "0.0164896, 0.0145826, 0.0141364, 0.013787, 0.0135854, 0.0135247, 0.0135511", \
            "0.0226431, 0.0191982, 0.0181224, 0.0170263, 0.0160103, 0.0151958, 0.0146282", \
            "0.0353872, 0.0299895, 0.0279729, 0.0257255, 0.0233376, 0.0209999, 0.0189248", \
            "0.0613627, 0.0537078, 0.0504018, 0.0464165, 0.0418625, 0.0369626, 0.0319981" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00423234, -0.00264871, -0.00242574, -0.00227319, -0.00216823, -0.00212135, -0.00209464", \
            "-0.00382907, -0.00339249, -0.00308456, -0.00277345, -0.00250671, -0.00230678, -0.00216869", \
            "-0.00266128, -0.00317232, -0.00305935, -0.00285566, -0.00261863, -0.00240445, -0.002239", \
            "0.000127645, -0.00175395, -0.00207529, -0.00225748, -0.00229801, -0.00224572, -0.00216163", \
            "0.00621913, 0.00248886, 0.00143289, 0.0004584, -0.000348033, -0.000927584, -0.0013028", \
            "0.0189198, 0.0129513, 0.0107402, 0.00839631, 0.00609316, 0.00401533, 0.00229504", \
            "0.0448697, 0.0364254, 0.0327285, 0.0282835, 0.0233616, 0.0184107, 0.0137514" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00684385;
      rise_capacitance : 0.00681313;
      rise_capacitance_range (0.00467868, 0.00894758);
      fall_capacitance : 0.00687457;
      fall_capacitance_range (0.00480603, 0.00894311);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00202662, -0.00206371, -0.00208043, -0.00209641, -0.00210919, -0.00211857, -0.00212301");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00246284, 0.00250265, 0.00251947, 0.00253465, 0.00254885, 0.00256176, 0.00257152");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0050293;
      rise_capacitance : 0.00520701;
      rise_capacitance_range (0.00494052, 0.0054735);
      fall_capacitance : 0.00485159;
      fall_capacitance_range (0.00479874, 0.00490443);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00523521, 0.00520613, 0.00538933, 0.00583229, 0.00683496, 0.00903581, 0.0137171");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00394223, 0.00382836, 0.00386515, 0.00413146, 0.0049304, 0.00687848, 0.0112601");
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
            "0.0201636, 0.0450881, 0.0617082, 0.0887586, 0.133598, 0.207899, 0.331373", \
            "0.0328179, 0.0690179, 0.0864919, 0.113157, 0.158033, 0.23263, 0.35649", \
            "0.0392674, 0.0851301, 0.108016, 0.139148, 0.183722, 0.257958, 0.381686", \
            "0.0480229, 0.10693, 0.136731, 0.177838, 0.233953, 0.310441, 0.433404", \
            "0.0589952, 0.136007, 0.174742, 0.228519, 0.303197, 0.404426, 0.539856", \
            "0.0715076, 0.173329, 0.224331, 0.294803, 0.392687, 0.52725, 0.709939", \
            "0.0841178, 0.218713, 0.286523, 0.379958, 0.509041, 0.685852, 0.927821" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0125892, 0.0454598, 0.0684425, 0.106309, 0.169445, 0.274358, 0.449004", \
            "0.0270231, 0.0561019, 0.0741979, 0.107783, 0.169188, 0.274302, 0.448991", \
            "0.0361003, 0.0729149, 0.0916541, 0.120412, 0.174667, 0.274296, 0.448966", \
            "0.0517009, 0.0974738, 0.121461, 0.15516, 0.203469, 0.290348, 0.451398", \
            "0.0780476, 0.136832, 0.167023, 0.209801, 0.270089, 0.354075, 0.493307", \
            "0.123307, 0.200914, 0.239906, 0.294284, 0.371267, 0.478998, 0.628218", \
            "0.204542, 0.306909, 0.358733, 0.430104, 0.529162, 0.666828, 0.859195" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178338, 0.0361467, 0.0479587, 0.0670404, 0.0985927, 0.150864, 0.237752", \
            "0.0310447, 0.061181, 0.0754621, 0.0949515, 0.126691, 0.179243, 0.266447", \
            "0.0378974, 0.0772716, 0.096255, 0.121597, 0.155471, 0.207885, 0.295051", \
            "0.0470129, 0.0994772, 0.12495, 0.159393, 0.205538, 0.266209, 0.353254", \
            "0.0583419, 0.129182, 0.163609, 0.210276, 0.273505, 0.357479, 0.467385", \
            "0.0713149, 0.16719, 0.214059, 0.277598, 0.363715, 0.478921, 0.631722", \
            "0.0846586, 0.21344, 0.277247, 0.364014, 0.481755, 0.639228, 0.848773" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00861852, 0.0305288, 0.0460022, 0.0715763, 0.114388, 0.185744, 0.304647", \
            "0.0217257, 0.0427543, 0.0537687, 0.0749848, 0.114758, 0.18575, 0.304653", \
            "0.031191, 0.0579116, 0.0712357, 0.0898611, 0.12364, 0.187812, 0.304668", \
            "0.0471832, 0.0826054, 0.0999066, 0.1237, 0.15685, 0.210159, 0.312766", \
            "0.074048, 0.122894, 0.145895, 0.177314, 0.220605, 0.279746, 0.366356", \
            "0.12005, 0.188685, 0.220568, 0.263095, 0.320691, 0.398962, 0.505052", \
            "0.202338, 0.297436, 0.342609, 0.402401, 0.481657, 0.586689, 0.728023" \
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
            "0.0757639, 0.104455, 0.121586, 0.148766, 0.193428, 0.267486, 0.390783", \
            "0.107821, 0.136623, 0.153779, 0.180977, 0.225685, 0.2998, 0.423237", \
            "0.1349, 0.165246, 0.182613, 0.209908, 0.254645, 0.328787, 0.452205", \
            "0.172209, 0.207391, 0.225933, 0.254058, 0.299093, 0.37332, 0.496801", \
            "0.21853, 0.261968, 0.283066, 0.31332, 0.359615, 0.434191, 0.557779", \
            "0.270021, 0.326406, 0.35187, 0.386664, 0.436476, 0.512624, 0.636474", \
            "0.316423, 0.391983, 0.424539, 0.467018, 0.524699, 0.606358, 0.73235" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210498, 0.0513374, 0.0726736, 0.108764, 0.170471, 0.274618, 0.449027", \
            "0.021268, 0.0514188, 0.0727258, 0.108786, 0.17048, 0.274621, 0.449031", \
            "0.0239257, 0.0526683, 0.0735052, 0.109184, 0.170624, 0.274654, 0.449034", \
            "0.0302049, 0.0578464, 0.0775748, 0.111808, 0.171874, 0.275021, 0.449073", \
            "0.0405893, 0.0676992, 0.0863204, 0.118412, 0.175798, 0.276668, 0.449489", \
            "0.0568494, 0.0843424, 0.102393, 0.132414, 0.185695, 0.281863, 0.451249", \
            "0.0817742, 0.11058, 0.128987, 0.158332, 0.207895, 0.296951, 0.458695" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192074, 0.0356112, 0.0469242, 0.0656143, 0.0969011, 0.14898, 0.235847", \
            "0.0335378, 0.058557, 0.0716836, 0.0909968, 0.122369, 0.174556, 0.261467", \
            "0.0372084, 0.0724467, 0.0893648, 0.112852, 0.146661, 0.199045, 0.286061", \
            "0.0328479, 0.0871769, 0.111591, 0.143646, 0.186839, 0.246703, 0.335039", \
            "0.00282258, 0.0910208, 0.129211, 0.177606, 0.239355, 0.31911, 0.426242", \
            "-0.0941314, 0.0527096, 0.114964, 0.19245, 0.28843, 0.406527, 0.554588", \
            "-0.351358, -0.103687, 4.64149e-05, 0.127821, 0.283714, 0.470943, 0.696251" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00864129, 0.0305354, 0.0460057, 0.0715827, 0.114399, 0.185753, 0.304662", \
            "0.0179489, 0.0384299, 0.051316, 0.0742394, 0.114978, 0.185756, 0.304671", \
            "0.0274093, 0.0507521, 0.0640587, 0.0848203, 0.121518, 0.187875, 0.304654", \
            "0.0452742, 0.0747022, 0.0896685, 0.111826, 0.146429, 0.204589, 0.311851", \
            "0.078187, 0.118823, 0.137644, 0.163566, 0.201325, 0.259161, 0.352779", \
            "0.138189, 0.197579, 0.223736, 0.257826, 0.303827, 0.368729, 0.466244", \
            "0.247298, 0.33719, 0.37587, 0.424815, 0.487585, 0.569717, 0.682761" \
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
            "0.0318516, 0.0589301, 0.0767228, 0.105637, 0.153583, 0.233043, 0.365205", \
            "0.0212016, 0.0469005, 0.0654201, 0.0949193, 0.141579, 0.220195, 0.35175", \
            "0.0185463, 0.0431632, 0.0592437, 0.0865242, 0.134349, 0.211634, 0.341432", \
            "0.0128826, 0.0399137, 0.0563056, 0.0819421, 0.124458, 0.198777, 0.326709", \
            "-0.00055122, 0.0307958, 0.0494845, 0.0776481, 0.120975, 0.189845, 0.307542", \
            "-0.0304711, 0.00623539, 0.0282696, 0.0612868, 0.110906, 0.185392, 0.300394", \
            "-0.0938264, -0.0513381, -0.0253547, 0.0138148, 0.0727072, 0.159927, 0.289256" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0318516, 0.0589301, 0.0767228, 0.105637, 0.153583, 0.233043, 0.365205", \
            "0.0212016, 0.0469005, 0.0654201, 0.0949193, 0.141579, 0.220195, 0.35175", \
            "0.0185463, 0.0431632, 0.0592437, 0.0865242, 0.134349, 0.211634, 0.341432", \
            "0.0128826, 0.0399137, 0.0563056, 0.0819421, 0.124458, 0.198777, 0.326709", \
            "-0.00055122, 0.0307958, 0.0494845, 0.0776481, 0.120975, 0.189845, 0.307542", \
            "-0.0304711, 0.00623539, 0.0282696, 0.0612868, 0.110906, 0.185392, 0.300394", \
            "-0.0938264, -0.0513381, -0.0253547, 0.0138148, 0.0727072, 0.159927, 0.289256" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108959, 0.138951, 0.15834, 0.188849, 0.238385, 0.320031, 0.455697", \
            "0.141325, 0.170837, 0.190009, 0.220337, 0.269775, 0.351442, 0.487259", \
            "0.173156, 0.201435, 0.220117, 0.249927, 0.298861, 0.38012, 0.515669", \
            "0.224335, 0.250936, 0.269104, 0.298382, 0.3463, 0.426383, 0.560989", \
            "0.295681, 0.321478, 0.338194, 0.36644, 0.413684, 0.492026, 0.62466", \
            "0.393445, 0.420376, 0.436713, 0.462751, 0.50781, 0.584503, 0.713896", \
            "0.529921, 0.558906, 0.576196, 0.602414, 0.644265, 0.717039, 0.842758" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108959, 0.138951, 0.15834, 0.188849, 0.238385, 0.320031, 0.455697", \
            "0.141325, 0.170837, 0.190009, 0.220337, 0.269775, 0.351442, 0.487259", \
            "0.173156, 0.201435, 0.220117, 0.249927, 0.298861, 0.38012, 0.515669", \
            "0.224335, 0.250936, 0.269104, 0.298382, 0.3463, 0.426383, 0.560989", \
            "0.295681, 0.321478, 0.338194, 0.36644, 0.413684, 0.492026, 0.62466", \
            "0.393445, 0.420376, 0.436713, 0.462751, 0.50781, 0.584503, 0.713896", \
            "0.529921, 0.558906, 0.576196, 0.602414, 0.644265, 0.717039, 0.842758" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229353, 0.0251163, 0.0257374, 0.0262456, 0.0266033, 0.0268396, 0.0269122", \
            "0.0245651, 0.0243426, 0.0245399, 0.0249203, 0.0254338, 0.0259578, 0.0263921", \
            "0.0271775, 0.0258497, 0.0255779, 0.0254588, 0.0255605, 0.0258509, 0.0262178", \
            "0.0329976, 0.0302143, 0.0292963, 0.0283813, 0.0275986, 0.0270851, 0.0268726", \
            "0.04536, 0.0407114, 0.038871, 0.0367963, 0.0345932, 0.0324812, 0.0306979", \
            "0.0708509, 0.0640189, 0.0609185, 0.0571349, 0.0527736, 0.0480691, 0.043329", \
            "0.122691, 0.113446, 0.10885, 0.102828, 0.0953, 0.0865577, 0.0769824" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00858543, -0.00605046, -0.00542439, -0.00493185, -0.00457714, -0.00437341, -0.00425535", \
            "-0.00756549, -0.0073338, -0.00692056, -0.00634706, -0.005714, -0.00514391, -0.0046992", \
            "-0.00513975, -0.00624612, -0.00631629, -0.00617446, -0.0058214, -0.00535836, -0.00490849", \
            "0.000525455, -0.00236387, -0.00319444, -0.00390595, -0.00437795, -0.0045521, -0.00449922", \
            "0.0127699, 0.00769048, 0.00572085, 0.00362455, 0.00159249, -0.000155351, -0.00147036", \
            "0.0381798, 0.0306653, 0.027221, 0.0230428, 0.0183968, 0.0137298, 0.00939798", \
            "0.0899737, 0.0798402, 0.0747412, 0.0680209, 0.0596088, 0.0500193, 0.040097" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0131974;
      rise_capacitance : 0.0131445;
      rise_capacitance_range (0.00880667, 0.0174823);
      fall_capacitance : 0.0132502;
      fall_capacitance_range (0.00902455, 0.0174759);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00411542, -0.00420981, -0.00424791, -0.00428372, -0.00431117, -0.00432821, -0.00433095");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00496828, 0.00506691, 0.00510606, 0.00514024, 0.00517006, 0.0051939, 0.00520732");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00801545;
      rise_capacitance : 0.00837311;
      rise_capacitance_range (0.00784152, 0.0089047);
      fall_capacitance : 0.00765778;
      fall_capacitance_range (0.00755458, 0.00776098);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0113316, 0.0112307, 0.0113282, 0.0117235, 0.0126449, 0.0146936, 0.019156");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00490354, 0.0047649, 0.0047954, 0.00494168, 0.00554977, 0.00722528, 0.0112162");
        }
      }
    }
  }
  cell (hb_tinv_8) {
    area : 38.1024;
    cell_footprint : "hb_tinv_8";
    cell_leakage_power : 1492.44;
    leakage_power () {
      value : 106.641;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 586.775;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 2218.41;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 1050.08;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 61.3684;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 2848.9;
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
            "0.0202751, 0.0329955, 0.0415012, 0.0552461, 0.0778778, 0.115312, 0.177526", \
            "0.0328038, 0.0536728, 0.0648622, 0.0804451, 0.102649, 0.13998, 0.202441", \
            "0.0391651, 0.0653765, 0.0797028, 0.0998598, 0.127808, 0.166107, 0.228038", \
            "0.0478088, 0.0814645, 0.0998604, 0.125998, 0.162839, 0.213262, 0.281147", \
            "0.0586362, 0.102737, 0.126736, 0.160728, 0.208767, 0.275528, 0.366725", \
            "0.0709567, 0.129281, 0.161012, 0.205842, 0.268885, 0.356283, 0.476778", \
            "0.0833042, 0.160043, 0.202224, 0.261858, 0.345562, 0.461039, 0.619446" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122149, 0.0284113, 0.0398387, 0.0588549, 0.0908304, 0.144083, 0.232568", \
            "0.02672, 0.0438583, 0.0522132, 0.0664556, 0.0936625, 0.143843, 0.232371", \
            "0.0357545, 0.0564545, 0.0680857, 0.0848513, 0.108373, 0.152174, 0.233523", \
            "0.051308, 0.0770964, 0.0915641, 0.112505, 0.142477, 0.184303, 0.254478", \
            "0.077593, 0.111092, 0.129466, 0.155811, 0.193797, 0.247479, 0.322496", \
            "0.122766, 0.167176, 0.191353, 0.225593, 0.274054, 0.342313, 0.438416", \
            "0.203897, 0.26191, 0.294225, 0.339828, 0.403766, 0.492182, 0.61478" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180168, 0.0276741, 0.033947, 0.0439229, 0.0601605, 0.0867623, 0.130729", \
            "0.0311366, 0.0487406, 0.0580069, 0.0707291, 0.087978, 0.114762, 0.15906", \
            "0.0379331, 0.0607914, 0.0729476, 0.089815, 0.112834, 0.143514, 0.187724", \
            "0.0469764, 0.0774007, 0.0935831, 0.11613, 0.147275, 0.18915, 0.244406", \
            "0.0582057, 0.0992307, 0.121097, 0.15155, 0.193654, 0.250738, 0.327065", \
            "0.0710596, 0.12639, 0.156079, 0.197513, 0.254822, 0.332491, 0.436765", \
            "0.0842688, 0.158116, 0.198278, 0.254603, 0.332773, 0.438911, 0.58139" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00849054, 0.0194277, 0.027257, 0.0401947, 0.0618409, 0.0978788, 0.157984", \
            "0.0215926, 0.0336505, 0.0402656, 0.0494107, 0.0665824, 0.0990134, 0.157979", \
            "0.031017, 0.0464336, 0.0547419, 0.0664844, 0.0830152, 0.11005, 0.162068", \
            "0.0469512, 0.0675975, 0.0784467, 0.0937166, 0.115137, 0.144784, 0.188531", \
            "0.0737195, 0.102481, 0.117279, 0.13767, 0.165945, 0.204864, 0.258071", \
            "0.119577, 0.159958, 0.180804, 0.209221, 0.247774, 0.299692, 0.370252", \
            "0.201741, 0.256897, 0.286255, 0.32651, 0.380903, 0.452909, 0.548145" \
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
            "0.109006, 0.129268, 0.140649, 0.157423, 0.18285, 0.222252, 0.285302", \
            "0.141534, 0.161826, 0.173203, 0.189984, 0.215451, 0.254904, 0.318083", \
            "0.173129, 0.193659, 0.205097, 0.221944, 0.247459, 0.286991, 0.350195", \
            "0.224617, 0.248559, 0.261125, 0.27904, 0.305312, 0.34527, 0.408742", \
            "0.291838, 0.322669, 0.338119, 0.359276, 0.388933, 0.431618, 0.496541", \
            "0.371988, 0.413121, 0.433119, 0.459683, 0.49528, 0.543876, 0.613236", \
            "0.456791, 0.512615, 0.539314, 0.574133, 0.619332, 0.678119, 0.75719" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0290901, 0.0449441, 0.0555613, 0.072866, 0.101968, 0.151514, 0.236382", \
            "0.029113, 0.0449568, 0.0555729, 0.0728775, 0.101984, 0.151521, 0.236401", \
            "0.029785, 0.0453435, 0.0558626, 0.0730941, 0.102123, 0.151588, 0.236426", \
            "0.0369985, 0.0511934, 0.0609163, 0.0770671, 0.104828, 0.153113, 0.237096", \
            "0.0505542, 0.0646792, 0.0742049, 0.0896844, 0.115808, 0.161192, 0.241749", \
            "0.0717093, 0.0860834, 0.0957623, 0.111166, 0.136332, 0.17883, 0.254107", \
            "0.104011, 0.118653, 0.128915, 0.144941, 0.170346, 0.21141, 0.281223" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0192094, 0.0275878, 0.0333251, 0.0427863, 0.0585918, 0.0848517, 0.128689", \
            "0.033253, 0.047534, 0.0554067, 0.0668328, 0.0837373, 0.110165, 0.154088", \
            "0.03669, 0.0573423, 0.0681205, 0.0830706, 0.104039, 0.13384, 0.178363", \
            "0.0319144, 0.0643019, 0.0806246, 0.102492, 0.131653, 0.170527, 0.223811", \
            "0.00116992, 0.0542453, 0.0804723, 0.114963, 0.159577, 0.216257, 0.28891", \
            "-0.0970149, -0.00816002, 0.0352249, 0.0916972, 0.163624, 0.25275, 0.362325", \
            "-0.356341, -0.206083, -0.133118, -0.0387698, 0.0802906, 0.22588, 0.401287" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00858438, 0.0194944, 0.0272991, 0.0402207, 0.0618428, 0.0978937, 0.157939", \
            "0.0177712, 0.0287721, 0.0356375, 0.0463883, 0.0653426, 0.0990635, 0.157944", \
            "0.0271594, 0.0401593, 0.0476941, 0.0591126, 0.0769931, 0.106963, 0.161572", \
            "0.0449262, 0.061933, 0.0710569, 0.0841144, 0.10345, 0.133203, 0.181189", \
            "0.0776751, 0.101726, 0.114002, 0.130715, 0.153865, 0.186951, 0.236798", \
            "0.137402, 0.172929, 0.190662, 0.214163, 0.245221, 0.286541, 0.343816", \
            "0.246051, 0.30007, 0.326782, 0.361739, 0.406829, 0.464275, 0.53871" \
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
            "0.0617658, 0.0896043, 0.107824, 0.137043, 0.184841, 0.263397, 0.393282", \
            "0.0523573, 0.0824206, 0.0986527, 0.125913, 0.172203, 0.24986, 0.37944", \
            "0.0525301, 0.0765351, 0.0937786, 0.123195, 0.170064, 0.244817, 0.371883", \
            "0.0622764, 0.0849041, 0.0999226, 0.124762, 0.167813, 0.243177, 0.366728", \
            "0.0820959, 0.106973, 0.12275, 0.147426, 0.18708, 0.253269, 0.369325", \
            "0.117785, 0.14682, 0.165, 0.192873, 0.235858, 0.302408, 0.409245", \
            "0.18303, 0.217387, 0.23895, 0.2719, 0.322128, 0.397736, 0.512163" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0617658, 0.0896043, 0.107824, 0.137043, 0.184841, 0.263397, 0.393282", \
            "0.0523573, 0.0824206, 0.0986527, 0.125913, 0.172203, 0.24986, 0.37944", \
            "0.0525301, 0.0765351, 0.0937786, 0.123195, 0.170064, 0.244817, 0.371883", \
            "0.0622764, 0.0849041, 0.0999226, 0.124762, 0.167813, 0.243177, 0.366728", \
            "0.0820959, 0.106973, 0.12275, 0.147426, 0.18708, 0.253269, 0.369325", \
            "0.117785, 0.14682, 0.165, 0.192873, 0.235858, 0.302408, 0.409245", \
            "0.18303, 0.217387, 0.23895, 0.2719, 0.322128, 0.397736, 0.512163" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204328, 0.230926, 0.249343, 0.279209, 0.327863, 0.407291, 0.538641", \
            "0.236967, 0.263675, 0.282128, 0.312017, 0.360696, 0.440205, 0.571727", \
            "0.269696, 0.296359, 0.31473, 0.344444, 0.39283, 0.471967, 0.603148", \
            "0.335441, 0.361408, 0.379285, 0.408257, 0.455598, 0.533443, 0.663297", \
            "0.445514, 0.469284, 0.486026, 0.513874, 0.559812, 0.635282, 0.762015", \
            "0.598976, 0.621496, 0.636567, 0.661803, 0.705617, 0.77936, 0.90245", \
            "0.810426, 0.833458, 0.848302, 0.871957, 0.91152, 0.981112, 1.10077" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.204328, 0.230926, 0.249343, 0.279209, 0.327863, 0.407291, 0.538641", \
            "0.236967, 0.263675, 0.282128, 0.312017, 0.360696, 0.440205, 0.571727", \
            "0.269696, 0.296359, 0.31473, 0.344444, 0.39283, 0.471967, 0.603148", \
            "0.335441, 0.361408, 0.379285, 0.408257, 0.455598, 0.533443, 0.663297", \
            "0.445514, 0.469284, 0.486026, 0.513874, 0.559812, 0.635282, 0.762015", \
            "0.598976, 0.621496, 0.636567, 0.661803, 0.705617, 0.77936, 0.90245", \
            "0.810426, 0.833458, 0.848302, 0.871957, 0.91152, 0.981112, 1.10077" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0468674, 0.049734, 0.0509862, 0.0522733, 0.0533768, 0.0541886, 0.0546097", \
            "0.0502304, 0.0496989, 0.0497311, 0.050028, 0.0506946, 0.0516767, 0.0527485", \
            "0.0554911, 0.0536234, 0.0529866, 0.0524119, 0.0520687, 0.0521453, 0.0526403", \
            "0.0671545, 0.0635686, 0.0620391, 0.060287, 0.0584496, 0.0567851, 0.0555826", \
            "0.091851, 0.0862083, 0.0834728, 0.080058, 0.0760637, 0.0717354, 0.0674401", \
            "0.1427, 0.134759, 0.130569, 0.124976, 0.11788, 0.109549, 0.100375", \
            "0.246051, 0.235608, 0.229796, 0.221674, 0.210688, 0.196702, 0.180063" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0174104, -0.0139289, -0.0125643, -0.0112352, -0.0101273, -0.00935302, -0.0088734", \
            "-0.0152783, -0.0153354, -0.0149828, -0.014273, -0.0131855, -0.0118964, -0.0106591", \
            "-0.0103814, -0.0120942, -0.0125337, -0.0127664, -0.0126119, -0.0120027, -0.0110861", \
            "0.000967209, -0.00282099, -0.00436653, -0.00600807, -0.00752363, -0.00862565, -0.00913605", \
            "0.0254126, 0.0192713, 0.0162821, 0.0125985, 0.00846953, 0.00434461, 0.000652456", \
            "0.0760853, 0.0674004, 0.0627805, 0.0565811, 0.0487263, 0.0397109, 0.0303686", \
            "0.179335, 0.167946, 0.161552, 0.152566, 0.14034, 0.124718, 0.106291" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0263;
      rise_capacitance : 0.0262213;
      rise_capacitance_range (0.0171105, 0.0353321);
      fall_capacitance : 0.0263787;
      fall_capacitance_range (0.0174367, 0.0353207);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00830145, -0.00850813, -0.00858829, -0.0086651, -0.00872368, -0.00875538, -0.00875297");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00995522, 0.0101699, 0.0102535, 0.0103273, 0.01039, 0.0104347, 0.0104535");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0139805;
      rise_capacitance : 0.014703;
      rise_capacitance_range (0.0136409, 0.0157652);
      fall_capacitance : 0.013258;
      fall_capacitance_range (0.0130641, 0.0134519);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0236219, 0.0234806, 0.0235207, 0.023743, 0.0245475, 0.0264113, 0.0305443");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00664978, 0.00645699, 0.00645456, 0.00658751, 0.00698531, 0.00829728, 0.0117449");
        }
      }
    }
  }
}
