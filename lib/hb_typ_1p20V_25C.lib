/* hb_typ_1p20V_25C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_tt) from hb_tinv_2.pex.spice, hb_tinv_4.pex.spice, hb_tinv_8.pex.spice.
   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).
   Load index = external load on the output (its own capacitance is in the tables).
   three_state_disable: 10 kOhm pull to the opposite rail,
   delay from the enable pin's 50% to the output 10% of VDD away
   from its level.  Leakage: every input state, a released output held at 0 and
   at 1 (its level is part of the state). See docs/characterization.md. */
library (hb_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hb_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : hb_typ_1p20V_25C;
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
    cell_leakage_power : 167.671;
    leakage_power () {
      value : 90.4279;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 84.6875;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 208.988;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 107.867;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 66.9517;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 286.727;
      when : "A&EN&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      three_state : "!EN";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0298129, 0.181257, 0.280986, 0.445528, 0.720777, 1.17935, 1.94349", \
            "0.0500415, 0.206981, 0.307313, 0.472386, 0.748047, 1.20693, 1.97135", \
            "0.060517, 0.23394, 0.334213, 0.49941, 0.775253, 1.2343, 1.99885", \
            "0.0744932, 0.290142, 0.38969, 0.554542, 0.830326, 1.28946, 2.05413", \
            "0.0925581, 0.385089, 0.502679, 0.667498, 0.942312, 1.40093, 2.16539", \
            "0.114542, 0.508712, 0.671854, 0.884746, 1.17032, 1.62676, 2.38968", \
            "0.139181, 0.665783, 0.888882, 1.18479, 1.57531, 2.08569, 2.84437" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0213926, 0.225732, 0.364143, 0.592973, 0.976097, 1.61462, 2.67881", \
            "0.0366833, 0.225673, 0.364136, 0.592972, 0.976097, 1.61462, 2.67881", \
            "0.0481646, 0.226147, 0.364102, 0.592972, 0.976097, 1.61462, 2.67881", \
            "0.0669923, 0.245141, 0.368842, 0.592931, 0.976097, 1.61462, 2.67881", \
            "0.0976944, 0.314012, 0.417279, 0.612538, 0.976574, 1.61462, 2.67881", \
            "0.148712, 0.437175, 0.557681, 0.727475, 1.03857, 1.62421, 2.67881", \
            "0.236501, 0.621726, 0.785275, 1.00185, 1.2971, 1.79074, 2.72832" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0237792, 0.121926, 0.186838, 0.293997, 0.473279, 0.771974, 1.2697", \
            "0.0442006, 0.152228, 0.217519, 0.324989, 0.504506, 0.803392, 1.30132", \
            "0.05508, 0.182802, 0.248068, 0.355628, 0.53525, 0.834223, 1.33223", \
            "0.0696277, 0.243202, 0.310228, 0.417549, 0.597127, 0.896124, 1.39417", \
            "0.0881948, 0.332259, 0.424767, 0.543293, 0.722107, 1.0207, 1.51854", \
            "0.110459, 0.45159, 0.584282, 0.753628, 0.971601, 1.27183, 1.76843", \
            "0.134953, 0.607536, 0.795504, 1.03859, 1.35222, 1.75205, 2.27294" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0122115, 0.139737, 0.22637, 0.369431, 0.608839, 1.00779, 1.67269", \
            "0.0263019, 0.139558, 0.226306, 0.369419, 0.608839, 1.00779, 1.6727", \
            "0.0379952, 0.143296, 0.226113, 0.369382, 0.608837, 1.0078, 1.6727", \
            "0.0570481, 0.169782, 0.239257, 0.37086, 0.608807, 1.00779, 1.67269", \
            "0.0881691, 0.24087, 0.301634, 0.408438, 0.618672, 1.00776, 1.6727", \
            "0.139745, 0.356571, 0.438511, 0.546555, 0.714273, 1.04622, 1.67392", \
            "0.22814, 0.536757, 0.653643, 0.80353, 0.999969, 1.27438, 1.79442" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0946881, 0.244899, 0.3443, 0.508622, 0.78373, 1.24221, 2.00628", \
            "0.129783, 0.280009, 0.379415, 0.543747, 0.81888, 1.27742, 2.04164", \
            "0.162585, 0.313241, 0.412648, 0.576982, 0.852116, 1.31065, 2.07487", \
            "0.212997, 0.367388, 0.466816, 0.631171, 0.90631, 1.36486, 2.12909", \
            "0.280817, 0.445087, 0.544674, 0.709067, 0.98424, 1.44279, 2.20702", \
            "0.36418, 0.549674, 0.649784, 0.814339, 1.08965, 1.54821, 2.31245", \
            "0.456219, 0.681897, 0.785008, 0.950068, 1.22548, 1.68423, 2.4486" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0275993, 0.226315, 0.364306, 0.592986, 0.976093, 1.61461, 2.6788", \
            "0.0276302, 0.226314, 0.364305, 0.592987, 0.976096, 1.61462, 2.67881", \
            "0.0284517, 0.226334, 0.364309, 0.592988, 0.976096, 1.61462, 2.67881", \
            "0.0331514, 0.226677, 0.364362, 0.592991, 0.976096, 1.61462, 2.67881", \
            "0.0422533, 0.228667, 0.365003, 0.593145, 0.976107, 1.61462, 2.67881", \
            "0.0577201, 0.235144, 0.367567, 0.593762, 0.976361, 1.61475, 2.67881", \
            "0.081906, 0.253551, 0.377512, 0.596856, 0.976946, 1.61505, 2.67906" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.15382, 0.257937, 0.322843, 0.429927, 0.609157, 0.907826, 1.40553", \
            "0.188618, 0.292739, 0.357651, 0.464746, 0.644002, 0.942733, 1.44061", \
            "0.221988, 0.326129, 0.391041, 0.498138, 0.677394, 0.976126, 1.474", \
            "0.277076, 0.381437, 0.446354, 0.553452, 0.73271, 1.03144, 1.52932", \
            "0.354957, 0.460109, 0.525041, 0.632151, 0.811412, 1.11015, 1.60803", \
            "0.456633, 0.56396, 0.628947, 0.736053, 0.915322, 1.21406, 1.71193", \
            "0.578323, 0.690514, 0.755685, 0.86285, 1.04212, 1.34086, 1.83873" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0210474, 0.141713, 0.227065, 0.369561, 0.608845, 1.00779, 1.67269", \
            "0.0210581, 0.141712, 0.227065, 0.369564, 0.608846, 1.00779, 1.6727", \
            "0.0210786, 0.141717, 0.227067, 0.369565, 0.608846, 1.00779, 1.6727", \
            "0.0213797, 0.141756, 0.227081, 0.369568, 0.608847, 1.00779, 1.67269", \
            "0.0222787, 0.141918, 0.227146, 0.369583, 0.608852, 1.00779, 1.67269", \
            "0.0244996, 0.142405, 0.227339, 0.369633, 0.608858, 1.0078, 1.6727", \
            "0.0287954, 0.143723, 0.227942, 0.369832, 0.608898, 1.00781, 1.6727" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.15021, 0.208636, 0.245428, 0.306277, 0.40815, 0.577887, 0.860671", \
            "0.184539, 0.242945, 0.279742, 0.340606, 0.442515, 0.612341, 0.895348", \
            "0.219487, 0.277848, 0.314643, 0.375513, 0.477437, 0.647288, 0.930356", \
            "0.286057, 0.344034, 0.380744, 0.441575, 0.543479, 0.713327, 0.996353", \
            "0.384908, 0.442308, 0.478749, 0.539359, 0.641164, 0.810927, 1.09397", \
            "0.518931, 0.575767, 0.611891, 0.672031, 0.773487, 0.943146, 1.22601", \
            "0.697419, 0.753662, 0.790054, 0.849441, 0.950265, 1.11943, 1.4021" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.15021, 0.208636, 0.245428, 0.306277, 0.40815, 0.577887, 0.860671", \
            "0.184539, 0.242945, 0.279742, 0.340606, 0.442515, 0.612341, 0.895348", \
            "0.219487, 0.277848, 0.314643, 0.375513, 0.477437, 0.647288, 0.930356", \
            "0.286057, 0.344034, 0.380744, 0.441575, 0.543479, 0.713327, 0.996353", \
            "0.384908, 0.442308, 0.478749, 0.539359, 0.641164, 0.810927, 1.09397", \
            "0.518931, 0.575767, 0.611891, 0.672031, 0.773487, 0.943146, 1.22601", \
            "0.697419, 0.753662, 0.790054, 0.849441, 0.950265, 1.11943, 1.4021" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.083603, 0.153505, 0.195325, 0.263253, 0.376029, 0.563898, 0.876961", \
            "0.117425, 0.186617, 0.228404, 0.296336, 0.409131, 0.597081, 0.910371", \
            "0.14886, 0.217166, 0.2587, 0.326478, 0.439127, 0.62698, 0.940211", \
            "0.194883, 0.265823, 0.307161, 0.37456, 0.486715, 0.674194, 0.987209", \
            "0.256645, 0.334247, 0.374739, 0.4416, 0.553192, 0.739715, 1.05209", \
            "0.336454, 0.424891, 0.467221, 0.532201, 0.642739, 0.827556, 1.13842", \
            "0.439577, 0.540307, 0.588279, 0.656206, 0.7629, 0.945694, 1.25331" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.083603, 0.153505, 0.195325, 0.263253, 0.376029, 0.563898, 0.876961", \
            "0.117425, 0.186617, 0.228404, 0.296336, 0.409131, 0.597081, 0.910371", \
            "0.14886, 0.217166, 0.2587, 0.326478, 0.439127, 0.62698, 0.940211", \
            "0.194883, 0.265823, 0.307161, 0.37456, 0.486715, 0.674194, 0.987209", \
            "0.256645, 0.334247, 0.374739, 0.4416, 0.553192, 0.739715, 1.05209", \
            "0.336454, 0.424891, 0.467221, 0.532201, 0.642739, 0.827556, 1.13842", \
            "0.439577, 0.540307, 0.588279, 0.656206, 0.7629, 0.945694, 1.25331" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00933551, 0.0106685, 0.0107484, 0.0107976, 0.0108204, 0.0108312, 0.0107856", \
            "0.00923112, 0.010144, 0.0103752, 0.0105552, 0.0106812, 0.0107556, 0.010782", \
            "0.00955826, 0.0099228, 0.0101592, 0.0103788, 0.0105552, 0.010674, 0.0107352", \
            "0.0104172, 0.00992832, 0.0100428, 0.0102192, 0.0104064, 0.0105624, 0.0106608", \
            "0.0124262, 0.0106765, 0.0104796, 0.0104028, 0.0104364, 0.0105288, 0.0106188", \
            "0.0168258, 0.013177, 0.0124428, 0.0118056, 0.0113304, 0.0110436, 0.0109008", \
            "0.0260723, 0.0196148, 0.0179916, 0.0163656, 0.0148344, 0.0135372, 0.012558" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00308279, -0.00173767, -0.0016703, -0.00162858, -0.00159781, -0.00158797, -0.00158346", \
            "-0.003374, -0.00214171, -0.00192178, -0.00176395, -0.00165668, -0.00158725, -0.00154333", \
            "-0.00310147, -0.00237738, -0.00211831, -0.00190654, -0.00175051, -0.00164411, -0.00157493", \
            "-0.0022743, -0.00246756, -0.0022707, -0.00205724, -0.00186947, -0.00172669, -0.00162737", \
            "-0.000267679, -0.00188542, -0.00197034, -0.00194256, -0.00184806, -0.00173888, -0.00164522", \
            "0.00414708, 0.000455069, -0.000210882, -0.000729899, -0.00107391, -0.0012653, -0.00135974", \
            "0.0134171, 0.00681883, 0.0051554, 0.00356723, 0.00215533, 0.00102402, 0.000192955" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0067529;
      rise_capacitance : 0.00669702;
      rise_capacitance_range (0.00487021, 0.00852383);
      fall_capacitance : 0.00680878;
      fall_capacitance_range (0.00509798, 0.00851958);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00209776, -0.00210102, -0.00208067, -0.00205672, -0.00203544, -0.00201931, -0.00200904");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00233399, 0.00233286, 0.00232723, 0.00231929, 0.0023109, 0.00230161, 0.00229");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0019231;
      rise_capacitance : 0.001924;
      rise_capacitance_range (0.00192399, 0.00192402);
      fall_capacitance : 0.0019222;
      fall_capacitance_range (0.00192219, 0.00192222);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00969661, 0.00960008, 0.00958754, 0.00967874, 0.00993914, 0.0105437, 0.0118867");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00488102, 0.00477405, 0.00473237, 0.00470822, 0.00481919, 0.00525026, 0.00636905");
        }
      }
    }
  }
  cell (hb_tinv_4) {
    area : 23.5872;
    cell_footprint : "hb_tinv_4";
    cell_leakage_power : 302.652;
    leakage_power () {
      value : 148.159;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 136.697;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 385.291;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 183.041;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 101.209;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 540.762;
      when : "A&EN&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      three_state : "!EN";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0294377, 0.18309, 0.283349, 0.448754, 0.72543, 1.18636, 1.95444", \
            "0.0493953, 0.208894, 0.309778, 0.475734, 0.752838, 1.21409, 1.98245", \
            "0.0594517, 0.235894, 0.336719, 0.502812, 0.780108, 1.24154, 2.01004", \
            "0.0728968, 0.292192, 0.392207, 0.557963, 0.835217, 1.29674, 2.06537", \
            "0.0902741, 0.38779, 0.505422, 0.670884, 0.947177, 1.40821, 2.17664", \
            "0.111349, 0.512197, 0.675467, 0.888665, 1.17511, 1.63396, 2.40087", \
            "0.134806, 0.670208, 0.893534, 1.18993, 1.58126, 2.0928, 2.85543" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0200916, 0.228136, 0.367456, 0.597593, 0.982807, 1.62478, 2.69472", \
            "0.035699, 0.227981, 0.367416, 0.597588, 0.982806, 1.62478, 2.69472", \
            "0.0469812, 0.228262, 0.367306, 0.597576, 0.982806, 1.62478, 2.69472", \
            "0.0654604, 0.246958, 0.371715, 0.597446, 0.982803, 1.62478, 2.69472", \
            "0.0957058, 0.315757, 0.419727, 0.616506, 0.983081, 1.62478, 2.69472", \
            "0.146107, 0.439476, 0.560218, 0.730876, 1.04426, 1.63387, 2.69472", \
            "0.233122, 0.624793, 0.788575, 1.00569, 1.30205, 1.79918, 2.74307" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0236091, 0.123087, 0.188419, 0.29645, 0.477244, 0.778456, 1.28036", \
            "0.0436861, 0.153513, 0.219208, 0.327553, 0.50859, 0.809997, 1.31212", \
            "0.0542391, 0.184236, 0.249866, 0.358289, 0.539436, 0.840936, 1.34313", \
            "0.0683241, 0.245054, 0.312205, 0.420311, 0.601414, 0.902947, 1.40519", \
            "0.0862515, 0.334809, 0.42744, 0.546199, 0.726431, 1.02757, 1.52963", \
            "0.107655, 0.454962, 0.587901, 0.757709, 0.976363, 1.27865, 1.77948", \
            "0.131045, 0.611952, 0.800249, 1.04401, 1.35873, 1.76008, 2.28382" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0115652, 0.141326, 0.229013, 0.373653, 0.615384, 1.01797, 1.68883", \
            "0.0256882, 0.141082, 0.228873, 0.3736, 0.615374, 1.01797, 1.68883", \
            "0.0371822, 0.144632, 0.228586, 0.373484, 0.61535, 1.01797, 1.68883", \
            "0.0559224, 0.17092, 0.241352, 0.37465, 0.615224, 1.01796, 1.68883", \
            "0.0865849, 0.242318, 0.303379, 0.411643, 0.62446, 1.01781, 1.68883", \
            "0.137509, 0.358609, 0.440836, 0.549445, 0.719154, 1.05511, 1.68968", \
            "0.225076, 0.539534, 0.656781, 0.807336, 1.00489, 1.28187, 1.80823" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.121912, 0.281192, 0.381327, 0.546551, 0.823094, 1.28394, 2.05192", \
            "0.157144, 0.316415, 0.416556, 0.581793, 0.858361, 1.31926, 2.08741", \
            "0.191927, 0.351346, 0.45152, 0.616763, 0.893337, 1.35424, 2.1224", \
            "0.2534, 0.416055, 0.516222, 0.68149, 0.958099, 1.41901, 2.18717", \
            "0.339939, 0.516145, 0.616572, 0.781856, 1.0585, 1.51944, 2.28761", \
            "0.450717, 0.654771, 0.756629, 0.922296, 1.19902, 1.65997, 2.42815", \
            "0.580667, 0.834289, 0.941722, 1.10891, 1.38593, 1.84706, 2.61532" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0322483, 0.230283, 0.368271, 0.5978, 0.982825, 1.62478, 2.69472", \
            "0.032256, 0.230281, 0.368271, 0.597801, 0.982825, 1.62478, 2.69472", \
            "0.032478, 0.230295, 0.368274, 0.597801, 0.982826, 1.62478, 2.69472", \
            "0.0369491, 0.230633, 0.368364, 0.597815, 0.982827, 1.62478, 2.69472", \
            "0.0482909, 0.23382, 0.369468, 0.598019, 0.982837, 1.62478, 2.69472", \
            "0.0674482, 0.244014, 0.374434, 0.59955, 0.983137, 1.62486, 2.69472", \
            "0.0972946, 0.26928, 0.390139, 0.606235, 0.984651, 1.62519, 2.69493" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.226997, 0.346137, 0.412693, 0.521082, 0.701914, 1.00312, 1.50501", \
            "0.262034, 0.38119, 0.447738, 0.556141, 0.736999, 1.03827, 1.54031", \
            "0.296885, 0.416072, 0.482585, 0.591005, 0.771859, 1.07313, 1.57519", \
            "0.362326, 0.481591, 0.54817, 0.656537, 0.837402, 1.13869, 1.64076", \
            "0.463897, 0.584026, 0.65064, 0.759029, 0.939881, 1.24116, 1.74324", \
            "0.602624, 0.725322, 0.791988, 0.900389, 1.08125, 1.38254, 1.88462", \
            "0.778111, 0.90715, 0.974175, 1.0827, 1.26359, 1.56487, 2.06695" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0285314, 0.149067, 0.233095, 0.375139, 0.615676, 1.01799, 1.68882", \
            "0.0285362, 0.149072, 0.233096, 0.375141, 0.615678, 1.01799, 1.68883", \
            "0.0285485, 0.149076, 0.233097, 0.375142, 0.615678, 1.01799, 1.68883", \
            "0.0286603, 0.149097, 0.233107, 0.375146, 0.61568, 1.01799, 1.68882", \
            "0.0295635, 0.149306, 0.233213, 0.375185, 0.615688, 1.01799, 1.68883", \
            "0.0320098, 0.150024, 0.233576, 0.375316, 0.615717, 1.018, 1.68883", \
            "0.0373378, 0.152037, 0.234676, 0.375755, 0.615823, 1.01801, 1.68883" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.24684, 0.353509, 0.422632, 0.537308, 0.729518, 1.04994, 1.58396", \
            "0.281397, 0.388065, 0.457195, 0.57189, 0.76415, 1.08469, 1.61896", \
            "0.316324, 0.422974, 0.492102, 0.606796, 0.799062, 1.11962, 1.65392", \
            "0.386898, 0.493496, 0.562595, 0.677263, 0.869535, 1.19011, 1.72446", \
            "0.515355, 0.620834, 0.689637, 0.804067, 0.996161, 1.31666, 1.85099", \
            "0.699298, 0.802681, 0.870653, 0.984454, 1.17606, 1.49626, 2.03042", \
            "0.947331, 1.04807, 1.11478, 1.22733, 1.41803, 1.73749, 2.27121" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.24684, 0.353509, 0.422632, 0.537308, 0.729518, 1.04994, 1.58396", \
            "0.281397, 0.388065, 0.457195, 0.57189, 0.76415, 1.08469, 1.61896", \
            "0.316324, 0.422974, 0.492102, 0.606796, 0.799062, 1.11962, 1.65392", \
            "0.386898, 0.493496, 0.562595, 0.677263, 0.869535, 1.19011, 1.72446", \
            "0.515355, 0.620834, 0.689637, 0.804067, 0.996161, 1.31666, 1.85099", \
            "0.699298, 0.802681, 0.870653, 0.984454, 1.17606, 1.49626, 2.03042", \
            "0.947331, 1.04807, 1.11478, 1.22733, 1.41803, 1.73749, 2.27121" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.142764, 0.260613, 0.334711, 0.4555, 0.657245, 0.993602, 1.55426", \
            "0.177308, 0.294727, 0.368788, 0.489573, 0.691356, 1.02782, 1.58873", \
            "0.212126, 0.328101, 0.401899, 0.5225, 0.724152, 1.06055, 1.62144", \
            "0.279186, 0.39112, 0.463882, 0.583663, 0.784666, 1.12063, 1.68126", \
            "0.379861, 0.490187, 0.561412, 0.679436, 0.878522, 1.21311, 1.77284", \
            "0.516869, 0.630268, 0.697944, 0.813603, 1.00935, 1.34077, 1.89826", \
            "0.698601, 0.822377, 0.8881, 0.997261, 1.18887, 1.5143, 2.06692" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.142764, 0.260613, 0.334711, 0.4555, 0.657245, 0.993602, 1.55426", \
            "0.177308, 0.294727, 0.368788, 0.489573, 0.691356, 1.02782, 1.58873", \
            "0.212126, 0.328101, 0.401899, 0.5225, 0.724152, 1.06055, 1.62144", \
            "0.279186, 0.39112, 0.463882, 0.583663, 0.784666, 1.12063, 1.68126", \
            "0.379861, 0.490187, 0.561412, 0.679436, 0.878522, 1.21311, 1.77284", \
            "0.516869, 0.630268, 0.697944, 0.813603, 1.00935, 1.34077, 1.89826", \
            "0.698601, 0.822377, 0.8881, 0.997261, 1.18887, 1.5143, 2.06692" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.019505, 0.0223956, 0.02256, 0.022662, 0.02271, 0.022728, 0.022632", \
            "0.0193609, 0.0213036, 0.0217836, 0.0221544, 0.0224136, 0.0225696, 0.02262", \
            "0.0200329, 0.0208344, 0.0213288, 0.0217872, 0.022152, 0.0223992, 0.022524", \
            "0.0217728, 0.0208116, 0.0210648, 0.0214404, 0.0218364, 0.0221604, 0.022368", \
            "0.0258184, 0.022272, 0.0219, 0.0217728, 0.0218652, 0.0220704, 0.02226", \
            "0.03464, 0.0272304, 0.025782, 0.0245316, 0.0236088, 0.023064, 0.0228", \
            "0.0531353, 0.0400404, 0.0368184, 0.0335928, 0.0305556, 0.0279936, 0.026064" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00636721, -0.00344144, -0.0033041, -0.00321864, -0.00315935, -0.00313576, -0.00313085", \
            "-0.00690368, -0.00430097, -0.00384812, -0.00352273, -0.0033019, -0.0031592, -0.00306904", \
            "-0.00633505, -0.00479738, -0.0042607, -0.00382249, -0.00349981, -0.00328034, -0.00313766", \
            "-0.00465402, -0.00501066, -0.0045937, -0.00414595, -0.00375378, -0.00345637, -0.00324988", \
            "-0.000613457, -0.00388552, -0.00403062, -0.00394969, -0.00373706, -0.00349962, -0.00329846", \
            "0.00823574, 0.000748903, -0.00055886, -0.00157014, -0.00222948, -0.0025854, -0.00275158", \
            "0.0267727, 0.0134058, 0.0101085, 0.00696102, 0.00416832, 0.00193897, 0.000309214" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0136615;
      rise_capacitance : 0.0135745;
      rise_capacitance_range (0.0097155, 0.0174335);
      fall_capacitance : 0.0137485;
      fall_capacitance_range (0.0100703, 0.0174266);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00445825, -0.00447608, -0.00446374, -0.00444911, -0.00444017, -0.00444403, -0.00446546");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00463038, 0.00462766, 0.0046251, 0.0046198, 0.00461244, 0.00460109, 0.00458281");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00192313;
      rise_capacitance : 0.00192405;
      rise_capacitance_range (0.00192403, 0.00192406);
      fall_capacitance : 0.00192221;
      fall_capacitance_range (0.0019222, 0.00192222);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0178779, 0.0178076, 0.0177784, 0.0178196, 0.0180784, 0.018673, 0.0199735");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00566162, 0.00557758, 0.00554252, 0.0055199, 0.00555174, 0.00586469, 0.00682059");
        }
      }
    }
  }
  cell (hb_tinv_8) {
    area : 39.9168;
    cell_footprint : "hb_tinv_8";
    cell_leakage_power : 572.611;
    leakage_power () {
      value : 263.627;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 240.678;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 737.892;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 333.394;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 169.727;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 1048.84;
      when : "A&EN&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      three_state : "!EN";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0278645, 0.181619, 0.282206, 0.448336, 0.726252, 1.18924, 1.96073", \
            "0.046958, 0.207745, 0.308908, 0.475568, 0.7539, 1.2172, 1.98897", \
            "0.0563258, 0.235009, 0.336061, 0.502841, 0.781357, 1.24483, 2.01673", \
            "0.068885, 0.291741, 0.391833, 0.558229, 0.836694, 1.30025, 2.07227", \
            "0.085068, 0.387657, 0.505501, 0.671357, 0.948837, 1.41189, 2.18372", \
            "0.104514, 0.512236, 0.675976, 0.889677, 1.17686, 1.63774, 2.40804", \
            "0.125859, 0.670361, 0.894369, 1.19159, 1.5839, 2.09661, 2.86258" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0181103, 0.228083, 0.368565, 0.600188, 0.987407, 1.63247, 2.70748", \
            "0.0338077, 0.227811, 0.368437, 0.600152, 0.987403, 1.63247, 2.70748", \
            "0.0447013, 0.228065, 0.368197, 0.60008, 0.987394, 1.63247, 2.70748", \
            "0.0625667, 0.246873, 0.37248, 0.599724, 0.987347, 1.63247, 2.70748", \
            "0.0919962, 0.315828, 0.42043, 0.618494, 0.987304, 1.63244, 2.70748", \
            "0.141244, 0.439712, 0.560962, 0.732569, 1.04794, 1.641, 2.70746", \
            "0.226858, 0.625122, 0.789532, 1.00748, 1.30515, 1.8054, 2.75477" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0226662, 0.12224, 0.1875, 0.295932, 0.477893, 0.781243, 1.28672", \
            "0.0418531, 0.152909, 0.218498, 0.327206, 0.509393, 0.812932, 1.31862", \
            "0.0517771, 0.183897, 0.249403, 0.358142, 0.540415, 0.844042, 1.3498", \
            "0.0649867, 0.245083, 0.312205, 0.420517, 0.602673, 0.90632, 1.41213", \
            "0.0816997, 0.335122, 0.428027, 0.546988, 0.728012, 1.03122, 1.53683", \
            "0.101481, 0.455482, 0.588959, 0.759366, 0.978659, 1.28245, 1.78683", \
            "0.12275, 0.612657, 0.801715, 1.04642, 1.3623, 1.76506, 2.29112" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0105098, 0.140821, 0.229314, 0.37559, 0.619838, 1.02595, 1.70207", \
            "0.0246185, 0.140593, 0.229127, 0.375474, 0.61979, 1.02594, 1.70207", \
            "0.0357204, 0.144284, 0.228815, 0.375272, 0.619702, 1.02591, 1.70207", \
            "0.0538587, 0.170898, 0.241698, 0.376292, 0.619372, 1.02584, 1.70206", \
            "0.0836443, 0.242681, 0.30399, 0.413188, 0.628185, 1.02536, 1.70202", \
            "0.133321, 0.359229, 0.441897, 0.551085, 0.722388, 1.06178, 1.70232", \
            "0.219336, 0.540324, 0.658205, 0.809567, 1.00823, 1.2875, 1.81929" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.171121, 0.350335, 0.451987, 0.618386, 0.896286, 1.35922, 2.13063", \
            "0.206391, 0.385616, 0.487271, 0.653661, 0.931599, 1.3946, 2.16617", \
            "0.241645, 0.420918, 0.522564, 0.688965, 0.966888, 1.42991, 2.20149", \
            "0.310997, 0.491028, 0.592704, 0.759126, 1.03709, 1.50014, 2.27174", \
            "0.423243, 0.617437, 0.719481, 0.88598, 1.16395, 1.62703, 2.39866", \
            "0.573458, 0.804345, 0.909338, 1.0767, 1.3549, 1.818, 2.58963", \
            "0.759807, 1.05395, 1.16797, 1.3395, 1.61859, 2.082, 2.85368" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0420003, 0.237208, 0.373016, 0.601746, 0.987762, 1.6325, 2.70747", \
            "0.0419994, 0.237209, 0.373016, 0.601746, 0.987762, 1.63251, 2.70747", \
            "0.0420266, 0.237213, 0.373018, 0.601746, 0.987763, 1.63251, 2.70747", \
            "0.0432879, 0.237342, 0.373069, 0.60176, 0.987764, 1.63251, 2.70748", \
            "0.0563733, 0.240487, 0.374342, 0.602104, 0.987818, 1.63251, 2.70748", \
            "0.0801808, 0.255818, 0.383136, 0.605462, 0.988498, 1.63255, 2.70748", \
            "0.117985, 0.290585, 0.407947, 0.618609, 0.992834, 1.63328, 2.70763" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.365397, 0.51522, 0.586449, 0.698197, 0.881368, 1.18506, 1.69059", \
            "0.400603, 0.550427, 0.621664, 0.733452, 0.916596, 1.22037, 1.72606", \
            "0.435756, 0.585601, 0.656829, 0.768623, 0.951757, 1.25551, 1.76125", \
            "0.506002, 0.655866, 0.727114, 0.83892, 1.02204, 1.32579, 1.83154", \
            "0.634468, 0.784651, 0.855973, 0.967801, 1.15091, 1.45467, 1.96039", \
            "0.826102, 0.978957, 1.05048, 1.16236, 1.34552, 1.64928, 2.15501", \
            "1.08254, 1.24279, 1.31484, 1.42696, 1.61021, 1.91389, 2.41961" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0428927, 0.164989, 0.246323, 0.385094, 0.623585, 1.0268, 1.70215", \
            "0.0428942, 0.164991, 0.246324, 0.385098, 0.623589, 1.0268, 1.70215", \
            "0.0428962, 0.164992, 0.246325, 0.385099, 0.62359, 1.0268, 1.70215", \
            "0.0429271, 0.164998, 0.246333, 0.385103, 0.623588, 1.0268, 1.70214", \
            "0.0433077, 0.165089, 0.2464, 0.385135, 0.623602, 1.0268, 1.70215", \
            "0.0457832, 0.165943, 0.246919, 0.385394, 0.623699, 1.02683, 1.70215", \
            "0.0518534, 0.168625, 0.248622, 0.386287, 0.624044, 1.02691, 1.70216" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.440573, 0.643741, 0.777612, 1.00021, 1.37379, 1.9969, 3.03567", \
            "0.475368, 0.678617, 0.812502, 1.03513, 1.40879, 2.0321, 3.07124", \
            "0.510267, 0.71355, 0.847433, 1.07007, 1.44374, 2.06706, 3.10627", \
            "0.580935, 0.784225, 0.918097, 1.14074, 1.51441, 2.13775, 3.17699", \
            "0.722729, 0.925899, 1.0597, 1.28224, 1.65588, 2.27921, 3.31848", \
            "0.97264, 1.17379, 1.30674, 1.52848, 1.90154, 2.52451, 3.56358", \
            "1.32554, 1.52255, 1.65376, 1.87393, 2.24547, 2.8674, 3.9058" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.440573, 0.643741, 0.777612, 1.00021, 1.37379, 1.9969, 3.03567", \
            "0.475368, 0.678617, 0.812502, 1.03513, 1.40879, 2.0321, 3.07124", \
            "0.510267, 0.71355, 0.847433, 1.07007, 1.44374, 2.06706, 3.10627", \
            "0.580935, 0.784225, 0.918097, 1.14074, 1.51441, 2.13775, 3.17699", \
            "0.722729, 0.925899, 1.0597, 1.28224, 1.65588, 2.27921, 3.31848", \
            "0.97264, 1.17379, 1.30674, 1.52848, 1.90154, 2.52451, 3.56358", \
            "1.32554, 1.52255, 1.65376, 1.87393, 2.24547, 2.8674, 3.9058" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.26698, 0.477986, 0.616794, 0.844939, 1.22741, 1.86552, 2.92944", \
            "0.30185, 0.512739, 0.651525, 0.879678, 1.26222, 1.90052, 2.9648", \
            "0.3368, 0.54722, 0.685817, 0.913821, 1.29626, 1.93452, 2.99882", \
            "0.407528, 0.615947, 0.753737, 0.981035, 1.36294, 2.00085, 3.06496", \
            "0.546526, 0.746576, 0.881523, 1.1061, 1.48574, 2.12203, 3.18506", \
            "0.760679, 0.951571, 1.08225, 1.30123, 1.67514, 2.30689, 3.36671", \
            "1.05558, 1.24149, 1.36508, 1.57758, 1.94186, 2.56452, 3.61718" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.26698, 0.477986, 0.616794, 0.844939, 1.22741, 1.86552, 2.92944", \
            "0.30185, 0.512739, 0.651525, 0.879678, 1.26222, 1.90052, 2.9648", \
            "0.3368, 0.54722, 0.685817, 0.913821, 1.29626, 1.93452, 2.99882", \
            "0.407528, 0.615947, 0.753737, 0.981035, 1.36294, 2.00085, 3.06496", \
            "0.546526, 0.746576, 0.881523, 1.1061, 1.48574, 2.12203, 3.18506", \
            "0.760679, 0.951571, 1.08225, 1.30123, 1.67514, 2.30689, 3.36671", \
            "1.05558, 1.24149, 1.36508, 1.57758, 1.94186, 2.56452, 3.61718" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0375306, 0.0433944, 0.0437136, 0.043908, 0.044004, 0.044016, 0.043824", \
            "0.0374976, 0.0412788, 0.04221, 0.0429276, 0.043428, 0.043728, 0.043812", \
            "0.0389164, 0.0403752, 0.041334, 0.0422208, 0.042924, 0.043392, 0.04362", \
            "0.0424974, 0.0403632, 0.0408444, 0.0415656, 0.042324, 0.042948, 0.043332", \
            "0.0507199, 0.0433044, 0.0425436, 0.0422664, 0.04242, 0.042804, 0.043152", \
            "0.0684949, 0.0532236, 0.0503136, 0.0478008, 0.045936, 0.04482, 0.044268", \
            "0.105587, 0.0788172, 0.0723576, 0.065898, 0.05982, 0.054684, 0.05082" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "-0.0128125, -0.00681341, -0.00654764, -0.00638201, -0.00627265, -0.00621714, -0.00622385", \
            "-0.0136216, -0.00850099, -0.00761969, -0.00698713, -0.00655862, -0.0062821, -0.00610762", \
            "-0.012387, -0.0094645, -0.00842054, -0.00756952, -0.00694357, -0.00651852, -0.00624221", \
            "-0.00890671, -0.00985307, -0.00904988, -0.00818551, -0.00742838, -0.00685457, -0.00645634", \
            "-0.000695292, -0.00756959, -0.00788548, -0.00775374, -0.00736021, -0.00691373, -0.0065337", \
            "0.0171212, 0.00171168, -0.000922484, -0.00296599, -0.00431071, -0.00505169, -0.00541194", \
            "0.0542814, 0.0270024, 0.0203924, 0.0140862, 0.0084891, 0.00401422, 0.000733193" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0260097;
      rise_capacitance : 0.0258984;
      rise_capacitance_range (0.0181268, 0.03367);
      fall_capacitance : 0.026121;
      fall_capacitance_range (0.0185799, 0.0336621);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00921833, -0.00927488, -0.0092906, -0.00930098, -0.00931141, -0.00933943, -0.00939757");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00929918, 0.00929063, 0.00928639, 0.009275, 0.00926011, 0.00923675, 0.00919993");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00192312;
      rise_capacitance : 0.00192403;
      rise_capacitance_range (0.00192403, 0.00192403);
      fall_capacitance : 0.00192221;
      fall_capacitance_range (0.0019222, 0.00192223);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0343972, 0.0343607, 0.0343388, 0.0343452, 0.0344983, 0.0350827, 0.0363433");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00702722, 0.00696941, 0.00693788, 0.00691739, 0.00695296, 0.00712366, 0.00786162");
        }
      }
    }
  }
}
