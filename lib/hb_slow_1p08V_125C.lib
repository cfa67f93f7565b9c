/* hb_slow_1p08V_125C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ss) from hb_tinv_2.pex.spice, hb_tinv_4.pex.spice, hb_tinv_8.pex.spice.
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
    area : 16.3296;
    cell_footprint : "hb_tinv_2";
    cell_leakage_power : 714.976;
    leakage_power () {
      value : 1361.67;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 221.247;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 433.302;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 659.333;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 374.231;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 1118.36;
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
            "0.0435301, 0.160953, 0.238881, 0.367114, 0.581377, 0.938181, 1.53262", \
            "0.0692108, 0.186761, 0.265589, 0.394677, 0.609628, 0.966939, 1.56179", \
            "0.0853652, 0.214699, 0.293442, 0.422747, 0.63802, 0.995639, 1.59074", \
            "0.106498, 0.27365, 0.35141, 0.480332, 0.695642, 1.0535, 1.64887", \
            "0.13297, 0.366158, 0.466043, 0.598876, 0.813166, 1.17059, 1.76592", \
            "0.165003, 0.486955, 0.628575, 0.812444, 1.05296, 1.40819, 2.00206", \
            "0.201067, 0.638476, 0.836822, 1.09789, 1.43936, 1.88032, 2.481" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0323771, 0.186094, 0.292359, 0.46785, 0.761543, 1.25096, 2.06663", \
            "0.0430228, 0.185905, 0.292302, 0.467842, 0.761543, 1.25096, 2.06663", \
            "0.0596972, 0.186833, 0.292143, 0.467818, 0.761542, 1.25096, 2.06663", \
            "0.0841521, 0.208984, 0.300043, 0.467562, 0.761529, 1.25096, 2.06663", \
            "0.122652, 0.281339, 0.35636, 0.497198, 0.765822, 1.25095, 2.06663", \
            "0.184176, 0.403459, 0.499078, 0.628366, 0.848957, 1.27592, 2.0666", \
            "0.286958, 0.58946, 0.723735, 0.898851, 1.133, 1.48375, 2.15883" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0343569, 0.114819, 0.168485, 0.256957, 0.404851, 0.651142, 1.06147", \
            "0.0607037, 0.145108, 0.199411, 0.288455, 0.436795, 0.683428, 1.09406", \
            "0.0769929, 0.176169, 0.230405, 0.31961, 0.46817, 0.714992, 1.12578", \
            "0.0991196, 0.236811, 0.294051, 0.382834, 0.531396, 0.778352, 1.18928", \
            "0.127855, 0.325021, 0.406673, 0.51138, 0.65954, 0.906037, 1.31682", \
            "0.163804, 0.44412, 0.562765, 0.714407, 0.909047, 1.16427, 1.57349", \
            "0.206776, 0.599824, 0.770558, 0.99119, 1.27497, 1.6349, 2.09341" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198749, 0.121869, 0.192848, 0.309965, 0.50575, 0.83184, 1.37523", \
            "0.0320947, 0.121607, 0.192703, 0.30991, 0.505738, 0.83184, 1.37523", \
            "0.0465251, 0.125771, 0.192564, 0.309787, 0.505714, 0.831839, 1.37523", \
            "0.0706777, 0.154259, 0.208372, 0.312932, 0.505551, 0.831823, 1.37523", \
            "0.109297, 0.22623, 0.276282, 0.357337, 0.521715, 0.83181, 1.37523", \
            "0.171459, 0.342875, 0.412072, 0.502434, 0.632264, 0.887505, 1.38274", \
            "0.274727, 0.525689, 0.627754, 0.756879, 0.923535, 1.14572, 1.53882" \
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
            "0.147714, 0.265188, 0.34292, 0.470865, 0.684912, 1.04156, 1.63586", \
            "0.184368, 0.301849, 0.379592, 0.507564, 0.721615, 1.07832, 1.67279", \
            "0.221157, 0.338673, 0.416408, 0.544376, 0.758429, 1.11514, 1.70962", \
            "0.290156, 0.40869, 0.486459, 0.61443, 0.828487, 1.1852, 1.77969", \
            "0.394355, 0.520999, 0.599103, 0.727142, 0.941228, 1.29796, 1.89246", \
            "0.534845, 0.680981, 0.761085, 0.889736, 1.10405, 1.46084, 2.05536", \
            "0.709721, 0.894235, 0.981506, 1.11316, 1.32805, 1.68511, 2.27986" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0419373, 0.188828, 0.293674, 0.468313, 0.761605, 1.25096, 2.06661", \
            "0.0419394, 0.188825, 0.293671, 0.468313, 0.761607, 1.25096, 2.06662", \
            "0.0420048, 0.188828, 0.293669, 0.468313, 0.761605, 1.25096, 2.06663", \
            "0.0440564, 0.189085, 0.293755, 0.468333, 0.761609, 1.25096, 2.06663", \
            "0.0536346, 0.192486, 0.295195, 0.468704, 0.76164, 1.25096, 2.06663", \
            "0.0719194, 0.203929, 0.301752, 0.471365, 0.762322, 1.25115, 2.06663", \
            "0.103034, 0.232901, 0.322193, 0.481942, 0.765596, 1.25184, 2.06704" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24687, 0.335371, 0.389717, 0.478318, 0.626144, 0.872374, 1.28263", \
            "0.283278, 0.37179, 0.426151, 0.514762, 0.662604, 0.908893, 1.31932", \
            "0.319777, 0.408303, 0.462666, 0.551264, 0.69911, 0.945407, 1.35586", \
            "0.390344, 0.478921, 0.533289, 0.621871, 0.769718, 1.01602, 1.42648", \
            "0.505061, 0.59412, 0.648502, 0.737084, 0.884934, 1.13124, 1.5417", \
            "0.667799, 0.758336, 0.812814, 0.901442, 1.0493, 1.29562, 1.70608", \
            "0.883066, 0.977738, 1.03261, 1.1214, 1.2693, 1.51561, 1.9261" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0333313, 0.128048, 0.196182, 0.311219, 0.506009, 0.831857, 1.37523", \
            "0.033336, 0.12805, 0.196184, 0.311221, 0.50601, 0.831856, 1.37523", \
            "0.0333393, 0.128055, 0.196185, 0.311221, 0.506011, 0.831856, 1.37523", \
            "0.0333951, 0.128072, 0.196193, 0.311223, 0.506011, 0.831859, 1.37523", \
            "0.0339875, 0.128273, 0.196299, 0.311265, 0.506018, 0.831857, 1.37523", \
            "0.0358489, 0.128996, 0.196706, 0.311435, 0.506066, 0.83187, 1.37523", \
            "0.0405434, 0.131196, 0.197999, 0.312019, 0.506236, 0.8319, 1.37524" \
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
            "0.218148, 0.253071, 0.274756, 0.308384, 0.363244, 0.45453, 0.606629", \
            "0.253979, 0.288903, 0.310586, 0.34423, 0.399121, 0.49049, 0.642761", \
            "0.290405, 0.325299, 0.346971, 0.380615, 0.435512, 0.526889, 0.679184", \
            "0.364323, 0.399152, 0.42081, 0.454459, 0.509354, 0.600762, 0.753105", \
            "0.498819, 0.533588, 0.55509, 0.588853, 0.643663, 0.734986, 0.887303", \
            "0.692069, 0.728036, 0.748845, 0.78292, 0.837613, 0.92861, 1.08071", \
            "0.952442, 0.99171, 1.01231, 1.04542, 1.10055, 1.19084, 1.34247" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.218148, 0.253071, 0.274756, 0.308384, 0.363244, 0.45453, 0.606629", \
            "0.253979, 0.288903, 0.310586, 0.34423, 0.399121, 0.49049, 0.642761", \
            "0.290405, 0.325299, 0.346971, 0.380615, 0.435512, 0.526889, 0.679184", \
            "0.364323, 0.399152, 0.42081, 0.454459, 0.509354, 0.600762, 0.753105", \
            "0.498819, 0.533588, 0.55509, 0.588853, 0.643663, 0.734986, 0.887303", \
            "0.692069, 0.728036, 0.748845, 0.78292, 0.837613, 0.92861, 1.08071", \
            "0.952442, 0.99171, 1.01231, 1.04542, 1.10055, 1.19084, 1.34247" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102148, 0.151261, 0.177259, 0.217775, 0.28308, 0.39014, 0.567216", \
            "0.137591, 0.186656, 0.21272, 0.253305, 0.318689, 0.425869, 0.603145", \
            "0.172132, 0.220705, 0.246698, 0.287203, 0.352537, 0.459682, 0.636931", \
            "0.227893, 0.281269, 0.307778, 0.348116, 0.413216, 0.520032, 0.697008", \
            "0.30355, 0.366805, 0.396938, 0.439111, 0.504376, 0.610942, 0.787223", \
            "0.399934, 0.474778, 0.511437, 0.560584, 0.629165, 0.734898, 0.91063", \
            "0.516679, 0.602696, 0.647147, 0.707096, 0.787612, 0.898999, 1.07204" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102148, 0.151261, 0.177259, 0.217775, 0.28308, 0.39014, 0.567216", \
            "0.137591, 0.186656, 0.21272, 0.253305, 0.318689, 0.425869, 0.603145", \
            "0.172132, 0.220705, 0.246698, 0.287203, 0.352537, 0.459682, 0.636931", \
            "0.227893, 0.281269, 0.307778, 0.348116, 0.413216, 0.520032, 0.697008", \
            "0.30355, 0.366805, 0.396938, 0.439111, 0.504376, 0.610942, 0.787223", \
            "0.399934, 0.474778, 0.511437, 0.560584, 0.629165, 0.734898, 0.91063", \
            "0.516679, 0.602696, 0.647147, 0.707096, 0.787612, 0.898999, 1.07204" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00747138, 0.0082701, 0.00833922, 0.00838339, 0.00840672, 0.00842616, 0.0084186", \
            "0.00715411, 0.00782914, 0.00801673, 0.00816966, 0.00828252, 0.00835704, 0.00840456", \
            "0.00721243, 0.00762566, 0.0078178, 0.00800518, 0.00816156, 0.00827712, 0.00835596", \
            "0.00748159, 0.00752555, 0.00764964, 0.00781704, 0.00799524, 0.00815076, 0.00826956", \
            "0.00820529, 0.00776153, 0.00773572, 0.00777568, 0.00788184, 0.00802224, 0.00816048", \
            "0.00991289, 0.00874638, 0.00848945, 0.00827896, 0.00814752, 0.00811404, 0.0081594", \
            "0.0136871, 0.0113902, 0.010759, 0.010132, 0.00954936, 0.009072, 0.0087426" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00212827, -0.00132809, -0.00126474, -0.00122435, -0.00119491, -0.0011822, -0.00116969", \
            "-0.00254254, -0.0016928, -0.00150041, -0.00135379, -0.00124985, -0.00117978, -0.00113233", \
            "-0.00251544, -0.00191439, -0.00169358, -0.00149933, -0.00134806, -0.00124032, -0.00116643", \
            "-0.00225008, -0.00206844, -0.00188934, -0.0016862, -0.00149657, -0.00134475, -0.00123379", \
            "-0.00149363, -0.00187767, -0.00185467, -0.00175779, -0.00160965, -0.00145251, -0.00131674", \
            "0.000280617, -0.000853444, -0.00109798, -0.00127569, -0.00135711, -0.00134742, -0.00128509", \
            "0.00413988, 0.00197276, 0.0013252, 0.000683024, 0.000103094, -0.000348465, -0.000646638" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00658869;
      rise_capacitance : 0.00653314;
      rise_capacitance_range (0.00492626, 0.00814002);
      fall_capacitance : 0.00664425;
      fall_capacitance_range (0.00515279, 0.00813571);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00222087, -0.0022317, -0.00223657, -0.00224544, -0.00226218, -0.0022902, -0.00233136");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00192212, 0.00191813, 0.0019156, 0.00191074, 0.00190345, 0.00189275, 0.00187821");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00185829;
      rise_capacitance : 0.00185919;
      rise_capacitance_range (0.00185919, 0.00185919);
      fall_capacitance : 0.00185739;
      fall_capacitance_range (0.00185738, 0.0018574);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00752349, 0.0074671, 0.0074344, 0.00743008, 0.0075095, 0.00771561, 0.00818326");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0038594, 0.00379286, 0.00375797, 0.00371463, 0.00368465, 0.00375734, 0.00406274");
        }
      }
    }
  }
  cell (hb_tinv_4) {
    area : 23.5872;
    cell_footprint : "hb_tinv_4";
    cell_leakage_power : 1284.02;
    leakage_power () {
      value : 2577.42;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 296.556;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 720.713;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 1172.76;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 602.332;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 2090.82;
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
            "0.0427259, 0.10364, 0.14324, 0.208013, 0.315878, 0.495148, 0.793521", \
            "0.0684855, 0.128843, 0.168882, 0.234489, 0.343285, 0.52336, 0.822393", \
            "0.0840608, 0.157735, 0.197083, 0.262405, 0.371321, 0.55172, 0.851099", \
            "0.104347, 0.207185, 0.255208, 0.320821, 0.429054, 0.609365, 0.908962", \
            "0.129726, 0.272428, 0.340118, 0.429678, 0.548297, 0.727189, 1.02617", \
            "0.160361, 0.354861, 0.449796, 0.57673, 0.744695, 0.963447, 1.26442", \
            "0.194611, 0.45662, 0.586683, 0.763406, 1.00107, 1.31238, 1.71508" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303005, 0.107601, 0.161337, 0.249914, 0.397749, 0.643622, 1.05306", \
            "0.0417061, 0.107065, 0.160958, 0.249705, 0.397671, 0.643608, 1.05306", \
            "0.0581072, 0.116232, 0.163384, 0.249332, 0.397525, 0.643578, 1.05306", \
            "0.0821202, 0.152626, 0.189644, 0.261991, 0.398577, 0.643409, 1.05305", \
            "0.119893, 0.216182, 0.262368, 0.325871, 0.438054, 0.654216, 1.05283", \
            "0.180468, 0.314052, 0.37802, 0.463308, 0.579489, 0.755766, 1.09656", \
            "0.282056, 0.46392, 0.553575, 0.673865, 0.833508, 1.04437, 1.3374" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0338646, 0.0755679, 0.102583, 0.146951, 0.221209, 0.345028, 0.551298", \
            "0.060012, 0.105327, 0.132802, 0.177784, 0.252651, 0.376996, 0.583734", \
            "0.075849, 0.136269, 0.16414, 0.208939, 0.283875, 0.408421, 0.615377", \
            "0.0972829, 0.182999, 0.222058, 0.273182, 0.347443, 0.471803, 0.678866", \
            "0.125039, 0.24715, 0.303605, 0.377269, 0.473153, 0.6005, 0.806802", \
            "0.15966, 0.331627, 0.412837, 0.519778, 0.659176, 0.837581, 1.06605", \
            "0.20087, 0.43993, 0.55487, 0.708068, 0.910257, 1.17067, 1.50181" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186844, 0.0694049, 0.105066, 0.164219, 0.263238, 0.427856, 0.701551", \
            "0.0311895, 0.0702627, 0.104754, 0.163967, 0.263075, 0.427784, 0.70153", \
            "0.0454135, 0.0828748, 0.111064, 0.164733, 0.262794, 0.427649, 0.701497", \
            "0.0691407, 0.119426, 0.143406, 0.185189, 0.269442, 0.42712, 0.701342", \
            "0.107083, 0.1802, 0.213129, 0.257351, 0.322668, 0.452921, 0.70395", \
            "0.168277, 0.275968, 0.324205, 0.386684, 0.468787, 0.579715, 0.779437", \
            "0.270239, 0.42662, 0.497999, 0.590516, 0.709628, 0.861895, 1.06171" \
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
            "0.192625, 0.261385, 0.302757, 0.368525, 0.476738, 0.655949, 0.954126", \
            "0.229402, 0.298158, 0.339545, 0.405314, 0.513555, 0.692826, 0.991168", \
            "0.266298, 0.335052, 0.376446, 0.442213, 0.550457, 0.729736, 1.0281", \
            "0.339745, 0.408755, 0.450164, 0.515958, 0.624264, 0.803551, 1.10193", \
            "0.466092, 0.541657, 0.584124, 0.650421, 0.758875, 0.938237, 1.23664", \
            "0.642804, 0.736878, 0.784422, 0.854659, 0.96496, 1.14478, 1.44328", \
            "0.871826, 0.998299, 1.05669, 1.13715, 1.25469, 1.43735, 1.73644" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0494506, 0.120797, 0.170933, 0.255745, 0.400464, 0.644571, 1.05325", \
            "0.0494586, 0.120798, 0.170933, 0.255748, 0.400468, 0.644576, 1.05325", \
            "0.0494741, 0.120799, 0.170936, 0.255746, 0.400467, 0.644574, 1.05325", \
            "0.0500373, 0.121011, 0.171067, 0.255811, 0.400489, 0.644577, 1.05326", \
            "0.0600114, 0.126749, 0.174824, 0.25773, 0.401171, 0.644737, 1.05327", \
            "0.0823185, 0.147466, 0.192127, 0.269806, 0.407425, 0.646804, 1.05363", \
            "0.1203, 0.187531, 0.229983, 0.30123, 0.42831, 0.656742, 1.05648" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.365651, 0.425277, 0.45747, 0.506168, 0.583267, 0.708164, 0.91458", \
            "0.402307, 0.461936, 0.494131, 0.542855, 0.619939, 0.74493, 0.951516", \
            "0.438952, 0.498592, 0.530788, 0.579523, 0.65661, 0.781602, 0.988207", \
            "0.512593, 0.572239, 0.604436, 0.65319, 0.730332, 0.855267, 1.06188", \
            "0.649164, 0.708913, 0.741133, 0.789961, 0.867113, 0.992058, 1.19867", \
            "0.857884, 0.918894, 0.951409, 1.00042, 1.07767, 1.20266, 1.4093", \
            "1.14639, 1.21109, 1.24442, 1.29405, 1.37158, 1.49673, 1.70339" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0447966, 0.0926583, 0.124882, 0.178984, 0.272158, 0.431811, 0.702644", \
            "0.0447994, 0.0926609, 0.124883, 0.178999, 0.272159, 0.431811, 0.702645", \
            "0.0448088, 0.0926659, 0.12489, 0.179005, 0.272166, 0.431818, 0.702645", \
            "0.0448259, 0.0926773, 0.124898, 0.179012, 0.272168, 0.431818, 0.702645", \
            "0.0450744, 0.0928188, 0.124995, 0.179076, 0.272203, 0.431826, 0.702648", \
            "0.0469612, 0.094022, 0.125937, 0.179729, 0.272572, 0.431993, 0.702686", \
            "0.0520149, 0.0976696, 0.128894, 0.181821, 0.273809, 0.432559, 0.702856" \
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
            "0.3594, 0.387211, 0.406226, 0.437424, 0.487167, 0.569058, 0.706125", \
            "0.395687, 0.423495, 0.442516, 0.473728, 0.523503, 0.605477, 0.742717", \
            "0.432126, 0.459992, 0.479005, 0.510204, 0.559987, 0.641964, 0.779223", \
            "0.50612, 0.534004, 0.553004, 0.584173, 0.63395, 0.715918, 0.853183", \
            "0.654639, 0.682475, 0.701419, 0.73255, 0.782244, 0.864128, 1.00137", \
            "0.909996, 0.937369, 0.955532, 0.986145, 1.03567, 1.11687, 1.25352", \
            "1.26998, 1.29765, 1.31485, 1.3438, 1.39318, 1.47344, 1.60865" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3594, 0.387211, 0.406226, 0.437424, 0.487167, 0.569058, 0.706125", \
            "0.395687, 0.423495, 0.442516, 0.473728, 0.523503, 0.605477, 0.742717", \
            "0.432126, 0.459992, 0.479005, 0.510204, 0.559987, 0.641964, 0.779223", \
            "0.50612, 0.534004, 0.553004, 0.584173, 0.63395, 0.715918, 0.853183", \
            "0.654639, 0.682475, 0.701419, 0.73255, 0.782244, 0.864128, 1.00137", \
            "0.909996, 0.937369, 0.955532, 0.986145, 1.03567, 1.11687, 1.25352", \
            "1.26998, 1.29765, 1.31485, 1.3438, 1.39318, 1.47344, 1.60865" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1767, 0.214964, 0.237128, 0.271261, 0.326628, 0.416656, 0.564555", \
            "0.212981, 0.251159, 0.273316, 0.307465, 0.362887, 0.45303, 0.601133", \
            "0.249426, 0.287231, 0.309222, 0.343199, 0.398465, 0.488512, 0.636564", \
            "0.322438, 0.35892, 0.380333, 0.413584, 0.46806, 0.557514, 0.70509", \
            "0.446999, 0.485597, 0.507522, 0.540363, 0.592965, 0.680541, 0.826246", \
            "0.621122, 0.664708, 0.689569, 0.725594, 0.778943, 0.86339, 1.00639", \
            "0.852634, 0.901634, 0.930277, 0.971935, 1.0321, 1.11939, 1.25655" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1767, 0.214964, 0.237128, 0.271261, 0.326628, 0.416656, 0.564555", \
            "0.212981, 0.251159, 0.273316, 0.307465, 0.362887, 0.45303, 0.601133", \
            "0.249426, 0.287231, 0.309222, 0.343199, 0.398465, 0.488512, 0.636564", \
            "0.322438, 0.35892, 0.380333, 0.413584, 0.46806, 0.557514, 0.70509", \
            "0.446999, 0.485597, 0.507522, 0.540363, 0.592965, 0.680541, 0.826246", \
            "0.621122, 0.664708, 0.689569, 0.725594, 0.778943, 0.86339, 1.00639", \
            "0.852634, 0.901634, 0.930277, 0.971935, 1.0321, 1.11939, 1.25655" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156149, 0.0170956, 0.0173277, 0.0174904, 0.0175921, 0.0176623, 0.0176666", \
            "0.0150256, 0.0159342, 0.0163294, 0.0167291, 0.0170759, 0.0173372, 0.0175144", \
            "0.015156, 0.0156137, 0.0159169, 0.0162996, 0.0167022, 0.0170554, 0.0173232", \
            "0.0157091, 0.0156462, 0.0157582, 0.0159792, 0.0163069, 0.0166828, 0.0170294", \
            "0.0171761, 0.0164601, 0.016312, 0.0162359, 0.016281, 0.0164678, 0.016753", \
            "0.0206189, 0.0189274, 0.0184085, 0.0178952, 0.0174442, 0.0171331, 0.0170165", \
            "0.0281985, 0.025037, 0.0239091, 0.022689, 0.0214326, 0.020236, 0.01921" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00441283, -0.00290685, -0.00268843, -0.00253829, -0.00243534, -0.00237766, -0.00233724", \
            "-0.00522329, -0.00401226, -0.00355985, -0.0031405, -0.0028004, -0.00255313, -0.00238237", \
            "-0.00515215, -0.00443443, -0.0040288, -0.0035738, -0.00314307, -0.00279358, -0.0025366", \
            "-0.00460305, -0.00452106, -0.00430869, -0.00397223, -0.00355396, -0.00313819, -0.00278837", \
            "-0.00306981, -0.00373297, -0.00383354, -0.0038236, -0.00366179, -0.00337171, -0.00303323", \
            "0.000501563, -0.00112047, -0.0016385, -0.00213579, -0.00253354, -0.00274851, -0.00276329", \
            "0.00824228, 0.00535317, 0.00423356, 0.00298931, 0.0016997, 0.000495844, -0.000486738" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0133436;
      rise_capacitance : 0.0132611;
      rise_capacitance_range (0.0098562, 0.016666);
      fall_capacitance : 0.0134262;
      fall_capacitance_range (0.0101934, 0.0166589);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00496376, -0.00499005, -0.00500756, -0.00503303, -0.00507164, -0.00512887, -0.00520861");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00385869, 0.0038505, 0.00384441, 0.00383382, 0.00381869, 0.00379725, 0.00376875");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00185829;
      rise_capacitance : 0.0018592;
      rise_capacitance_range (0.00185919, 0.0018592);
      fall_capacitance : 0.00185738;
      fall_capacitance_range (0.00185737, 0.0018574);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0137653, 0.0137323, 0.0137089, 0.0136916, 0.0137501, 0.0139758, 0.014457");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00445503, 0.00440771, 0.00437894, 0.00434698, 0.00431265, 0.00432188, 0.00454084");
        }
      }
    }
  }
  cell (hb_tinv_8) {
    area : 39.9168;
    cell_footprint : "hb_tinv_8";
    cell_leakage_power : 2422.09;
    leakage_power () {
      value : 5008.93;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 447.16;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 1295.52;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 2199.62;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 1058.53;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 4035.74;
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
            "0.0399403, 0.0714718, 0.091644, 0.124205, 0.17819, 0.268009, 0.417693", \
            "0.0652086, 0.0974668, 0.117337, 0.150128, 0.204788, 0.295482, 0.446048", \
            "0.0797399, 0.124242, 0.14682, 0.178913, 0.233115, 0.323743, 0.474545", \
            "0.098546, 0.160292, 0.191898, 0.234805, 0.292559, 0.382152, 0.532571", \
            "0.122042, 0.206759, 0.25115, 0.311805, 0.393459, 0.501157, 0.651309", \
            "0.150218, 0.264558, 0.325556, 0.410199, 0.525729, 0.678708, 0.878159", \
            "0.181269, 0.334499, 0.416985, 0.532419, 0.692267, 0.907686, 1.19165" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0271601, 0.0653117, 0.0920807, 0.136549, 0.211187, 0.33547, 0.541917", \
            "0.0402152, 0.0679407, 0.0920723, 0.136118, 0.210836, 0.335245, 0.541814", \
            "0.0552926, 0.0848771, 0.104099, 0.141129, 0.210681, 0.334905, 0.54165", \
            "0.0784302, 0.119817, 0.14187, 0.172071, 0.229235, 0.339191, 0.541053", \
            "0.114844, 0.172332, 0.20208, 0.24302, 0.300366, 0.388546, 0.561251", \
            "0.173692, 0.252616, 0.294392, 0.351701, 0.429253, 0.533479, 0.679974", \
            "0.273095, 0.37947, 0.436746, 0.516584, 0.626032, 0.771381, 0.962477" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0320304, 0.0538609, 0.0676651, 0.0898724, 0.126658, 0.187991, 0.290723", \
            "0.0574498, 0.0837674, 0.0975928, 0.120185, 0.157571, 0.219539, 0.322877", \
            "0.0723741, 0.109065, 0.12743, 0.151899, 0.189055, 0.25102, 0.354495", \
            "0.0924708, 0.14441, 0.170618, 0.205779, 0.252427, 0.315364, 0.418426", \
            "0.118396, 0.191804, 0.229446, 0.280301, 0.347889, 0.435539, 0.548599", \
            "0.150557, 0.253105, 0.306473, 0.379362, 0.477295, 0.605039, 0.768902", \
            "0.188523, 0.330082, 0.40468, 0.507441, 0.647091, 0.831671, 1.07076" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168313, 0.041813, 0.0593466, 0.0885384, 0.137817, 0.220534, 0.358869", \
            "0.0297735, 0.0468403, 0.0613825, 0.0883979, 0.13759, 0.220331, 0.358704", \
            "0.0435954, 0.065156, 0.0762066, 0.0976505, 0.140222, 0.220017, 0.358459", \
            "0.0664808, 0.0968884, 0.11218, 0.133455, 0.165806, 0.231843, 0.359147", \
            "0.103127, 0.147996, 0.170128, 0.199725, 0.239611, 0.294389, 0.395639", \
            "0.162496, 0.228259, 0.261063, 0.30478, 0.362279, 0.437007, 0.536299", \
            "0.262042, 0.356603, 0.404622, 0.469143, 0.554432, 0.664138, 0.803979" \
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
            "0.273796, 0.322596, 0.349792, 0.38986, 0.450663, 0.545011, 0.696672", \
            "0.310718, 0.359519, 0.386728, 0.426786, 0.487636, 0.582042, 0.733861", \
            "0.347565, 0.396359, 0.423556, 0.463637, 0.524476, 0.618906, 0.770759", \
            "0.421874, 0.4707, 0.497922, 0.538082, 0.598927, 0.69335, 0.845219", \
            "0.566823, 0.617041, 0.644667, 0.685059, 0.746162, 0.840783, 0.992747", \
            "0.793225, 0.858024, 0.891004, 0.936821, 1.00251, 1.1002, 1.25325", \
            "1.09898, 1.18952, 1.23334, 1.29179, 1.37082, 1.48061, 1.64153" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.065149, 0.102687, 0.127319, 0.167441, 0.235054, 0.350842, 0.549586", \
            "0.0651522, 0.102685, 0.127318, 0.167438, 0.235055, 0.350846, 0.549585", \
            "0.065161, 0.102686, 0.127317, 0.16744, 0.235056, 0.350852, 0.549577", \
            "0.0652366, 0.102723, 0.127342, 0.167468, 0.235067, 0.350849, 0.549589", \
            "0.0692045, 0.104963, 0.129061, 0.168675, 0.235843, 0.351273, 0.549757", \
            "0.095918, 0.12994, 0.152219, 0.188564, 0.250733, 0.360317, 0.553781", \
            "0.142511, 0.178015, 0.200619, 0.236238, 0.294653, 0.395397, 0.575843" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.59089, 0.63981, 0.664897, 0.699942, 0.74999, 0.823339, 0.934798", \
            "0.627779, 0.676703, 0.701795, 0.73686, 0.786913, 0.860251, 0.971927", \
            "0.664532, 0.713446, 0.738541, 0.773592, 0.823652, 0.897044, 1.00872", \
            "0.738652, 0.787594, 0.812709, 0.847775, 0.897813, 0.971181, 1.08292", \
            "0.88644, 0.935386, 0.960521, 0.995585, 1.04565, 1.11906, 1.23073", \
            "1.15106, 1.20042, 1.22567, 1.26085, 1.31105, 1.38466, 1.49631", \
            "1.54284, 1.59475, 1.62085, 1.65694, 1.70798, 1.78215, 1.89413" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0668577, 0.093911, 0.110933, 0.137928, 0.182224, 0.25651, 0.38346", \
            "0.0668623, 0.0939136, 0.110933, 0.137928, 0.182227, 0.256514, 0.383467", \
            "0.066866, 0.0939203, 0.110942, 0.13793, 0.182229, 0.256514, 0.383473", \
            "0.0668798, 0.0939286, 0.11095, 0.137937, 0.182231, 0.256517, 0.383476", \
            "0.0669407, 0.0939718, 0.110991, 0.137963, 0.182261, 0.256539, 0.383488", \
            "0.0679033, 0.0946792, 0.111603, 0.138468, 0.182634, 0.256815, 0.383638", \
            "0.0729924, 0.0988782, 0.115405, 0.141748, 0.185261, 0.258675, 0.384764" \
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
            "0.644252, 0.668437, 0.685257, 0.714008, 0.762155, 0.839492, 0.968049", \
            "0.680936, 0.705164, 0.72196, 0.750745, 0.798948, 0.876348, 1.00508", \
            "0.717571, 0.741733, 0.758602, 0.787394, 0.835594, 0.913009, 1.04176", \
            "0.791601, 0.815714, 0.832618, 0.861418, 0.909596, 0.987035, 1.11579", \
            "0.94083, 0.965018, 0.98194, 1.01077, 1.05887, 1.13632, 1.26506", \
            "1.23709, 1.26123, 1.27813, 1.30687, 1.35499, 1.43217, 1.56069", \
            "1.73089, 1.75445, 1.77055, 1.798, 1.84517, 1.92183, 2.04847" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.644252, 0.668437, 0.685257, 0.714008, 0.762155, 0.839492, 0.968049", \
            "0.680936, 0.705164, 0.72196, 0.750745, 0.798948, 0.876348, 1.00508", \
            "0.717571, 0.741733, 0.758602, 0.787394, 0.835594, 0.913009, 1.04176", \
            "0.791601, 0.815714, 0.832618, 0.861418, 0.909596, 0.987035, 1.11579", \
            "0.94083, 0.965018, 0.98194, 1.01077, 1.05887, 1.13632, 1.26506", \
            "1.23709, 1.26123, 1.27813, 1.30687, 1.35499, 1.43217, 1.56069", \
            "1.73089, 1.75445, 1.77055, 1.798, 1.84517, 1.92183, 2.04847" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.342527, 0.372539, 0.391655, 0.421678, 0.470639, 0.552527, 0.688894", \
            "0.379246, 0.409263, 0.428378, 0.458409, 0.5074, 0.589376, 0.725929", \
            "0.415908, 0.445911, 0.465013, 0.495007, 0.543928, 0.625812, 0.762295", \
            "0.489972, 0.51993, 0.538897, 0.568785, 0.617388, 0.698809, 0.834816", \
            "0.639144, 0.668524, 0.687067, 0.716169, 0.763471, 0.843016, 0.976985", \
            "0.907483, 0.937163, 0.95574, 0.98435, 1.02952, 1.1043, 1.23258", \
            "1.29215, 1.32465, 1.345, 1.37602, 1.42337, 1.49619, 1.61561" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.342527, 0.372539, 0.391655, 0.421678, 0.470639, 0.552527, 0.688894", \
            "0.379246, 0.409263, 0.428378, 0.458409, 0.5074, 0.589376, 0.725929", \
            "0.415908, 0.445911, 0.465013, 0.495007, 0.543928, 0.625812, 0.762295", \
            "0.489972, 0.51993, 0.538897, 0.568785, 0.617388, 0.698809, 0.834816", \
            "0.639144, 0.668524, 0.687067, 0.716169, 0.763471, 0.843016, 0.976985", \
            "0.907483, 0.937163, 0.95574, 0.98435, 1.02952, 1.1043, 1.23258", \
            "1.29215, 1.32465, 1.345, 1.37602, 1.42337, 1.49619, 1.61561" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299678, 0.0322696, 0.032879, 0.0333752, 0.0337306, 0.0339682, 0.0340524", \
            "0.0289998, 0.0299946, 0.0305704, 0.0313012, 0.0320954, 0.0328147, 0.0333742", \
            "0.0293188, 0.0297123, 0.03004, 0.0305554, 0.0312574, 0.0320436, 0.0327704", \
            "0.0304885, 0.0302386, 0.0302586, 0.0304031, 0.0307476, 0.0313157, 0.0320252", \
            "0.0335099, 0.0324259, 0.0320676, 0.0317337, 0.0315036, 0.0314809, 0.0317369", \
            "0.0405161, 0.0381784, 0.0372565, 0.0362308, 0.0351702, 0.0341928, 0.03344", \
            "0.0558157, 0.051705, 0.0498804, 0.0477176, 0.0453006, 0.0427766, 0.0403056" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00892367, -0.00652518, -0.00592415, -0.00544785, -0.005103, -0.0048803, -0.00474403", \
            "-0.0103557, -0.00895514, -0.00821143, -0.00734255, -0.0064768, -0.00574446, -0.00519177", \
            "-0.010141, -0.00946723, -0.00896305, -0.00824175, -0.00736386, -0.00648302, -0.00573072", \
            "-0.00896683, -0.00908748, -0.00896079, -0.00864181, -0.00806925, -0.00728999, -0.00645389", \
            "-0.00581302, -0.00683705, -0.00716196, -0.00742416, -0.00751206, -0.00731551, -0.00682814", \
            "0.00143044, -0.000750962, -0.00166069, -0.00268484, -0.00372925, -0.0046312, -0.0052157", \
            "0.0170187, 0.0133801, 0.0116634, 0.00954832, 0.0071059, 0.00451673, 0.00200924" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0253921;
      rise_capacitance : 0.0253069;
      rise_capacitance_range (0.0184772, 0.0321366);
      fall_capacitance : 0.0254773;
      fall_capacitance_range (0.0188276, 0.032127);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0101804, -0.0102342, -0.0102777, -0.0103394, -0.0104192, -0.0105204, -0.0106543");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00773005, 0.00771305, 0.00769943, 0.00767742, 0.0076475, 0.00760681, 0.00755329");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00185829;
      rise_capacitance : 0.00185921;
      rise_capacitance_range (0.0018592, 0.00185921);
      fall_capacitance : 0.00185737;
      fall_capacitance_range (0.00185734, 0.00185739);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0263631, 0.0263518, 0.0263442, 0.0263413, 0.0263768, 0.0265743, 0.0270983");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00549795, 0.00546876, 0.00544808, 0.00542198, 0.00540486, 0.00540802, 0.00551759");
        }
      }
    }
  }
}
