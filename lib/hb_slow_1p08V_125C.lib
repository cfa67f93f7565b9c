/* hb_slow_1p08V_125C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ss) from hb_tinv_2.pex.spice.
   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).
   Load index = external load on Y (Y's own capacitance is in the tables).
   three_state_disable: 10 kOhm pull to the opposite rail,
   delay EN 50% -> Y 10% of VDD away from its level.
   Hi-Z leakage: mean of Y held at VSS and at VDD. See docs/characterization.md. */
library (hb_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hb_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : hb_slow_1p08V_125C;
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
    cell_leakage_power : 674.693;
    leakage_power () {
      value : 553.882;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 360.849;
      when : "!A&EN";
    }
    leakage_power () {
      value : 414.663;
      when : "A&!EN";
    }
    leakage_power () {
      value : 1369.38;
      when : "A&EN";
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
            "0.0794657, 0.186158, 0.257974, 0.376148, 0.5735, 0.901975, 1.44903", \
            "0.106564, 0.214499, 0.286645, 0.4051, 0.602685, 0.931382, 1.47875", \
            "0.129335, 0.239938, 0.312297, 0.430958, 0.628718, 0.957547, 1.505", \
            "0.16272, 0.291425, 0.364371, 0.483445, 0.681553, 1.01065, 1.55831", \
            "0.205699, 0.378118, 0.464515, 0.588834, 0.787746, 1.11741, 1.66547", \
            "0.251689, 0.499599, 0.615739, 0.774335, 0.997615, 1.33046, 1.87948", \
            "0.303492, 0.65655, 0.82143, 1.04041, 1.33478, 1.73644, 2.30663" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0469124, 0.18964, 0.288079, 0.450568, 0.722309, 1.17489, 1.92888", \
            "0.0469136, 0.189641, 0.28808, 0.450569, 0.722308, 1.17489, 1.92888", \
            "0.0536933, 0.189864, 0.288102, 0.450568, 0.722309, 1.17489, 1.92888", \
            "0.0705153, 0.200933, 0.292639, 0.450755, 0.72231, 1.17489, 1.92888", \
            "0.106157, 0.246601, 0.328025, 0.471152, 0.727208, 1.17489, 1.92888", \
            "0.174182, 0.342645, 0.430652, 0.563645, 0.788195, 1.19889, 1.92968", \
            "0.284815, 0.509294, 0.617005, 0.769492, 0.996861, 1.35579, 2.01144" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0545666, 0.136404, 0.190664, 0.27965, 0.427993, 0.674678, 1.08534", \
            "0.0864312, 0.168943, 0.223433, 0.312606, 0.461094, 0.707908, 1.11875", \
            "0.112681, 0.199076, 0.253711, 0.343025, 0.49163, 0.738531, 1.14943", \
            "0.15192, 0.258276, 0.313994, 0.403573, 0.552402, 0.799476, 1.2105", \
            "0.205097, 0.354435, 0.425301, 0.524162, 0.673882, 0.921345, 1.33264", \
            "0.272302, 0.49333, 0.59367, 0.726796, 0.90821, 1.16437, 1.57644", \
            "0.362389, 0.683237, 0.831179, 1.02417, 1.27652, 1.60904, 2.06234" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0355011, 0.136357, 0.206893, 0.323726, 0.51948, 0.845762, 1.38948", \
            "0.0368147, 0.136315, 0.206885, 0.323727, 0.519482, 0.845759, 1.38948", \
            "0.0458924, 0.137328, 0.206848, 0.323723, 0.519481, 0.845762, 1.38948", \
            "0.0656536, 0.152112, 0.214598, 0.325223, 0.519482, 0.845762, 1.38948", \
            "0.103738, 0.202368, 0.257798, 0.352952, 0.529654, 0.845938, 1.38948", \
            "0.17049, 0.299633, 0.363116, 0.45661, 0.605753, 0.884331, 1.39547", \
            "0.275014, 0.464857, 0.549129, 0.662907, 0.825634, 1.07153, 1.5073" \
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
            "0.0962402, 0.202643, 0.274182, 0.392162, 0.589387, 0.917796, 1.46483", \
            "0.132269, 0.239088, 0.310656, 0.428655, 0.625916, 0.954395, 1.50162", \
            "0.167887, 0.274788, 0.346322, 0.464303, 0.661546, 0.990007, 1.53721", \
            "0.226403, 0.33563, 0.406881, 0.524657, 0.721765, 1.05015, 1.59732", \
            "0.307856, 0.426583, 0.497238, 0.614145, 0.810689, 1.13871, 1.68566", \
            "0.41261, 0.553522, 0.623835, 0.740127, 0.935758, 1.26229, 1.80848", \
            "0.536291, 0.719829, 0.793741, 0.908531, 1.10233, 1.42815, 1.97264" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.113602, 0.190014, 0.28812, 0.450569, 0.722309, 1.17489, 1.92888", \
            "0.105218, 0.190016, 0.288121, 0.45057, 0.722309, 1.17489, 1.92888", \
            "0.0710265, 0.190072, 0.288127, 0.450568, 0.722309, 1.17489, 1.92888", \
            "0.0719953, 0.190005, 0.288284, 0.450576, 0.72231, 1.17489, 1.92888", \
            "0.0870437, 0.192043, 0.287071, 0.448713, 0.721447, 1.17489, 1.92888", \
            "0.118209, 0.2061, 0.292635, 0.449164, 0.719571, 1.17223, 1.92787", \
            "0.170736, 0.246542, 0.318151, 0.46035, 0.722433, 1.1722, 1.92546" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258513, 0.100913, 0.154903, 0.243943, 0.39237, 0.639098, 1.04977", \
            "0.0515564, 0.13283, 0.186816, 0.275824, 0.424259, 0.671035, 1.08184", \
            "0.065094, 0.164823, 0.218711, 0.307617, 0.456006, 0.702757, 1.11355", \
            "0.0787524, 0.224484, 0.283263, 0.371743, 0.519928, 0.766554, 1.17728", \
            "0.0820486, 0.307069, 0.392761, 0.499992, 0.648678, 0.894802, 1.30522", \
            "0.047181, 0.404612, 0.535938, 0.695404, 0.895051, 1.15254, 1.56177", \
            "-0.0944224, 0.483721, 0.693804, 0.940228, 1.24224, 1.61327, 2.07826" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0166079, 0.125903, 0.199491, 0.321222, 0.519313, 0.84576, 1.38948", \
            "0.0297001, 0.125543, 0.198907, 0.320721, 0.51927, 0.845758, 1.38948", \
            "0.0436834, 0.132605, 0.199801, 0.320113, 0.519208, 0.845759, 1.38948", \
            "0.0689615, 0.164437, 0.219339, 0.326204, 0.51902, 0.845758, 1.38948", \
            "0.113956, 0.242747, 0.292978, 0.376581, 0.542147, 0.846951, 1.38948", \
            "0.194284, 0.379063, 0.444147, 0.532782, 0.665463, 0.912327, 1.40029", \
            "0.341889, 0.614123, 0.704809, 0.820353, 0.985041, 1.19303, 1.57001" \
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
            "0.00891166, 0.0374586, 0.0551201, 0.0846819, 0.136441, 0.227374, 0.380128", \
            "-0.0312917, 0.00798401, 0.028929, 0.0618711, 0.111894, 0.198478, 0.350699", \
            "-0.0716293, -0.0240578, -0.000740295, 0.0334715, 0.0875521, 0.172702, 0.32198", \
            "-0.154415, -0.0953124, -0.0661762, -0.0258038, 0.0325095, 0.122156, 0.266875", \
            "-0.322239, -0.25043, -0.21292, -0.161093, -0.0891845, 0.0119546, 0.162806", \
            "-0.6593, -0.575452, -0.528582, -0.461925, -0.368527, -0.240194, -0.062296", \
            "-1.33486, -1.24049, -1.18467, -1.10249, -0.98331, -0.816207, -0.586536" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00891166, 0.0374586, 0.0551201, 0.0846819, 0.136441, 0.227374, 0.380128", \
            "-0.0312917, 0.00798401, 0.028929, 0.0618711, 0.111894, 0.198478, 0.350699", \
            "-0.0716293, -0.0240578, -0.000740295, 0.0334715, 0.0875521, 0.172702, 0.32198", \
            "-0.154415, -0.0953124, -0.0661762, -0.0258038, 0.0325095, 0.122156, 0.266875", \
            "-0.322239, -0.25043, -0.21292, -0.161093, -0.0891845, 0.0119546, 0.162806", \
            "-0.6593, -0.575452, -0.528582, -0.461925, -0.368527, -0.240194, -0.062296", \
            "-1.33486, -1.24049, -1.18467, -1.10249, -0.98331, -0.816207, -0.586536" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0656242, 0.104163, 0.12705, 0.164638, 0.226374, 0.328876, 0.500289", \
            "0.0994949, 0.139474, 0.162461, 0.199976, 0.261585, 0.364018, 0.535475", \
            "0.12685, 0.170286, 0.193355, 0.230802, 0.292279, 0.394462, 0.56572", \
            "0.168264, 0.217683, 0.24165, 0.278545, 0.340369, 0.442017, 0.612724", \
            "0.221265, 0.279521, 0.307622, 0.346669, 0.407399, 0.508131, 0.677416", \
            "0.284218, 0.351634, 0.385595, 0.431663, 0.496027, 0.596044, 0.763765", \
            "0.354167, 0.430203, 0.470569, 0.525992, 0.601586, 0.706742, 0.872121" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0656242, 0.104163, 0.12705, 0.164638, 0.226374, 0.328876, 0.500289", \
            "0.0994949, 0.139474, 0.162461, 0.199976, 0.261585, 0.364018, 0.535475", \
            "0.12685, 0.170286, 0.193355, 0.230802, 0.292279, 0.394462, 0.56572", \
            "0.168264, 0.217683, 0.24165, 0.278545, 0.340369, 0.442017, 0.612724", \
            "0.221265, 0.279521, 0.307622, 0.346669, 0.407399, 0.508131, 0.677416", \
            "0.284218, 0.351634, 0.385595, 0.431663, 0.496027, 0.596044, 0.763765", \
            "0.354167, 0.430203, 0.470569, 0.525992, 0.601586, 0.706742, 0.872121" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140091, 0.0141542, 0.0141871, 0.0142222, 0.0142517, 0.0143024, 0.014297", \
            "0.0137355, 0.0139848, 0.0140561, 0.0141253, 0.0141912, 0.0142528, 0.01431", \
            "0.0136676, 0.0138991, 0.013982, 0.014067, 0.0141491, 0.0142236, 0.0142927", \
            "0.0136325, 0.0138133, 0.013894, 0.0139877, 0.0140854, 0.0141772, 0.0142614", \
            "0.0137361, 0.0138053, 0.0138585, 0.0139311, 0.0140227, 0.0141221, 0.0142182", \
            "0.0144669, 0.0141726, 0.0141258, 0.0141052, 0.0141167, 0.0141599, 0.0142268", \
            "0.0171176, 0.0159219, 0.0155649, 0.0152302, 0.014945, 0.0147323, 0.0145962" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00071267, -0.000599902, -0.00057984, -0.00055922, -0.000529957, -0.000516495, -0.000466855", \
            "-0.00107899, -0.000809512, -0.000748782, -0.000696423, -0.00065152, -0.000611825, -0.000574699", \
            "-0.00119107, -0.000918266, -0.000837524, -0.000764257, -0.000701165, -0.000647354, -0.000600883", \
            "-0.00124264, -0.00103096, -0.000944248, -0.000853991, -0.000769913, -0.000697232, -0.000635991", \
            "-0.00107063, -0.00102614, -0.000975916, -0.000906007, -0.000824493, -0.000743813, -0.000671144", \
            "-0.000174337, -0.000534884, -0.000609203, -0.000658111, -0.000673974, -0.000659335, -0.000625237", \
            "0.00260163, 0.00142285, 0.00103837, 0.000658831, 0.00031775, 4.58447e-05, -0.000146771" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00689279;
      rise_capacitance : 0.00696276;
      rise_capacitance_range (0.00622013, 0.00770539);
      fall_capacitance : 0.00682281;
      fall_capacitance_range (0.00606906, 0.00757656);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00326502, -0.00338981, -0.00342146, -0.00344947, -0.00347353, -0.00349422, -0.00351207");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0033692, 0.00341526, 0.00343874, 0.00346175, 0.00348355, 0.00350388, 0.00352232");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00416095;
      rise_capacitance : 0.00425688;
      rise_capacitance_range (0.00335801, 0.00515574);
      fall_capacitance : 0.00406502;
      fall_capacitance_range (0.00367754, 0.0044525);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000987537, 0.000903101, 0.000874481, 0.000902106, 0.00101597, 0.00124525, 0.00170693");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00343313, 0.00330726, 0.00328319, 0.00325856, 0.00326392, 0.00338325, 0.00375201");
        }
      }
    }
  }
}
