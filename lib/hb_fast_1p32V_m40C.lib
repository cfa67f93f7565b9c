/* hb_fast_1p32V_m40C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ff) from hb_tinv_2.pex.spice.
   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).
   Load index = external load on Y (Y's own capacitance is in the tables).
   three_state_disable: 10 kOhm pull to the opposite rail,
   delay EN 50% -> Y 10% of VDD away from its level.
   Hi-Z leakage: mean of Y held at VSS and at VDD. See docs/characterization.md. */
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
    cell_leakage_power : 343.757;
    leakage_power () {
      value : 187.945;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 326.439;
      when : "!A&EN";
    }
    leakage_power () {
      value : 278.01;
      when : "A&!EN";
    }
    leakage_power () {
      value : 582.636;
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
            "0.0368805, 0.0807321, 0.109838, 0.157624, 0.237345, 0.369941, 0.590843", \
            "0.0519559, 0.100521, 0.129912, 0.177952, 0.257887, 0.390699, 0.611739", \
            "0.0600727, 0.118699, 0.150292, 0.198617, 0.278722, 0.411662, 0.632799", \
            "0.0702707, 0.145295, 0.183792, 0.23906, 0.321143, 0.454262, 0.675491", \
            "0.084487, 0.182192, 0.231293, 0.300128, 0.398419, 0.540439, 0.761854", \
            "0.103115, 0.231865, 0.296039, 0.384889, 0.509179, 0.683554, 0.932283", \
            "0.12212, 0.294515, 0.380135, 0.497804, 0.660315, 0.883737, 1.19388" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0213396, 0.0807415, 0.121723, 0.189391, 0.302567, 0.491076, 0.805157", \
            "0.0280919, 0.0830466, 0.122333, 0.189412, 0.302567, 0.49107, 0.805155", \
            "0.037132, 0.0928546, 0.12915, 0.192315, 0.302663, 0.491074, 0.805157", \
            "0.0551406, 0.11674, 0.152716, 0.210027, 0.312306, 0.492782, 0.805154", \
            "0.0844686, 0.1583, 0.19869, 0.259722, 0.354841, 0.519364, 0.813467", \
            "0.128589, 0.225332, 0.274654, 0.345865, 0.452393, 0.614713, 0.880245", \
            "0.200061, 0.331073, 0.395676, 0.485421, 0.613322, 0.799807, 1.07944" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0269549, 0.0619323, 0.0847761, 0.122119, 0.184285, 0.287555, 0.459528", \
            "0.04679, 0.0869083, 0.109922, 0.147439, 0.209749, 0.313187, 0.485271", \
            "0.0582262, 0.1081, 0.133892, 0.172029, 0.234444, 0.337958, 0.510098", \
            "0.0735367, 0.139725, 0.172295, 0.21799, 0.284113, 0.387806, 0.560024", \
            "0.0950291, 0.18432, 0.227858, 0.287372, 0.370035, 0.486547, 0.660342", \
            "0.126086, 0.246205, 0.30531, 0.385686, 0.495281, 0.644446, 0.851071", \
            "0.169103, 0.331635, 0.412157, 0.521819, 0.670881, 0.870994, 1.14046" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016837, 0.0604416, 0.0908719, 0.141315, 0.225889, 0.366926, 0.60202", \
            "0.0253751, 0.063502, 0.0920029, 0.141311, 0.225882, 0.366926, 0.602021", \
            "0.0353478, 0.0744584, 0.0999636, 0.145509, 0.226539, 0.366926, 0.602019", \
            "0.0536675, 0.0984056, 0.124631, 0.165754, 0.238763, 0.370488, 0.602024", \
            "0.0837214, 0.140959, 0.171198, 0.216266, 0.286095, 0.402467, 0.615378", \
            "0.129693, 0.210733, 0.249744, 0.304331, 0.383948, 0.503691, 0.693141", \
            "0.204117, 0.321566, 0.376266, 0.449442, 0.549676, 0.690892, 0.898235" \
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
            "0.0417207, 0.0857626, 0.114688, 0.162336, 0.241957, 0.374524, 0.595372", \
            "0.0697051, 0.114474, 0.143332, 0.190932, 0.270531, 0.403111, 0.624009", \
            "0.0868797, 0.134058, 0.162587, 0.210046, 0.289542, 0.422054, 0.64291", \
            "0.108018, 0.161008, 0.189686, 0.236798, 0.315599, 0.447912, 0.668633", \
            "0.131208, 0.195017, 0.224113, 0.271121, 0.35012, 0.481739, 0.701711", \
            "0.150864, 0.233083, 0.265211, 0.312705, 0.391362, 0.523042, 0.743084", \
            "0.154263, 0.264424, 0.304392, 0.356995, 0.436685, 0.568933, 0.789436" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0478961, 0.0811386, 0.121793, 0.189395, 0.302562, 0.491076, 0.805148", \
            "0.0346922, 0.0813616, 0.121878, 0.189401, 0.302567, 0.491075, 0.80515", \
            "0.03555, 0.0811698, 0.121123, 0.188898, 0.302574, 0.491077, 0.805156", \
            "0.0419306, 0.0831826, 0.121243, 0.187968, 0.301186, 0.490412, 0.805155", \
            "0.054542, 0.0911776, 0.125429, 0.18887, 0.300576, 0.489116, 0.803657", \
            "0.0756513, 0.109818, 0.138996, 0.196317, 0.303472, 0.489728, 0.803156", \
            "0.109314, 0.143828, 0.169979, 0.219029, 0.316927, 0.497322, 0.807471" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147167, 0.0456731, 0.0680459, 0.105342, 0.167513, 0.270808, 0.442713", \
            "0.0234876, 0.0745475, 0.0970799, 0.134317, 0.196478, 0.299803, 0.471798", \
            "0.0224155, 0.0952944, 0.124419, 0.16317, 0.225281, 0.328567, 0.500544", \
            "0.0102538, 0.119737, 0.16147, 0.214766, 0.283219, 0.386427, 0.558317", \
            "-0.0322627, 0.137901, 0.200581, 0.27919, 0.377485, 0.501474, 0.674317", \
            "-0.150177, 0.120024, 0.219913, 0.339051, 0.486709, 0.668247, 0.895143", \
            "-0.444655, 4.70646e-05, 0.156047, 0.34426, 0.572614, 0.848776, 1.18584" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00868415, 0.0548303, 0.0868847, 0.139757, 0.225709, 0.366924, 0.602017", \
            "0.0223554, 0.0635062, 0.0905328, 0.140062, 0.225649, 0.366921, 0.60202", \
            "0.0334121, 0.0830046, 0.105759, 0.149269, 0.227609, 0.366913, 0.602023", \
            "0.053105, 0.118798, 0.14504, 0.183852, 0.250017, 0.37324, 0.60201", \
            "0.0886384, 0.17962, 0.213812, 0.260875, 0.32689, 0.425458, 0.622236", \
            "0.152728, 0.281876, 0.329297, 0.390181, 0.476374, 0.584504, 0.74257", \
            "0.26574, 0.453214, 0.525302, 0.610103, 0.720905, 0.873552, 1.05948" \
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
            "0.00966482, 0.0338685, 0.0494474, 0.0781611, 0.128096, 0.211133, 0.349301", \
            "-0.00812273, 0.0222012, 0.0389846, 0.0653842, 0.111505, 0.194086, 0.331968", \
            "-0.0253815, 0.00941131, 0.0277266, 0.0549293, 0.0986575, 0.179057, 0.316066", \
            "-0.0609257, -0.0198733, 0.00189201, 0.0330902, 0.0790602, 0.152051, 0.287287", \
            "-0.133302, -0.0849065, -0.0585628, -0.0206722, 0.034054, 0.11309, 0.236309", \
            "-0.279091, -0.223066, -0.191395, -0.145318, -0.0783124, 0.0178886, 0.155699", \
            "-0.57169, -0.508572, -0.471279, -0.41605, -0.33461, -0.21666, -0.0472194" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00966482, 0.0338685, 0.0494474, 0.0781611, 0.128096, 0.211133, 0.349301", \
            "-0.00812273, 0.0222012, 0.0389846, 0.0653842, 0.111505, 0.194086, 0.331968", \
            "-0.0253815, 0.00941131, 0.0277266, 0.0549293, 0.0986575, 0.179057, 0.316066", \
            "-0.0609257, -0.0198733, 0.00189201, 0.0330902, 0.0790602, 0.152051, 0.287287", \
            "-0.133302, -0.0849065, -0.0585628, -0.0206722, 0.034054, 0.11309, 0.236309", \
            "-0.279091, -0.223066, -0.191395, -0.145318, -0.0783124, 0.0178886, 0.155699", \
            "-0.57169, -0.508572, -0.471279, -0.41605, -0.33461, -0.21666, -0.0472194" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048871, 0.0803602, 0.0988028, 0.128997, 0.179962, 0.265569, 0.408811", \
            "0.0775216, 0.108646, 0.127477, 0.157778, 0.208612, 0.294004, 0.437019", \
            "0.0983314, 0.128464, 0.147156, 0.17769, 0.228395, 0.313589, 0.456471", \
            "0.126755, 0.157955, 0.17647, 0.20671, 0.256276, 0.340746, 0.48322", \
            "0.165259, 0.198924, 0.217069, 0.246727, 0.296627, 0.379682, 0.51994", \
            "0.217959, 0.255065, 0.274455, 0.303325, 0.351859, 0.434213, 0.573349", \
            "0.291265, 0.332491, 0.354348, 0.385488, 0.432492, 0.512082, 0.64864" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.048871, 0.0803602, 0.0988028, 0.128997, 0.179962, 0.265569, 0.408811", \
            "0.0775216, 0.108646, 0.127477, 0.157778, 0.208612, 0.294004, 0.437019", \
            "0.0983314, 0.128464, 0.147156, 0.17769, 0.228395, 0.313589, 0.456471", \
            "0.126755, 0.157955, 0.17647, 0.20671, 0.256276, 0.340746, 0.48322", \
            "0.165259, 0.198924, 0.217069, 0.246727, 0.296627, 0.379682, 0.51994", \
            "0.217959, 0.255065, 0.274455, 0.303325, 0.351859, 0.434213, 0.573349", \
            "0.291265, 0.332491, 0.354348, 0.385488, 0.432492, 0.512082, 0.64864" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227546, 0.0231236, 0.0232002, 0.0232584, 0.0233112, 0.023397, 0.0234287", \
            "0.0224531, 0.022739, 0.0228641, 0.0229984, 0.0231251, 0.0232333, 0.0233284", \
            "0.0227835, 0.0227922, 0.0228578, 0.0229548, 0.023071, 0.0231871, 0.0232901", \
            "0.0245214, 0.0237332, 0.0235661, 0.0234472, 0.0233851, 0.0233772, 0.0234023", \
            "0.0298533, 0.0275188, 0.0267365, 0.025967, 0.0252793, 0.0247249, 0.0243197", \
            "0.0418663, 0.0378858, 0.0361276, 0.0340837, 0.0319361, 0.0299125, 0.0281648", \
            "0.0666199, 0.0610992, 0.0583395, 0.0547378, 0.0503171, 0.045441, 0.040627" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0023784, -0.00200897, -0.0019529, -0.00190848, -0.00185395, -0.00185138, -0.00182217", \
            "-0.00282221, -0.00247027, -0.00233736, -0.00221162, -0.00210393, -0.00201984, -0.00195666", \
            "-0.00244075, -0.0024288, -0.00235278, -0.00225485, -0.00215271, -0.00206238, -0.00198995", \
            "-0.000659765, -0.00151512, -0.00168081, -0.00179404, -0.0018539, -0.00187382, -0.00187334", \
            "0.0045479, 0.00207724, 0.00128827, 0.00053391, -0.000122415, -0.000641212, -0.00102592", \
            "0.0163923, 0.0120492, 0.0102028, 0.00811853, 0.00599601, 0.0040639, 0.00243809", \
            "0.0410001, 0.0348719, 0.0318488, 0.0279777, 0.0233606, 0.0184425, 0.0137713" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00766885;
      rise_capacitance : 0.00773622;
      rise_capacitance_range (0.00693601, 0.00853644);
      fall_capacitance : 0.00760148;
      fall_capacitance_range (0.00678788, 0.00841508);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00562346, -0.0057847, -0.00582498, -0.00586051, -0.00589061, -0.00591582, -0.00593765");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00571291, 0.00579583, 0.00583122, 0.00586328, 0.00589259, 0.00591833, 0.00593991");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00446339;
      rise_capacitance : 0.00454025;
      rise_capacitance_range (0.00350098, 0.00557951);
      fall_capacitance : 0.00438654;
      fall_capacitance_range (0.00385197, 0.00492111);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0015511, 0.00150439, 0.00172788, 0.00223732, 0.00328702, 0.00547096, 0.0102065");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00519136, 0.00515838, 0.00525917, 0.00561255, 0.00655242, 0.00871094, 0.0132652");
        }
      }
    }
  }
}
