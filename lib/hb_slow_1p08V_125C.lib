/* hb_slow_1p08V_125C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ss) from hb_tinv_2.pex.spice, hb_tinv_4.pex.spice.
   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).
   Load index = external load on the output (its own capacitance is in the tables).
   three_state_disable: 10 kOhm pull to the opposite rail,
   delay from the enable pin's 50% to the output 10% of VDD away
   from its level.  Leakage: every input state, a released output held at 0 and
   at 1 (its level is part of the state). See docs/characterization.md. */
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
    cell_leakage_power : 642.335;
    leakage_power () {
      value : 1254.59;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 114.176;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 395.101;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 552.256;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 267.159;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 1080.15;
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
            "0.0435483, 0.161077, 0.239012, 0.367243, 0.5815, 0.938293, 1.53272", \
            "0.0693524, 0.186932, 0.265769, 0.394857, 0.609801, 0.967103, 1.56194", \
            "0.0855522, 0.214848, 0.293613, 0.422918, 0.638189, 0.995798, 1.59088", \
            "0.106747, 0.273781, 0.351549, 0.480487, 0.695795, 1.05365, 1.649", \
            "0.133302, 0.36632, 0.466181, 0.599005, 0.813303, 1.17072, 1.76604", \
            "0.165448, 0.487165, 0.628749, 0.812588, 1.05308, 1.40831, 2.00217", \
            "0.201672, 0.638757, 0.837052, 1.09808, 1.43951, 1.88044, 2.4811" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0324914, 0.186269, 0.292495, 0.467954, 0.761629, 1.25103, 2.06667", \
            "0.0430513, 0.186091, 0.29245, 0.467949, 0.761629, 1.25103, 2.06667", \
            "0.0597974, 0.18698, 0.292299, 0.467934, 0.761629, 1.25103, 2.06667", \
            "0.0842904, 0.209089, 0.300157, 0.467683, 0.761622, 1.25103, 2.06667", \
            "0.122847, 0.28142, 0.356443, 0.497285, 0.765914, 1.25103, 2.06667", \
            "0.18445, 0.403559, 0.499157, 0.628429, 0.849024, 1.27598, 2.06665", \
            "0.287367, 0.589606, 0.723844, 0.898931, 1.13306, 1.48379, 2.15887" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0351123, 0.116536, 0.170279, 0.258755, 0.40663, 0.6529, 1.06321", \
            "0.0609924, 0.146386, 0.200817, 0.289882, 0.438207, 0.684819, 1.09543", \
            "0.0772615, 0.17713, 0.231588, 0.320841, 0.469389, 0.716193, 1.12695", \
            "0.0994197, 0.237336, 0.294884, 0.383868, 0.532436, 0.779373, 1.19028", \
            "0.128243, 0.325365, 0.407122, 0.512051, 0.660448, 0.906933, 1.31769", \
            "0.164292, 0.444417, 0.563083, 0.714797, 0.909605, 1.1651, 1.57429", \
            "0.207401, 0.600144, 0.770852, 0.991485, 1.27531, 1.63536, 2.09413" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0205638, 0.122162, 0.192812, 0.309639, 0.505247, 0.831252, 1.37459", \
            "0.0324563, 0.122162, 0.192814, 0.309641, 0.505248, 0.83125, 1.37458", \
            "0.0467626, 0.126381, 0.192905, 0.309641, 0.505249, 0.831253, 1.37459", \
            "0.0708811, 0.154739, 0.20879, 0.313088, 0.505246, 0.831251, 1.37459", \
            "0.109497, 0.226498, 0.276611, 0.357603, 0.521754, 0.831483, 1.37459", \
            "0.171712, 0.34307, 0.412285, 0.502669, 0.632441, 0.887478, 1.38241", \
            "0.275071, 0.525889, 0.627938, 0.757061, 0.92372, 1.14587, 1.53877" \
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
            "0.131687, 0.246602, 0.324001, 0.451853, 0.665855, 1.02248, 1.61676", \
            "0.168224, 0.28316, 0.360556, 0.488413, 0.702451, 1.05914, 1.65359", \
            "0.204607, 0.31959, 0.396962, 0.524823, 0.738885, 1.09559, 1.69007", \
            "0.269389, 0.385906, 0.463291, 0.591156, 0.805188, 1.16193, 1.75644", \
            "0.36359, 0.487531, 0.565211, 0.693118, 0.907182, 1.2639, 1.85844", \
            "0.488607, 0.630065, 0.708937, 0.837213, 1.0515, 1.40827, 2.00281", \
            "0.641444, 0.81716, 0.90155, 1.03163, 1.24624, 1.60325, 2.19803" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0401396, 0.187274, 0.292762, 0.467983, 0.761625, 1.25103, 2.06666", \
            "0.0401424, 0.187273, 0.292761, 0.467984, 0.76163, 1.25103, 2.06667", \
            "0.0402866, 0.187288, 0.292765, 0.467985, 0.76163, 1.25103, 2.06667", \
            "0.0433347, 0.187617, 0.29285, 0.467995, 0.76163, 1.25103, 2.06667", \
            "0.0526593, 0.190591, 0.294029, 0.468293, 0.761651, 1.25103, 2.06667", \
            "0.0702644, 0.199873, 0.298868, 0.470021, 0.762162, 1.25126, 2.06668", \
            "0.0997334, 0.224139, 0.314948, 0.477545, 0.764261, 1.25186, 2.06714" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0369611, 0.113735, 0.167098, 0.255332, 0.40306, 0.649252, 1.05953", \
            "0.0689051, 0.14734, 0.200714, 0.288961, 0.436708, 0.682944, 1.09333", \
            "0.0901343, 0.17798, 0.231425, 0.319711, 0.467481, 0.713734, 1.12413", \
            "0.118227, 0.235879, 0.292174, 0.380685, 0.528593, 0.774926, 1.18537", \
            "0.146853, 0.32442, 0.399228, 0.500708, 0.650272, 0.897003, 1.30768", \
            "0.154275, 0.442298, 0.553415, 0.694407, 0.88101, 1.13937, 1.55114", \
            "0.0812167, 0.56685, 0.745178, 0.961855, 1.23094, 1.57413, 2.03371" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0208049, 0.122179, 0.192822, 0.309646, 0.505246, 0.831251, 1.37459", \
            "0.0258401, 0.122186, 0.192824, 0.309646, 0.505246, 0.831253, 1.37459", \
            "0.0355736, 0.124852, 0.193024, 0.309647, 0.505247, 0.83125, 1.37458", \
            "0.0553363, 0.143514, 0.203672, 0.312296, 0.505248, 0.831252, 1.37458", \
            "0.0936157, 0.197796, 0.252356, 0.34398, 0.517652, 0.83171, 1.37459", \
            "0.165462, 0.302512, 0.363916, 0.454653, 0.599713, 0.873668, 1.38163", \
            "0.299404, 0.495888, 0.573351, 0.678528, 0.832717, 1.07167, 1.49933" \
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
            "0.0163404, 0.0471622, 0.0671843, 0.100098, 0.155068, 0.246572, 0.399044", \
            "-0.0196944, 0.0170365, 0.0382693, 0.0731496, 0.128559, 0.219731, 0.371892", \
            "-0.0540197, -0.0108623, 0.0115347, 0.0455808, 0.101701, 0.194204, 0.345947", \
            "-0.124942, -0.0720343, -0.0449353, -0.00663765, 0.0503968, 0.141782, 0.295094", \
            "-0.269419, -0.205489, -0.171113, -0.123035, -0.0553942, 0.0420892, 0.193283", \
            "-0.560372, -0.485782, -0.443245, -0.382123, -0.295633, -0.175572, -0.00606255", \
            "-1.14419, -1.06015, -1.00976, -0.935039, -0.825799, -0.671292, -0.457186" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163404, 0.0471622, 0.0671843, 0.100098, 0.155068, 0.246572, 0.399044", \
            "-0.0196944, 0.0170365, 0.0382693, 0.0731496, 0.128559, 0.219731, 0.371892", \
            "-0.0540197, -0.0108623, 0.0115347, 0.0455808, 0.101701, 0.194204, 0.345947", \
            "-0.124942, -0.0720343, -0.0449353, -0.00663765, 0.0503968, 0.141782, 0.295094", \
            "-0.269419, -0.205489, -0.171113, -0.123035, -0.0553942, 0.0420892, 0.193283", \
            "-0.560372, -0.485782, -0.443245, -0.382123, -0.295633, -0.175572, -0.00606255", \
            "-1.14419, -1.06015, -1.00976, -0.935039, -0.825799, -0.671292, -0.457186" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094336, 0.14129, 0.167135, 0.20756, 0.272426, 0.378814, 0.555801", \
            "0.129532, 0.176468, 0.202398, 0.24293, 0.307928, 0.414504, 0.591789", \
            "0.163074, 0.209746, 0.235582, 0.276072, 0.341044, 0.44756, 0.624822", \
            "0.214163, 0.266206, 0.292541, 0.333118, 0.398061, 0.504235, 0.681187", \
            "0.282554, 0.344159, 0.373508, 0.415048, 0.48053, 0.586714, 0.762761", \
            "0.368455, 0.441407, 0.476933, 0.524625, 0.591886, 0.697921, 0.87299", \
            "0.471349, 0.555295, 0.598353, 0.656284, 0.734158, 0.843031, 1.01651" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.094336, 0.14129, 0.167135, 0.20756, 0.272426, 0.378814, 0.555801", \
            "0.129532, 0.176468, 0.202398, 0.24293, 0.307928, 0.414504, 0.591789", \
            "0.163074, 0.209746, 0.235582, 0.276072, 0.341044, 0.44756, 0.624822", \
            "0.214163, 0.266206, 0.292541, 0.333118, 0.398061, 0.504235, 0.681187", \
            "0.282554, 0.344159, 0.373508, 0.415048, 0.48053, 0.586714, 0.762761", \
            "0.368455, 0.441407, 0.476933, 0.524625, 0.591886, 0.697921, 0.87299", \
            "0.471349, 0.555295, 0.598353, 0.656284, 0.734158, 0.843031, 1.01651" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0074718, 0.00827107, 0.00834062, 0.00838501, 0.00840888, 0.00842832, 0.00841968", \
            "0.00715808, 0.00783529, 0.008023, 0.00817625, 0.008289, 0.0083646, 0.00841104", \
            "0.00721611, 0.00763096, 0.00782384, 0.00801155, 0.00816912, 0.00828468, 0.00836244", \
            "0.00748488, 0.00753019, 0.00765418, 0.00782276, 0.00800172, 0.00815724, 0.00827604", \
            "0.00820803, 0.00776542, 0.00773993, 0.00778, 0.00788616, 0.00802872, 0.00816588", \
            "0.00991516, 0.00874973, 0.00849312, 0.00828274, 0.00815184, 0.00811944, 0.00816372", \
            "0.013688, 0.0113932, 0.0107621, 0.0101354, 0.0095526, 0.00907524, 0.00874692" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00210964, -0.00130726, -0.00124372, -0.0012033, -0.00117392, -0.0011624, -0.00115076", \
            "-0.0025262, -0.00167468, -0.0014818, -0.00133483, -0.00123069, -0.00116063, -0.00111352", \
            "-0.00249967, -0.00189688, -0.00167551, -0.00148079, -0.00132919, -0.00122131, -0.00114759", \
            "-0.0022351, -0.00205171, -0.00187205, -0.00166833, -0.00147821, -0.00132609, -0.0012151", \
            "-0.00147969, -0.00186181, -0.0018383, -0.00174083, -0.0015921, -0.00143448, -0.00129846", \
            "0.000293482, -0.000838339, -0.00108252, -0.00125971, -0.00134057, -0.00133031, -0.00126754", \
            "0.00415133, 0.00198723, 0.00134014, 0.000698364, 0.000118823, -0.000332251, -0.000629937" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00659488;
      rise_capacitance : 0.00653934;
      rise_capacitance_range (0.00492778, 0.00815091);
      fall_capacitance : 0.00665043;
      fall_capacitance_range (0.00515426, 0.00814659);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0022026, -0.00221426, -0.00221929, -0.00222815, -0.00224555, -0.00227447, -0.00231633");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00190106, 0.00189756, 0.00189552, 0.0018904, 0.00188274, 0.00187175, 0.00185682");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00460039;
      rise_capacitance : 0.00481243;
      rise_capacitance_range (0.00449106, 0.0051338);
      fall_capacitance : 0.00438835;
      fall_capacitance_range (0.00433953, 0.00443717);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00315393, 0.00307741, 0.00306032, 0.00308491, 0.00318045, 0.00338784, 0.00383573");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00253705, 0.00244434, 0.0024093, 0.00236854, 0.00235092, 0.0024323, 0.00273216");
        }
      }
    }
  }
  cell (hb_tinv_4) {
    area : 23.5872;
    cell_footprint : "hb_tinv_4";
    cell_leakage_power : 1210.55;
    leakage_power () {
      value : 2469.53;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 188.662;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 681.686;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 1064.86;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 494.43;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 2051.79;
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
            "0.0404058, 0.101176, 0.140767, 0.205538, 0.313391, 0.492638, 0.790981", \
            "0.0657966, 0.126665, 0.166655, 0.232222, 0.340967, 0.520987, 0.819971", \
            "0.0807027, 0.155674, 0.194947, 0.260221, 0.369079, 0.549407, 0.848719", \
            "0.100051, 0.204616, 0.25296, 0.318715, 0.426893, 0.607126, 0.906636", \
            "0.124246, 0.269149, 0.33731, 0.42727, 0.546211, 0.725039, 1.02393", \
            "0.153325, 0.350637, 0.446179, 0.573667, 0.74211, 0.961222, 1.26227", \
            "0.185532, 0.451198, 0.582029, 0.759456, 0.997744, 1.30959, 1.71271" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0284754, 0.105891, 0.159662, 0.248235, 0.396034, 0.641862, 1.05126", \
            "0.040934, 0.105293, 0.159255, 0.248024, 0.395963, 0.641846, 1.05126", \
            "0.0563465, 0.114937, 0.161908, 0.247619, 0.395819, 0.64182, 1.05126", \
            "0.0797753, 0.151642, 0.188487, 0.260611, 0.396968, 0.641664, 1.05125", \
            "0.116646, 0.214546, 0.26102, 0.324789, 0.436759, 0.652667, 1.05104", \
            "0.176099, 0.31172, 0.376151, 0.461825, 0.578289, 0.754548, 1.09507", \
            "0.276255, 0.460656, 0.550896, 0.671737, 0.83186, 1.04306, 1.33622" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330838, 0.0760747, 0.103543, 0.148334, 0.222866, 0.346755, 0.553001", \
            "0.0581218, 0.105083, 0.133104, 0.17859, 0.253773, 0.378198, 0.584896", \
            "0.0732838, 0.135354, 0.163887, 0.209311, 0.284645, 0.409297, 0.616211", \
            "0.0938102, 0.181341, 0.220924, 0.272727, 0.347712, 0.472306, 0.679335", \
            "0.120375, 0.244675, 0.301661, 0.375885, 0.472427, 0.600572, 0.806993", \
            "0.153378, 0.328166, 0.41, 0.517537, 0.657529, 0.83657, 1.06587", \
            "0.192451, 0.435215, 0.550951, 0.704877, 0.907729, 1.16876, 1.50052" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018368, 0.0695254, 0.105064, 0.163819, 0.262179, 0.426101, 0.699294", \
            "0.0307089, 0.0706723, 0.105054, 0.163819, 0.26218, 0.426103, 0.699295", \
            "0.0445053, 0.0832138, 0.111493, 0.164899, 0.262174, 0.4261, 0.6993", \
            "0.0675899, 0.119214, 0.143625, 0.18547, 0.269282, 0.426097, 0.699301", \
            "0.104606, 0.17939, 0.212684, 0.257274, 0.322746, 0.452468, 0.702657", \
            "0.164568, 0.274442, 0.323126, 0.386011, 0.468468, 0.579628, 0.778803", \
            "0.264919, 0.424167, 0.496132, 0.589166, 0.708729, 0.861366, 1.06144" \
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
            "0.176216, 0.243602, 0.284296, 0.349377, 0.457032, 0.636019, 0.934143", \
            "0.212875, 0.280272, 0.320962, 0.386049, 0.493753, 0.672806, 0.971097", \
            "0.249726, 0.317178, 0.357853, 0.422937, 0.530635, 0.709702, 1.00802", \
            "0.322349, 0.390187, 0.430926, 0.496044, 0.603755, 0.782819, 1.08124", \
            "0.442133, 0.517616, 0.559683, 0.625405, 0.733285, 0.912391, 1.21079", \
            "0.607207, 0.701303, 0.748212, 0.817612, 0.927059, 1.10656, 1.40495", \
            "0.818768, 0.945122, 1.00239, 1.08134, 1.19706, 1.37863, 1.67749" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0459293, 0.116683, 0.166853, 0.251949, 0.397319, 0.642085, 1.05127", \
            "0.0459302, 0.116686, 0.166855, 0.25195, 0.39732, 0.642091, 1.05127", \
            "0.0459544, 0.116695, 0.16686, 0.251954, 0.397322, 0.642092, 1.05127", \
            "0.0469247, 0.117038, 0.167061, 0.252046, 0.39735, 0.6421, 1.05127", \
            "0.0580152, 0.123657, 0.171423, 0.254254, 0.398073, 0.642223, 1.05128", \
            "0.0801579, 0.143724, 0.187851, 0.265354, 0.403607, 0.643909, 1.05156", \
            "0.117527, 0.182187, 0.223745, 0.294302, 0.421972, 0.652097, 1.05367" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350705, 0.0737527, 0.100588, 0.144942, 0.219197, 0.342923, 0.549087", \
            "0.0663722, 0.107185, 0.134038, 0.178411, 0.252689, 0.376462, 0.582737", \
            "0.0866109, 0.137066, 0.16454, 0.208989, 0.283314, 0.407118, 0.613411", \
            "0.112824, 0.184808, 0.219925, 0.269249, 0.344036, 0.468006, 0.674399", \
            "0.138021, 0.251202, 0.302048, 0.369177, 0.460436, 0.589131, 0.796016", \
            "0.139335, 0.327276, 0.407734, 0.509416, 0.639309, 0.808177, 1.03698", \
            "0.0554498, 0.37661, 0.510246, 0.675239, 0.878356, 1.12771, 1.44146" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186477, 0.0695408, 0.105074, 0.163824, 0.262185, 0.426108, 0.6993", \
            "0.0240362, 0.0702561, 0.105109, 0.163828, 0.26218, 0.426105, 0.699301", \
            "0.0334938, 0.0774233, 0.109049, 0.164683, 0.262186, 0.426109, 0.699297", \
            "0.0527489, 0.102195, 0.13028, 0.178368, 0.267325, 0.426226, 0.699294", \
            "0.0900558, 0.152475, 0.183883, 0.230557, 0.305373, 0.445467, 0.702344", \
            "0.160221, 0.24697, 0.285999, 0.339753, 0.418665, 0.540471, 0.758628", \
            "0.291345, 0.419858, 0.473882, 0.543546, 0.637601, 0.771781, 0.976132" \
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
            "0.0322169, 0.0599351, 0.0782626, 0.108227, 0.158102, 0.241003, 0.379008", \
            "0.00192273, 0.0318205, 0.0518977, 0.0850369, 0.134347, 0.216735, 0.354383", \
            "-0.0205022, 0.0101652, 0.0289586, 0.059343, 0.110954, 0.194882, 0.331654", \
            "-0.0663379, -0.0317214, -0.0113202, 0.0195953, 0.0684759, 0.149986, 0.288903", \
            "-0.160713, -0.120379, -0.0966131, -0.0611851, -0.00793233, 0.0734138, 0.205177", \
            "-0.352481, -0.305737, -0.277608, -0.235603, -0.172936, -0.0803216, 0.0582616", \
            "-0.739303, -0.686257, -0.653437, -0.603747, -0.529004, -0.418631, -0.256673" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322169, 0.0599351, 0.0782626, 0.108227, 0.158102, 0.241003, 0.379008", \
            "0.00192273, 0.0318205, 0.0518977, 0.0850369, 0.134347, 0.216735, 0.354383", \
            "-0.0205022, 0.0101652, 0.0289586, 0.059343, 0.110954, 0.194882, 0.331654", \
            "-0.0663379, -0.0317214, -0.0113202, 0.0195953, 0.0684759, 0.149986, 0.288903", \
            "-0.160713, -0.120379, -0.0966131, -0.0611851, -0.00793233, 0.0734138, 0.205177", \
            "-0.352481, -0.305737, -0.277608, -0.235603, -0.172936, -0.0803216, 0.0582616", \
            "-0.739303, -0.686257, -0.653437, -0.603747, -0.529004, -0.418631, -0.256673" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164659, 0.202269, 0.224164, 0.258332, 0.313924, 0.403689, 0.550834", \
            "0.201069, 0.238625, 0.260545, 0.294795, 0.350539, 0.440541, 0.588045", \
            "0.237482, 0.274591, 0.296327, 0.330379, 0.385958, 0.47588, 0.623351", \
            "0.309966, 0.345626, 0.366713, 0.399927, 0.454703, 0.54404, 0.69103", \
            "0.428897, 0.467237, 0.488953, 0.521609, 0.574582, 0.662372, 0.807569", \
            "0.593702, 0.636964, 0.661537, 0.697117, 0.749932, 0.834585, 0.977883", \
            "0.811543, 0.860132, 0.888428, 0.929506, 0.988724, 1.07488, 1.21212" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164659, 0.202269, 0.224164, 0.258332, 0.313924, 0.403689, 0.550834", \
            "0.201069, 0.238625, 0.260545, 0.294795, 0.350539, 0.440541, 0.588045", \
            "0.237482, 0.274591, 0.296327, 0.330379, 0.385958, 0.47588, 0.623351", \
            "0.309966, 0.345626, 0.366713, 0.399927, 0.454703, 0.54404, 0.69103", \
            "0.428897, 0.467237, 0.488953, 0.521609, 0.574582, 0.662372, 0.807569", \
            "0.593702, 0.636964, 0.661537, 0.697117, 0.749932, 0.834585, 0.977883", \
            "0.811543, 0.860132, 0.888428, 0.929506, 0.988724, 1.07488, 1.21212" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147069, 0.0161618, 0.0163884, 0.0165457, 0.0166428, 0.0167108, 0.0167119", \
            "0.0141976, 0.0150662, 0.0154475, 0.0158319, 0.0161644, 0.0164149, 0.0165845", \
            "0.0143469, 0.0147686, 0.0150583, 0.0154246, 0.0158101, 0.0161471, 0.0164041", \
            "0.0149211, 0.014822, 0.0149227, 0.0151285, 0.0154386, 0.015795, 0.0161255", \
            "0.0164174, 0.0156556, 0.0154966, 0.0154079, 0.0154375, 0.015606, 0.0158717", \
            "0.0199015, 0.0181441, 0.0176122, 0.0170867, 0.0166234, 0.0162972, 0.0161622", \
            "0.027532, 0.0242828, 0.0231366, 0.0219007, 0.0206302, 0.0194206, 0.0183794" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00433471, -0.00283687, -0.00262423, -0.00247902, -0.0023796, -0.00232547, -0.00228769", \
            "-0.00507555, -0.00390269, -0.00346335, -0.00305716, -0.00272856, -0.0024901, -0.00232572", \
            "-0.00497978, -0.00430186, -0.00391087, -0.00347188, -0.00305659, -0.00272002, -0.00247276", \
            "-0.00440654, -0.00436332, -0.0041651, -0.00384543, -0.0034455, -0.00304718, -0.00271188", \
            "-0.00284571, -0.00355222, -0.00366523, -0.00367017, -0.00352633, -0.00325606, -0.00293679", \
            "0.000759923, -0.000916818, -0.00144796, -0.00195871, -0.00237176, -0.00260487, -0.00264022", \
            "0.00853956, 0.00558352, 0.00444767, 0.0031883, 0.0018841, 0.000665024, -0.000335303" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0127566;
      rise_capacitance : 0.0126724;
      rise_capacitance_range (0.00940759, 0.0159371);
      fall_capacitance : 0.0128408;
      fall_capacitance_range (0.00975111, 0.0159305);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0047834, -0.00481159, -0.00482948, -0.00485357, -0.00489067, -0.00494496, -0.00501893");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00380755, 0.00379989, 0.00379556, 0.00378501, 0.00376987, 0.00374891, 0.00372098");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00729224;
      rise_capacitance : 0.00771882;
      rise_capacitance_range (0.00707692, 0.00836072);
      fall_capacitance : 0.00686566;
      fall_capacitance_range (0.00677185, 0.00695946);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00673214, 0.00665499, 0.00663216, 0.00662334, 0.00669993, 0.00691507, 0.00735385");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00315393, 0.00305097, 0.00301496, 0.00298277, 0.00294728, 0.00296025, 0.00316849");
        }
      }
    }
  }
}
