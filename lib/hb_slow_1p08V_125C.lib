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
            "0.0434187, 0.16093, 0.238863, 0.367092, 0.581348, 0.938141, 1.53257", \
            "0.069201, 0.186796, 0.265629, 0.394713, 0.609653, 0.966953, 1.56179", \
            "0.0853673, 0.214718, 0.293478, 0.422778, 0.638044, 0.99565, 1.59073", \
            "0.106514, 0.273652, 0.35142, 0.480353, 0.695656, 1.0535, 1.64886", \
            "0.133008, 0.366164, 0.466045, 0.598878, 0.813171, 1.17059, 1.7659", \
            "0.165072, 0.48697, 0.628582, 0.812444, 1.05296, 1.40818, 2.00203", \
            "0.20119, 0.638509, 0.836841, 1.0979, 1.43936, 1.88031, 2.48097" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0323961, 0.186178, 0.292403, 0.467863, 0.761538, 1.25094, 2.06658", \
            "0.0430105, 0.185997, 0.292358, 0.467858, 0.761537, 1.25094, 2.06658", \
            "0.0597072, 0.186898, 0.292206, 0.467842, 0.761537, 1.25094, 2.06658", \
            "0.0841714, 0.209025, 0.300079, 0.467594, 0.76153, 1.25094, 2.06658", \
            "0.122681, 0.281353, 0.356384, 0.497214, 0.765829, 1.25094, 2.06658", \
            "0.184225, 0.403468, 0.499087, 0.628373, 0.848958, 1.27591, 2.06656", \
            "0.287067, 0.589474, 0.723742, 0.898853, 1.13299, 1.48373, 2.15879" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350189, 0.116435, 0.170176, 0.258652, 0.406526, 0.652796, 1.0631", \
            "0.0608761, 0.146291, 0.200719, 0.289782, 0.438106, 0.684717, 1.09533", \
            "0.0771132, 0.177039, 0.231494, 0.320744, 0.46929, 0.716091, 1.12685", \
            "0.0992261, 0.237238, 0.294795, 0.383776, 0.532339, 0.779274, 1.19018", \
            "0.127986, 0.325242, 0.407017, 0.51196, 0.660357, 0.906838, 1.31759", \
            "0.163954, 0.444257, 0.562948, 0.714684, 0.909508, 1.16501, 1.5742", \
            "0.206951, 0.599932, 0.770676, 0.99134, 1.27519, 1.63526, 2.09404" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0205014, 0.1221, 0.192749, 0.309577, 0.505184, 0.83119, 1.37453", \
            "0.0324085, 0.122098, 0.192751, 0.309578, 0.505186, 0.831188, 1.37452", \
            "0.0467048, 0.126333, 0.192847, 0.309578, 0.505186, 0.83119, 1.37453", \
            "0.0707945, 0.154708, 0.208747, 0.313034, 0.505183, 0.831188, 1.37453", \
            "0.109371, 0.226461, 0.276582, 0.357566, 0.521704, 0.831422, 1.37452", \
            "0.171521, 0.343011, 0.412242, 0.502637, 0.63241, 0.887435, 1.38236", \
            "0.274797, 0.525794, 0.627869, 0.757012, 0.923685, 1.14584, 1.53873" \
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
            "0.131615, 0.246544, 0.323942, 0.451795, 0.665796, 1.02242, 1.6167", \
            "0.168153, 0.283102, 0.360498, 0.488355, 0.702393, 1.05908, 1.65353", \
            "0.204536, 0.319531, 0.396904, 0.524765, 0.738827, 1.09553, 1.69001", \
            "0.269312, 0.385847, 0.463232, 0.591098, 0.805129, 1.16187, 1.75638", \
            "0.363497, 0.487471, 0.565152, 0.693058, 0.907123, 1.26384, 1.85838", \
            "0.488483, 0.630002, 0.708876, 0.837152, 1.05143, 1.40821, 2.00275", \
            "0.641263, 0.817087, 0.901485, 1.03157, 1.24618, 1.60319, 2.19797" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0400542, 0.187183, 0.29267, 0.467891, 0.761533, 1.25094, 2.06657", \
            "0.0400581, 0.187182, 0.292669, 0.467893, 0.761538, 1.25094, 2.06658", \
            "0.0401986, 0.187197, 0.292674, 0.467894, 0.761538, 1.25094, 2.06658", \
            "0.0432533, 0.187527, 0.292759, 0.467903, 0.761539, 1.25094, 2.06658", \
            "0.0525767, 0.190502, 0.293938, 0.468201, 0.76156, 1.25094, 2.06658", \
            "0.0701776, 0.199788, 0.29878, 0.469929, 0.76207, 1.25117, 2.06659", \
            "0.0996396, 0.22406, 0.314863, 0.477456, 0.76417, 1.25177, 2.06705" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0369104, 0.113685, 0.167047, 0.255281, 0.40301, 0.649201, 1.05948", \
            "0.0688417, 0.147289, 0.200662, 0.28891, 0.436657, 0.682893, 1.09328", \
            "0.0900481, 0.177928, 0.231373, 0.319659, 0.46743, 0.713682, 1.12408", \
            "0.118096, 0.23582, 0.292122, 0.380633, 0.528541, 0.774874, 1.18532", \
            "0.14664, 0.324339, 0.399162, 0.500653, 0.65022, 0.896951, 1.30763", \
            "0.153914, 0.442174, 0.553321, 0.694334, 0.880951, 1.13932, 1.55109", \
            "0.0805936, 0.566649, 0.74503, 0.961745, 1.23085, 1.57406, 2.03366" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207452, 0.122117, 0.192759, 0.309583, 0.505183, 0.831189, 1.37453", \
            "0.0257878, 0.122124, 0.192762, 0.309584, 0.505184, 0.83119, 1.37453", \
            "0.0355132, 0.124794, 0.192963, 0.309585, 0.505184, 0.831187, 1.37452", \
            "0.0552648, 0.143467, 0.203618, 0.312236, 0.505186, 0.831189, 1.37452", \
            "0.0935174, 0.19775, 0.252312, 0.343929, 0.517595, 0.831648, 1.37453", \
            "0.165316, 0.302459, 0.36387, 0.45461, 0.599667, 0.873614, 1.38157", \
            "0.299178, 0.495821, 0.573296, 0.678481, 0.832674, 1.07163, 1.49928" \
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
            "0.0163107, 0.0471419, 0.067164, 0.100078, 0.155047, 0.246552, 0.399024", \
            "-0.0197283, 0.0170152, 0.0382483, 0.0731284, 0.128539, 0.219711, 0.371872", \
            "-0.054059, -0.0108856, 0.0115137, 0.0455605, 0.101681, 0.194184, 0.345927", \
            "-0.124988, -0.0720627, -0.0449596, -0.00665903, 0.0503768, 0.141762, 0.295074", \
            "-0.269471, -0.205524, -0.171143, -0.123061, -0.0554165, 0.042069, 0.193264", \
            "-0.560429, -0.485824, -0.443283, -0.382155, -0.295661, -0.175596, -0.00608319", \
            "-1.14425, -1.0602, -1.0098, -0.935078, -0.825834, -0.671322, -0.457211" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163107, 0.0471419, 0.067164, 0.100078, 0.155047, 0.246552, 0.399024", \
            "-0.0197283, 0.0170152, 0.0382483, 0.0731284, 0.128539, 0.219711, 0.371872", \
            "-0.054059, -0.0108856, 0.0115137, 0.0455605, 0.101681, 0.194184, 0.345927", \
            "-0.124988, -0.0720627, -0.0449596, -0.00665903, 0.0503768, 0.141762, 0.295074", \
            "-0.269471, -0.205524, -0.171143, -0.123061, -0.0554165, 0.042069, 0.193264", \
            "-0.560429, -0.485824, -0.443283, -0.382155, -0.295661, -0.175596, -0.00608319", \
            "-1.14425, -1.0602, -1.0098, -0.935078, -0.825834, -0.671322, -0.457211" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0942982, 0.141272, 0.16712, 0.207546, 0.272413, 0.378801, 0.555788", \
            "0.129494, 0.17645, 0.202382, 0.242916, 0.307915, 0.414492, 0.591777", \
            "0.163037, 0.209728, 0.235566, 0.276058, 0.341031, 0.447548, 0.624809", \
            "0.21412, 0.266186, 0.292524, 0.333104, 0.398047, 0.504222, 0.681175", \
            "0.282504, 0.344135, 0.373488, 0.415032, 0.480516, 0.5867, 0.762747", \
            "0.368398, 0.441376, 0.476908, 0.524606, 0.591869, 0.697906, 0.872975", \
            "0.471285, 0.555255, 0.598321, 0.656259, 0.734138, 0.843014, 1.01649" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0942982, 0.141272, 0.16712, 0.207546, 0.272413, 0.378801, 0.555788", \
            "0.129494, 0.17645, 0.202382, 0.242916, 0.307915, 0.414492, 0.591777", \
            "0.163037, 0.209728, 0.235566, 0.276058, 0.341031, 0.447548, 0.624809", \
            "0.21412, 0.266186, 0.292524, 0.333104, 0.398047, 0.504222, 0.681175", \
            "0.282504, 0.344135, 0.373488, 0.415032, 0.480516, 0.5867, 0.762747", \
            "0.368398, 0.441376, 0.476908, 0.524606, 0.591869, 0.697906, 0.872975", \
            "0.471285, 0.555255, 0.598321, 0.656259, 0.734138, 0.843014, 1.01649" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00746699, 0.00826459, 0.00833393, 0.0083781, 0.00840132, 0.00842184, 0.0084132", \
            "0.00715505, 0.00783011, 0.00801738, 0.0081702, 0.00828252, 0.00835704, 0.00840456", \
            "0.00721359, 0.00762653, 0.00781898, 0.00800604, 0.00816264, 0.0082782, 0.00835596", \
            "0.00748291, 0.00752663, 0.00765007, 0.00781801, 0.00799632, 0.00815184, 0.00826956", \
            "0.00820681, 0.00776261, 0.00773658, 0.00777611, 0.00788184, 0.00802332, 0.00816048", \
            "0.00991494, 0.00874735, 0.00849042, 0.00827971, 0.0081486, 0.00811512, 0.00815832", \
            "0.0136892, 0.0113915, 0.01076, 0.0101329, 0.00955044, 0.009072, 0.0087426" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00212708, -0.00132606, -0.00126267, -0.00122238, -0.00119307, -0.0011816, -0.00116997", \
            "-0.00254166, -0.00169224, -0.00149986, -0.00135327, -0.00124941, -0.00117954, -0.00113255", \
            "-0.00251448, -0.00191371, -0.00169294, -0.00149876, -0.00134757, -0.00123999, -0.00116646", \
            "-0.00224925, -0.00206767, -0.00188864, -0.00168558, -0.00149604, -0.00134438, -0.00123372", \
            "-0.00149308, -0.00187694, -0.00185398, -0.00175716, -0.00160911, -0.00145214, -0.00131662", \
            "0.000280989, -0.000852774, -0.00109739, -0.00127511, -0.00135662, -0.00134707, -0.00128499", \
            "0.00413989, 0.00197346, 0.00132594, 0.00068371, 0.000103656, -0.000348043, -0.000646448" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0066009;
      rise_capacitance : 0.00654534;
      rise_capacitance_range (0.00493844, 0.00815224);
      fall_capacitance : 0.00665645;
      fall_capacitance_range (0.00516499, 0.00814792);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00221724, -0.00222886, -0.00223385, -0.00224268, -0.00225994, -0.00228874, -0.00233041");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00191939, 0.00191594, 0.00191386, 0.00190875, 0.00190112, 0.00189016, 0.00187525");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00460038;
      rise_capacitance : 0.00481243;
      rise_capacitance_range (0.00449106, 0.0051338);
      fall_capacitance : 0.00438834;
      fall_capacitance_range (0.00433951, 0.00443717);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00315398, 0.00307741, 0.00306036, 0.00308494, 0.00318049, 0.00338786, 0.00383576");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0025369, 0.00244415, 0.00240911, 0.00236835, 0.00235075, 0.00243214, 0.00273201");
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
            "0.04012, 0.100854, 0.140437, 0.205202, 0.313051, 0.492296, 0.790638", \
            "0.0654421, 0.126377, 0.166353, 0.231908, 0.340643, 0.520656, 0.819633", \
            "0.0802662, 0.1554, 0.194659, 0.25992, 0.368766, 0.549084, 0.848388", \
            "0.0995002, 0.204277, 0.252658, 0.318431, 0.426595, 0.606815, 0.906315", \
            "0.123549, 0.268724, 0.336942, 0.426949, 0.545929, 0.724746, 1.02362", \
            "0.152436, 0.350099, 0.445714, 0.573269, 0.741768, 0.960924, 1.26198", \
            "0.184393, 0.450513, 0.581439, 0.758951, 0.997315, 1.30923, 1.7124" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.028264, 0.105673, 0.159447, 0.248024, 0.395823, 0.641653, 1.05105", \
            "0.0408635, 0.105076, 0.159037, 0.247813, 0.395752, 0.641639, 1.05105", \
            "0.0561314, 0.114785, 0.161728, 0.247406, 0.395609, 0.641613, 1.05105", \
            "0.0794865, 0.151529, 0.188352, 0.260449, 0.396776, 0.641453, 1.05104", \
            "0.116251, 0.214348, 0.260864, 0.324664, 0.436608, 0.652487, 1.05083", \
            "0.175563, 0.311438, 0.375928, 0.46165, 0.578146, 0.754408, 1.0949", \
            "0.275541, 0.460261, 0.550575, 0.671482, 0.831664, 1.04291, 1.33609" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328721, 0.0758488, 0.103313, 0.148101, 0.222631, 0.346519, 0.552764", \
            "0.0578433, 0.104878, 0.132892, 0.178371, 0.253548, 0.377968, 0.584664", \
            "0.0729305, 0.135137, 0.163684, 0.2091, 0.284427, 0.409072, 0.615981", \
            "0.0933485, 0.181072, 0.22069, 0.272521, 0.347504, 0.47209, 0.679112", \
            "0.119768, 0.244326, 0.301365, 0.375633, 0.472209, 0.600367, 0.806778", \
            "0.152569, 0.327709, 0.409613, 0.517213, 0.657257, 0.836339, 1.06566", \
            "0.191384, 0.434609, 0.550441, 0.70445, 0.907377, 1.16846, 1.50028" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0182258, 0.0693835, 0.104924, 0.163678, 0.262039, 0.425959, 0.699152", \
            "0.0306071, 0.0705579, 0.104914, 0.163679, 0.262039, 0.425962, 0.699156", \
            "0.0443706, 0.0831413, 0.111391, 0.164775, 0.262036, 0.425957, 0.699159", \
            "0.0673861, 0.119133, 0.143563, 0.185383, 0.269167, 0.425956, 0.69916", \
            "0.104291, 0.179263, 0.212593, 0.257203, 0.322673, 0.452367, 0.702527", \
            "0.164109, 0.274241, 0.322977, 0.385904, 0.46839, 0.579568, 0.778711", \
            "0.264261, 0.423862, 0.495895, 0.58899, 0.708604, 0.861276, 1.06137" \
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
            "0.176005, 0.243455, 0.284156, 0.34924, 0.456896, 0.635883, 0.934007", \
            "0.212666, 0.280124, 0.320821, 0.385912, 0.493617, 0.67267, 0.970961", \
            "0.249515, 0.317031, 0.357713, 0.4228, 0.530499, 0.709566, 1.00788", \
            "0.322133, 0.390039, 0.430786, 0.495907, 0.603619, 0.782683, 1.0811", \
            "0.441868, 0.517462, 0.55954, 0.625273, 0.733148, 0.912255, 1.21065", \
            "0.606846, 0.701125, 0.748057, 0.817469, 0.926921, 1.10642, 1.40482", \
            "0.818249, 0.944896, 1.00221, 1.08118, 1.19692, 1.37849, 1.67735" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0457286, 0.116485, 0.166652, 0.251745, 0.397113, 0.641877, 1.05106", \
            "0.045731, 0.11649, 0.166654, 0.251747, 0.397114, 0.641884, 1.05106", \
            "0.0457512, 0.116498, 0.16666, 0.25175, 0.397116, 0.641883, 1.05107", \
            "0.0467281, 0.116841, 0.166863, 0.251844, 0.397142, 0.641892, 1.05107", \
            "0.0578225, 0.12347, 0.171229, 0.254053, 0.397865, 0.642014, 1.05108", \
            "0.0799654, 0.143552, 0.187672, 0.265163, 0.403405, 0.643702, 1.05135", \
            "0.117317, 0.182017, 0.223583, 0.294123, 0.421781, 0.651895, 1.05346" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0349587, 0.0736427, 0.100478, 0.144832, 0.219087, 0.342813, 0.548977", \
            "0.0662291, 0.107074, 0.133928, 0.1783, 0.252578, 0.376351, 0.582626", \
            "0.0864142, 0.136945, 0.164429, 0.208877, 0.283203, 0.407007, 0.613299", \
            "0.112522, 0.184649, 0.21979, 0.269134, 0.343924, 0.467894, 0.674288", \
            "0.137526, 0.250965, 0.30186, 0.369025, 0.460311, 0.589019, 0.795904", \
            "0.13849, 0.326896, 0.40744, 0.509191, 0.639136, 0.80804, 1.03687", \
            "0.0539852, 0.375974, 0.509766, 0.674882, 0.878093, 1.12752, 1.44131" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185076, 0.0694003, 0.104934, 0.163684, 0.262044, 0.425967, 0.699159", \
            "0.0239182, 0.0701217, 0.104968, 0.163688, 0.262038, 0.425963, 0.69916", \
            "0.0333535, 0.0773068, 0.108922, 0.164547, 0.262045, 0.425969, 0.699156", \
            "0.05257, 0.102084, 0.130173, 0.178247, 0.267193, 0.426086, 0.699154", \
            "0.0898101, 0.152344, 0.18377, 0.230452, 0.305264, 0.445341, 0.702208", \
            "0.159856, 0.246807, 0.285865, 0.33964, 0.418563, 0.540372, 0.758509", \
            "0.290788, 0.419627, 0.473703, 0.543405, 0.637485, 0.771676, 0.976032" \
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
            "0.0321292, 0.0598578, 0.0781863, 0.108152, 0.158026, 0.240928, 0.378933", \
            "0.00182733, 0.0317375, 0.0518139, 0.0849603, 0.134273, 0.21666, 0.354309", \
            "-0.0206048, 0.0100852, 0.028882, 0.0592664, 0.110876, 0.194809, 0.33158", \
            "-0.0664533, -0.0318096, -0.0114009, 0.0195205, 0.0684031, 0.149912, 0.28883", \
            "-0.160846, -0.120482, -0.0967071, -0.061269, -0.00800835, 0.0733422, 0.205105", \
            "-0.352631, -0.305859, -0.277718, -0.235703, -0.173024, -0.0804002, 0.0581893", \
            "-0.739468, -0.686398, -0.653567, -0.603865, -0.529109, -0.418724, -0.256755" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0321292, 0.0598578, 0.0781863, 0.108152, 0.158026, 0.240928, 0.378933", \
            "0.00182733, 0.0317375, 0.0518139, 0.0849603, 0.134273, 0.21666, 0.354309", \
            "-0.0206048, 0.0100852, 0.028882, 0.0592664, 0.110876, 0.194809, 0.33158", \
            "-0.0664533, -0.0318096, -0.0114009, 0.0195205, 0.0684031, 0.149912, 0.28883", \
            "-0.160846, -0.120482, -0.0967071, -0.061269, -0.00800835, 0.0733422, 0.205105", \
            "-0.352631, -0.305859, -0.277718, -0.235703, -0.173024, -0.0804002, 0.0581893", \
            "-0.739468, -0.686398, -0.653567, -0.603865, -0.529109, -0.418724, -0.256755" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164547, 0.202191, 0.224093, 0.258265, 0.31386, 0.403628, 0.550773", \
            "0.200958, 0.238548, 0.260475, 0.294729, 0.350475, 0.44048, 0.587985", \
            "0.237372, 0.274515, 0.296257, 0.330313, 0.385894, 0.475819, 0.623291", \
            "0.30986, 0.345551, 0.366645, 0.399862, 0.45464, 0.543979, 0.69097", \
            "0.428781, 0.467157, 0.488884, 0.521546, 0.57452, 0.662312, 0.807509", \
            "0.593572, 0.636873, 0.661458, 0.697049, 0.749872, 0.834525, 0.977824", \
            "0.811404, 0.860024, 0.888335, 0.929427, 0.988657, 1.07482, 1.21206" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164547, 0.202191, 0.224093, 0.258265, 0.31386, 0.403628, 0.550773", \
            "0.200958, 0.238548, 0.260475, 0.294729, 0.350475, 0.44048, 0.587985", \
            "0.237372, 0.274515, 0.296257, 0.330313, 0.385894, 0.475819, 0.623291", \
            "0.30986, 0.345551, 0.366645, 0.399862, 0.45464, 0.543979, 0.69097", \
            "0.428781, 0.467157, 0.488884, 0.521546, 0.57452, 0.662312, 0.807509", \
            "0.593572, 0.636873, 0.661458, 0.697049, 0.749872, 0.834525, 0.977824", \
            "0.811404, 0.860024, 0.888335, 0.929427, 0.988657, 1.07482, 1.21206" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0146507, 0.0160993, 0.0163244, 0.0164808, 0.0165769, 0.016645, 0.016645", \
            "0.0141494, 0.0150116, 0.0153903, 0.0157722, 0.0161028, 0.0163512, 0.0165197", \
            "0.0143011, 0.0147172, 0.0150047, 0.0153682, 0.0157507, 0.0160855, 0.0163404", \
            "0.0148778, 0.0147738, 0.0148725, 0.0150759, 0.0153835, 0.0157367, 0.016065", \
            "0.0163777, 0.0156099, 0.0154493, 0.0153588, 0.0153857, 0.015552, 0.0158134", \
            "0.0198668, 0.018101, 0.0175675, 0.0170403, 0.0165748, 0.0162464, 0.0161093", \
            "0.0275035, 0.0242434, 0.0230949, 0.0218569, 0.0205848, 0.019373, 0.0183298" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00437783, -0.00288499, -0.00267356, -0.00252925, -0.00243043, -0.00237666, -0.00233913", \
            "-0.00510967, -0.0039436, -0.00350666, -0.0031028, -0.00277615, -0.00253913, -0.00237572", \
            "-0.00501093, -0.00433927, -0.00395077, -0.00351448, -0.00310181, -0.00276734, -0.00252162", \
            "-0.00443472, -0.0043971, -0.00420108, -0.00388412, -0.00348719, -0.00309171, -0.00275873", \
            "-0.00287043, -0.0035828, -0.00369763, -0.00370482, -0.00356379, -0.00329667, -0.00298043", \
            "0.000739438, -0.000944422, -0.00147731, -0.00198993, -0.00240522, -0.00264112, -0.00267965", \
            "0.00852394, 0.00555932, 0.00442139, 0.00316003, 0.00185387, 0.000632599, -0.000370354" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0127341;
      rise_capacitance : 0.0126497;
      rise_capacitance_range (0.00940713, 0.0158922);
      fall_capacitance : 0.0128185;
      fall_capacitance_range (0.00975148, 0.0158856);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00481211, -0.00484018, -0.00485788, -0.00488185, -0.00491862, -0.00497237, -0.00504559");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00385662, 0.0038492, 0.00384466, 0.00383419, 0.00381913, 0.00379828, 0.00377045");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00729222;
      rise_capacitance : 0.00771881;
      rise_capacitance_range (0.00707692, 0.00836071);
      fall_capacitance : 0.00686563;
      fall_capacitance_range (0.00677182, 0.00695944);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00673255, 0.00665552, 0.00663269, 0.00662385, 0.00670035, 0.00691543, 0.00735416");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00315343, 0.00305025, 0.00301421, 0.00298201, 0.0029466, 0.00295963, 0.00316793");
        }
      }
    }
  }
  cell (hb_tinv_8) {
    area : 38.1024;
    cell_footprint : "hb_tinv_8";
    cell_leakage_power : 2347.72;
    leakage_power () {
      value : 4900.11;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 338.348;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 1255.59;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 2090.81;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 949.727;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 3995.8;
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
            "0.039821, 0.0713011, 0.0914685, 0.124038, 0.178049, 0.267906, 0.417605", \
            "0.0651832, 0.0974141, 0.117268, 0.150053, 0.204728, 0.295457, 0.446043", \
            "0.0797238, 0.124216, 0.146786, 0.178863, 0.233071, 0.32373, 0.474553", \
            "0.0985426, 0.160279, 0.191881, 0.234782, 0.292526, 0.382131, 0.532576", \
            "0.122064, 0.20676, 0.251146, 0.311794, 0.393442, 0.501133, 0.651287", \
            "0.150286, 0.26458, 0.325567, 0.410196, 0.525717, 0.678686, 0.878125", \
            "0.181394, 0.334557, 0.417021, 0.532438, 0.692266, 0.907667, 1.19162" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.027134, 0.065294, 0.0920868, 0.136602, 0.211285, 0.335577, 0.541976", \
            "0.0402008, 0.0679058, 0.0920536, 0.136145, 0.210919, 0.335348, 0.541876", \
            "0.0552925, 0.0848526, 0.104081, 0.141141, 0.210738, 0.334997, 0.541713", \
            "0.0784399, 0.11981, 0.141861, 0.172068, 0.229266, 0.339249, 0.541105", \
            "0.114866, 0.172332, 0.202076, 0.243015, 0.300367, 0.388568, 0.561272", \
            "0.173756, 0.252629, 0.294394, 0.351695, 0.429244, 0.53347, 0.67997", \
            "0.273186, 0.379499, 0.436746, 0.516585, 0.626021, 0.771361, 0.962449" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0328857, 0.0558165, 0.0701955, 0.093193, 0.130994, 0.193439, 0.297111", \
            "0.0576974, 0.0845548, 0.0989901, 0.122451, 0.16095, 0.22413, 0.328471", \
            "0.0725555, 0.10959, 0.128248, 0.153278, 0.191622, 0.254903, 0.359473", \
            "0.0926372, 0.144756, 0.171126, 0.206587, 0.253818, 0.318017, 0.422438", \
            "0.118584, 0.192054, 0.229774, 0.280781, 0.34865, 0.436844, 0.550982", \
            "0.150763, 0.253311, 0.30671, 0.37966, 0.477722, 0.60571, 0.770027", \
            "0.188751, 0.330274, 0.404876, 0.507656, 0.647351, 0.832031, 1.07131" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178316, 0.0435829, 0.0614576, 0.0909929, 0.140424, 0.222789, 0.360048", \
            "0.0302563, 0.0482576, 0.0633401, 0.0909673, 0.140419, 0.22279, 0.360035", \
            "0.0439015, 0.0660358, 0.0775404, 0.0997303, 0.142942, 0.222781, 0.360048", \
            "0.0667012, 0.0973897, 0.112918, 0.134619, 0.167741, 0.234318, 0.361225", \
            "0.103286, 0.148308, 0.170545, 0.200331, 0.24056, 0.29592, 0.397465", \
            "0.162626, 0.228474, 0.261317, 0.305108, 0.36275, 0.437716, 0.537365", \
            "0.262151, 0.356774, 0.4048, 0.469342, 0.554683, 0.664485, 0.804485" \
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
            "0.261015, 0.308647, 0.335274, 0.374593, 0.43457, 0.528008, 0.678927", \
            "0.297864, 0.345501, 0.372131, 0.411469, 0.471465, 0.564958, 0.716049", \
            "0.334664, 0.382301, 0.408936, 0.44827, 0.508278, 0.601816, 0.752931", \
            "0.408901, 0.456485, 0.483286, 0.522648, 0.582697, 0.676206, 0.827374", \
            "0.552311, 0.601893, 0.628998, 0.668816, 0.729117, 0.822794, 0.974062", \
            "0.771618, 0.836107, 0.868762, 0.914158, 0.979294, 1.07619, 1.22853", \
            "1.06641, 1.15627, 1.19965, 1.25747, 1.3356, 1.44418, 1.60387" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0634425, 0.100478, 0.124881, 0.164799, 0.232394, 0.34833, 0.547624", \
            "0.0634456, 0.100481, 0.124882, 0.164798, 0.232395, 0.348333, 0.547617", \
            "0.063448, 0.100484, 0.124882, 0.164799, 0.232395, 0.348332, 0.547632", \
            "0.0635507, 0.100537, 0.124929, 0.164828, 0.232416, 0.348343, 0.547624", \
            "0.0687027, 0.103476, 0.12717, 0.166402, 0.233395, 0.348851, 0.54784", \
            "0.0958011, 0.129158, 0.151118, 0.187107, 0.249025, 0.358325, 0.551984", \
            "0.142367, 0.176833, 0.199016, 0.234072, 0.29186, 0.392127, 0.572781" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0346513, 0.0541658, 0.0676667, 0.0899636, 0.127267, 0.189382, 0.292875", \
            "0.0656636, 0.0874274, 0.100974, 0.1233, 0.160632, 0.222802, 0.326407", \
            "0.0855419, 0.114078, 0.130122, 0.153665, 0.191096, 0.253325, 0.356963", \
            "0.111098, 0.153231, 0.175361, 0.206281, 0.250075, 0.313808, 0.417654", \
            "0.135116, 0.20289, 0.236904, 0.28246, 0.343371, 0.42517, 0.538229", \
            "0.134336, 0.248341, 0.304068, 0.376934, 0.47079, 0.589906, 0.74324", \
            "0.0467542, 0.243145, 0.337532, 0.45929, 0.612988, 0.801992, 1.03343" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181391, 0.0436109, 0.0614719, 0.0910091, 0.140423, 0.22279, 0.360028", \
            "0.0235896, 0.0459246, 0.0625765, 0.0911583, 0.140422, 0.222788, 0.360046", \
            "0.0329493, 0.0561245, 0.070667, 0.0963377, 0.142208, 0.222803, 0.360025", \
            "0.0520479, 0.0796455, 0.0954911, 0.11948, 0.15862, 0.230896, 0.361174", \
            "0.0890813, 0.12551, 0.144639, 0.171917, 0.212437, 0.274917, 0.387164", \
            "0.158778, 0.210965, 0.236745, 0.271418, 0.319253, 0.387879, 0.492148", \
            "0.289116, 0.367644, 0.405213, 0.454007, 0.517544, 0.601711, 0.71926" \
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
            "0.063357, 0.0906739, 0.10866, 0.137794, 0.185924, 0.265542, 0.39776", \
            "0.0346045, 0.0664005, 0.0873321, 0.115543, 0.162942, 0.2421, 0.37406", \
            "0.0183405, 0.0444008, 0.0625253, 0.0931971, 0.145816, 0.223456, 0.353976", \
            "-0.00694038, 0.0190113, 0.0357864, 0.0627939, 0.108258, 0.18691, 0.319604", \
            "-0.0583091, -0.029273, -0.0110474, 0.0171677, 0.0615726, 0.13324, 0.25522", \
            "-0.165127, -0.131485, -0.11038, -0.0780682, -0.028497, 0.0472224, 0.16554", \
            "-0.384505, -0.345576, -0.320878, -0.282942, -0.224899, -0.137541, -0.00629649" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063357, 0.0906739, 0.10866, 0.137794, 0.185924, 0.265542, 0.39776", \
            "0.0346045, 0.0664005, 0.0873321, 0.115543, 0.162942, 0.2421, 0.37406", \
            "0.0183405, 0.0444008, 0.0625253, 0.0931971, 0.145816, 0.223456, 0.353976", \
            "-0.00694038, 0.0190113, 0.0357864, 0.0627939, 0.108258, 0.18691, 0.319604", \
            "-0.0583091, -0.029273, -0.0110474, 0.0171677, 0.0615726, 0.13324, 0.25522", \
            "-0.165127, -0.131485, -0.11038, -0.0780682, -0.028497, 0.0472224, 0.16554", \
            "-0.384505, -0.345576, -0.320878, -0.282942, -0.224899, -0.137541, -0.00629649" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.327981, 0.357588, 0.376498, 0.406295, 0.455322, 0.537556, 0.673809", \
            "0.365139, 0.394827, 0.413796, 0.443719, 0.492969, 0.575573, 0.712325", \
            "0.401828, 0.431517, 0.450463, 0.480368, 0.529547, 0.612082, 0.748802", \
            "0.475913, 0.505542, 0.524336, 0.554125, 0.602968, 0.685014, 0.82124", \
            "0.624955, 0.653877, 0.672189, 0.70106, 0.748426, 0.828458, 0.962604", \
            "0.8877, 0.917123, 0.935538, 0.963948, 1.00895, 1.08406, 1.2128", \
            "1.26153, 1.29373, 1.31388, 1.34461, 1.39155, 1.46389, 1.58352" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.327981, 0.357588, 0.376498, 0.406295, 0.455322, 0.537556, 0.673809", \
            "0.365139, 0.394827, 0.413796, 0.443719, 0.492969, 0.575573, 0.712325", \
            "0.401828, 0.431517, 0.450463, 0.480368, 0.529547, 0.612082, 0.748802", \
            "0.475913, 0.505542, 0.524336, 0.554125, 0.602968, 0.685014, 0.82124", \
            "0.624955, 0.653877, 0.672189, 0.70106, 0.748426, 0.828458, 0.962604", \
            "0.8877, 0.917123, 0.935538, 0.963948, 1.00895, 1.08406, 1.2128", \
            "1.26153, 1.29373, 1.31388, 1.34461, 1.39155, 1.46389, 1.58352" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299422, 0.0322312, 0.0328388, 0.0333385, 0.0336949, 0.0339358, 0.0340168", \
            "0.0290038, 0.0299956, 0.0305672, 0.0312982, 0.0320911, 0.0328104, 0.0333698", \
            "0.0293234, 0.0297159, 0.0300411, 0.0305574, 0.0312584, 0.0320436, 0.0327694", \
            "0.0304943, 0.0302424, 0.0302611, 0.0304063, 0.0307508, 0.0313178, 0.0320263", \
            "0.0335182, 0.0324307, 0.0320716, 0.0317369, 0.0315058, 0.0314831, 0.031739", \
            "0.0405271, 0.0381858, 0.0372624, 0.0362362, 0.0351734, 0.034195, 0.0334422", \
            "0.0558282, 0.0517157, 0.049889, 0.0477252, 0.045306, 0.0427799, 0.0403078" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00892422, -0.00652451, -0.00592264, -0.00544567, -0.00510049, -0.00487878, -0.00474401", \
            "-0.0103553, -0.00895573, -0.0082122, -0.00734345, -0.00647776, -0.00574563, -0.00519343", \
            "-0.0101403, -0.00946736, -0.0089635, -0.00824251, -0.00736489, -0.00648431, -0.00573245", \
            "-0.00896658, -0.00908731, -0.00896082, -0.00864214, -0.00806998, -0.0072911, -0.00645549", \
            "-0.00581389, -0.00683736, -0.00716226, -0.00742455, -0.00751264, -0.0073165, -0.00682965", \
            "0.00142882, -0.000751283, -0.00166106, -0.00268556, -0.00372992, -0.00463211, -0.00521722", \
            "0.0170137, 0.0133785, 0.0116622, 0.00954747, 0.00710517, 0.0045159, 0.00200815" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0254038;
      rise_capacitance : 0.0253185;
      rise_capacitance_range (0.0184885, 0.0321485);
      fall_capacitance : 0.0254891;
      fall_capacitance_range (0.0188394, 0.0321388);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0101479, -0.0102103, -0.010258, -0.010323, -0.0104072, -0.0105134, -0.0106513");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00772811, 0.00771066, 0.0077013, 0.0076777, 0.00764627, 0.00760477, 0.0075507");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.012668;
      rise_capacitance : 0.0135284;
      rise_capacitance_range (0.0122456, 0.0148112);
      fall_capacitance : 0.0118077;
      fall_capacitance_range (0.0116344, 0.011981);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0139457, 0.0138709, 0.013854, 0.0138366, 0.0138595, 0.0140368, 0.0144934");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00430704, 0.00414894, 0.00410871, 0.0040695, 0.00404807, 0.00403867, 0.0041273");
        }
      }
    }
  }
}
