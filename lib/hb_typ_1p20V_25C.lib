/* hb_typ_1p20V_25C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_tt) from hb_tinv_2.pex.spice, hb_tinv_4.pex.spice.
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
    area : 14.5152;
    cell_footprint : "hb_tinv_2";
    cell_leakage_power : 151.714;
    leakage_power () {
      value : 68.485;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 62.7466;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 199.015;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 85.9283;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 45.0111;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 276.755;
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
            "0.0298376, 0.106002, 0.156326, 0.238915, 0.376737, 0.606124, 0.988199", \
            "0.050153, 0.131138, 0.181869, 0.265052, 0.403457, 0.633329, 1.01582", \
            "0.0606585, 0.158667, 0.208907, 0.291936, 0.430419, 0.660467, 1.04314", \
            "0.0746796, 0.206699, 0.265021, 0.347619, 0.485627, 0.715533, 1.09826", \
            "0.0928141, 0.270195, 0.350522, 0.456259, 0.599018, 0.827804, 1.20987", \
            "0.114881, 0.351285, 0.46096, 0.607445, 0.801738, 1.05659, 1.43642", \
            "0.139631, 0.454463, 0.601352, 0.800252, 1.06909, 1.42393, 1.88749" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214528, 0.121891, 0.191197, 0.30566, 0.49724, 0.816501, 1.34858", \
            "0.0367551, 0.121712, 0.191105, 0.30565, 0.497239, 0.816502, 1.34859", \
            "0.0482569, 0.130885, 0.193144, 0.305572, 0.497237, 0.816502, 1.34859", \
            "0.0671121, 0.165135, 0.216868, 0.31495, 0.497311, 0.816502, 1.34858", \
            "0.0978644, 0.227762, 0.287503, 0.372019, 0.527924, 0.82111, 1.34859", \
            "0.148939, 0.321878, 0.40225, 0.50968, 0.656959, 0.903899, 1.37307", \
            "0.236795, 0.466401, 0.574286, 0.720421, 0.916887, 1.18051, 1.57718" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024117, 0.0740534, 0.106769, 0.160509, 0.250241, 0.399617, 0.648441", \
            "0.0443617, 0.103523, 0.136619, 0.190773, 0.280866, 0.430537, 0.679636", \
            "0.0552565, 0.133291, 0.167061, 0.221182, 0.311351, 0.461132, 0.710334", \
            "0.0698463, 0.178281, 0.22407, 0.283338, 0.373228, 0.522923, 0.772138", \
            "0.0884721, 0.239581, 0.304745, 0.388744, 0.497581, 0.648062, 0.896776", \
            "0.110821, 0.320187, 0.412238, 0.532345, 0.688246, 0.887799, 1.14845", \
            "0.135427, 0.423749, 0.55223, 0.721511, 0.944293, 1.23163, 1.59829" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126636, 0.0748665, 0.118093, 0.189572, 0.309247, 0.508706, 0.84113", \
            "0.0264692, 0.0765771, 0.118088, 0.189568, 0.309248, 0.508709, 0.841134", \
            "0.038143, 0.0892536, 0.124343, 0.190319, 0.309248, 0.508708, 0.841137", \
            "0.0572023, 0.12467, 0.154859, 0.208652, 0.314108, 0.508706, 0.841132", \
            "0.0883428, 0.183373, 0.223622, 0.277381, 0.361399, 0.527768, 0.841768", \
            "0.139952, 0.275182, 0.33233, 0.406334, 0.504073, 0.641267, 0.901695", \
            "0.228409, 0.420603, 0.502059, 0.607813, 0.745403, 0.923542, 1.16119" \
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
            "0.084875, 0.158737, 0.208467, 0.290638, 0.42819, 0.657408, 1.03937", \
            "0.119641, 0.193533, 0.243276, 0.325488, 0.463063, 0.692332, 1.07444", \
            "0.150414, 0.224931, 0.274684, 0.356875, 0.494453, 0.723753, 1.10586", \
            "0.195602, 0.273532, 0.323379, 0.405595, 0.543192, 0.772507, 1.15462", \
            "0.255491, 0.341397, 0.391664, 0.474019, 0.611702, 0.841058, 1.22317", \
            "0.327839, 0.429652, 0.481867, 0.564713, 0.702487, 0.931962, 1.31419", \
            "0.405719, 0.534327, 0.592682, 0.678592, 0.817063, 1.04671, 1.42903" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264624, 0.122548, 0.191374, 0.30568, 0.497237, 0.816497, 1.34858", \
            "0.026542, 0.122558, 0.191377, 0.30568, 0.497237, 0.816499, 1.34858", \
            "0.0278921, 0.12269, 0.19141, 0.305687, 0.497239, 0.816502, 1.34858", \
            "0.032491, 0.123954, 0.191886, 0.305789, 0.497244, 0.816501, 1.34858", \
            "0.0411708, 0.127905, 0.193827, 0.306446, 0.497461, 0.816577, 1.34859", \
            "0.0556732, 0.138245, 0.200083, 0.309045, 0.498135, 0.816853, 1.34879", \
            "0.0783428, 0.160458, 0.217, 0.318823, 0.501693, 0.817657, 1.34917" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259703, 0.0725778, 0.104943, 0.158452, 0.248042, 0.397333, 0.646044", \
            "0.0503913, 0.102677, 0.135086, 0.18863, 0.278251, 0.427597, 0.676497", \
            "0.0635906, 0.130049, 0.16341, 0.21706, 0.306744, 0.45613, 0.705053", \
            "0.0770737, 0.172825, 0.214953, 0.273516, 0.363558, 0.513123, 0.762151", \
            "0.0799314, 0.230307, 0.29029, 0.368164, 0.474034, 0.626642, 0.876154", \
            "0.042921, 0.290691, 0.384064, 0.499343, 0.645669, 0.837487, 1.10231", \
            "-0.105391, 0.313211, 0.465894, 0.649485, 0.872655, 1.14696, 1.49692" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128752, 0.0748778, 0.118101, 0.189576, 0.309249, 0.508709, 0.841137", \
            "0.0206465, 0.0761499, 0.118161, 0.189574, 0.30925, 0.508703, 0.841135", \
            "0.030219, 0.0844963, 0.122646, 0.190406, 0.309252, 0.508709, 0.841132", \
            "0.0488839, 0.110495, 0.1444, 0.203686, 0.31345, 0.508704, 0.841139", \
            "0.0838903, 0.161965, 0.19908, 0.255197, 0.348555, 0.524138, 0.842372", \
            "0.148456, 0.257085, 0.302191, 0.365197, 0.459977, 0.6104, 0.888944", \
            "0.267016, 0.428021, 0.489418, 0.568965, 0.678692, 0.839641, 1.09051" \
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
            "0.0157336, 0.0437334, 0.0622954, 0.0928464, 0.143897, 0.228884, 0.370512", \
            "-0.0103007, 0.0205945, 0.0396574, 0.0715479, 0.122684, 0.20719, 0.348429", \
            "-0.0334671, 0.00114305, 0.020547, 0.0508606, 0.10195, 0.187163, 0.327671", \
            "-0.08134, -0.0407789, -0.0183996, 0.0144126, 0.0647356, 0.147363, 0.288164", \
            "-0.179101, -0.131455, -0.104604, -0.0655498, -0.00832651, 0.0768735, 0.212442", \
            "-0.376418, -0.321402, -0.289337, -0.242185, -0.173026, -0.0728851, 0.0737381", \
            "-0.772794, -0.710991, -0.673506, -0.617391, -0.533891, -0.412112, -0.236217" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157336, 0.0437334, 0.0622954, 0.0928464, 0.143897, 0.228884, 0.370512", \
            "-0.0103007, 0.0205945, 0.0396574, 0.0715479, 0.122684, 0.20719, 0.348429", \
            "-0.0334671, 0.00114305, 0.020547, 0.0508606, 0.10195, 0.187163, 0.327671", \
            "-0.08134, -0.0407789, -0.0183996, 0.0144126, 0.0647356, 0.147363, 0.288164", \
            "-0.179101, -0.131455, -0.104604, -0.0655498, -0.00832651, 0.0768735, 0.212442", \
            "-0.376418, -0.321402, -0.289337, -0.242185, -0.173026, -0.0728851, 0.0737381", \
            "-0.772794, -0.710991, -0.673506, -0.617391, -0.533891, -0.412112, -0.236217" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0769831, 0.113811, 0.135839, 0.170434, 0.227042, 0.32097, 0.477431", \
            "0.11045, 0.146563, 0.16856, 0.203163, 0.2598, 0.353819, 0.510487", \
            "0.139834, 0.175812, 0.197633, 0.232092, 0.288516, 0.382353, 0.538895", \
            "0.18163, 0.219734, 0.24129, 0.27603, 0.332258, 0.42554, 0.581704", \
            "0.237275, 0.280242, 0.302512, 0.336368, 0.392726, 0.485231, 0.640415", \
            "0.309077, 0.3581, 0.383371, 0.419021, 0.473669, 0.565602, 0.718935", \
            "0.402056, 0.457287, 0.486574, 0.527271, 0.584983, 0.673738, 0.82499" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0769831, 0.113811, 0.135839, 0.170434, 0.227042, 0.32097, 0.477431", \
            "0.11045, 0.146563, 0.16856, 0.203163, 0.2598, 0.353819, 0.510487", \
            "0.139834, 0.175812, 0.197633, 0.232092, 0.288516, 0.382353, 0.538895", \
            "0.18163, 0.219734, 0.24129, 0.27603, 0.332258, 0.42554, 0.581704", \
            "0.237275, 0.280242, 0.302512, 0.336368, 0.392726, 0.485231, 0.640415", \
            "0.309077, 0.3581, 0.383371, 0.419021, 0.473669, 0.565602, 0.718935", \
            "0.402056, 0.457287, 0.486574, 0.527271, 0.584983, 0.673738, 0.82499" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0093381, 0.010493, 0.0106326, 0.0107256, 0.0107784, 0.0108168, 0.010806", \
            "0.00923552, 0.00980364, 0.0100601, 0.0103046, 0.0105048, 0.0106488, 0.0107424", \
            "0.00956238, 0.00966936, 0.00985044, 0.0100799, 0.0103116, 0.010506, 0.0106488", \
            "0.0104211, 0.00991992, 0.00991416, 0.00999804, 0.0101592, 0.0103488, 0.0105228", \
            "0.0124301, 0.0110722, 0.0107743, 0.0105434, 0.010422, 0.010422, 0.0105012", \
            "0.0168286, 0.014197, 0.0134513, 0.0127072, 0.012024, 0.011484, 0.0111324", \
            "0.0260735, 0.0216625, 0.0201798, 0.0185911, 0.0169488, 0.015366, 0.0139716" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00306082, -0.00186628, -0.00174439, -0.00166565, -0.00161113, -0.0015879, -0.0015756", \
            "-0.00335425, -0.00249445, -0.00221098, -0.00197129, -0.00179018, -0.00166546, -0.00158404", \
            "-0.0030827, -0.00270877, -0.00245215, -0.0021857, -0.00195278, -0.00177563, -0.00165254", \
            "-0.00225682, -0.0025962, -0.00250211, -0.00232555, -0.00211016, -0.00190816, -0.00174803", \
            "-0.000252054, -0.00157537, -0.0018061, -0.00193334, -0.00194166, -0.00186342, -0.00175357", \
            "0.00416065, 0.00147595, 0.000732565, 3.69589e-05, -0.000543155, -0.000949834, -0.00118867", \
            "0.0134286, 0.00898391, 0.00742357, 0.00577609, 0.00414167, 0.0026508, 0.00141388" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.006759;
      rise_capacitance : 0.00670318;
      rise_capacitance_range (0.00487169, 0.00853467);
      fall_capacitance : 0.00681482;
      fall_capacitance_range (0.00509922, 0.00853042);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00207124, -0.00207545, -0.00205446, -0.0020309, -0.00201067, -0.00199502, -0.00198536");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00230719, 0.00230695, 0.00230154, 0.00229345, 0.0022849, 0.0022756, 0.00226393");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00475084;
      rise_capacitance : 0.00489603;
      rise_capacitance_range (0.00470635, 0.00508572);
      fall_capacitance : 0.00460565;
      fall_capacitance_range (0.00455199, 0.0046593);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00405008, 0.00395656, 0.00397812, 0.00409606, 0.00436085, 0.00494501, 0.00622681");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0031936, 0.00306843, 0.00303026, 0.00301546, 0.00313546, 0.00355773, 0.00464159");
        }
      }
    }
  }
  cell (hb_tinv_4) {
    area : 23.5872;
    cell_footprint : "hb_tinv_4";
    cell_leakage_power : 285.681;
    leakage_power () {
      value : 125.203;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 113.739;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 374.307;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 160.086;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 78.2512;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 529.777;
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
            "0.0280251, 0.0673358, 0.0930926, 0.135034, 0.204653, 0.320165, 0.51228", \
            "0.0473712, 0.0930195, 0.118462, 0.160616, 0.230785, 0.346925, 0.539634", \
            "0.0569883, 0.117751, 0.146471, 0.18793, 0.257793, 0.373943, 0.566814", \
            "0.069868, 0.151037, 0.190156, 0.242443, 0.313854, 0.429359, 0.62199", \
            "0.0864722, 0.194177, 0.24746, 0.319512, 0.415972, 0.543311, 0.734656", \
            "0.106475, 0.249419, 0.320619, 0.418336, 0.551501, 0.728231, 0.960054", \
            "0.128538, 0.318535, 0.413501, 0.544073, 0.723752, 0.966798, 1.28968" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0188905, 0.0695331, 0.104692, 0.162595, 0.25919, 0.41984, 0.687371", \
            "0.0344516, 0.0734384, 0.105151, 0.162288, 0.259085, 0.419815, 0.68737", \
            "0.045477, 0.0903273, 0.116661, 0.166542, 0.258763, 0.419757, 0.687363", \
            "0.0635429, 0.123117, 0.152672, 0.194547, 0.273543, 0.421592, 0.687317", \
            "0.0932336, 0.172029, 0.211084, 0.264216, 0.337686, 0.462286, 0.698894", \
            "0.142846, 0.247006, 0.299339, 0.371138, 0.468621, 0.600602, 0.800011", \
            "0.228892, 0.367095, 0.436484, 0.532249, 0.664477, 0.842445, 1.08003" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229955, 0.0494741, 0.0663503, 0.0937308, 0.139162, 0.214573, 0.340035", \
            "0.0421982, 0.078555, 0.0956793, 0.123401, 0.169266, 0.245099, 0.370951", \
            "0.0523094, 0.101572, 0.124158, 0.153882, 0.199656, 0.275544, 0.401513", \
            "0.065801, 0.133752, 0.165402, 0.206926, 0.261372, 0.337475, 0.463306", \
            "0.0829065, 0.176739, 0.22121, 0.280175, 0.357585, 0.457429, 0.588667", \
            "0.103192, 0.232445, 0.294343, 0.377212, 0.487435, 0.630611, 0.814181", \
            "0.125131, 0.302025, 0.387745, 0.503082, 0.657711, 0.861212, 1.12517" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113732, 0.0428122, 0.0646338, 0.1007, 0.161073, 0.261696, 0.429393", \
            "0.0251455, 0.0493591, 0.0674132, 0.100937, 0.161078, 0.261695, 0.42939", \
            "0.0363183, 0.0670142, 0.0819865, 0.109614, 0.163251, 0.261703, 0.429378", \
            "0.0546118, 0.0969947, 0.116622, 0.143475, 0.186123, 0.270708, 0.429612", \
            "0.0846344, 0.144626, 0.172197, 0.208561, 0.25732, 0.326561, 0.458794", \
            "0.134692, 0.21994, 0.259124, 0.310889, 0.379006, 0.467971, 0.587464", \
            "0.221166, 0.341699, 0.397607, 0.471285, 0.568497, 0.694821, 0.858011" \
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
            "0.111874, 0.154965, 0.181112, 0.223002, 0.292312, 0.407534, 0.599428", \
            "0.147022, 0.190119, 0.216272, 0.25817, 0.327515, 0.442798, 0.634846", \
            "0.181416, 0.224688, 0.250873, 0.292808, 0.36217, 0.477485, 0.669558", \
            "0.239693, 0.286325, 0.312954, 0.355059, 0.424459, 0.539737, 0.731917", \
            "0.320224, 0.375834, 0.404833, 0.448455, 0.518428, 0.633861, 0.825946", \
            "0.422199, 0.493559, 0.52731, 0.575295, 0.647673, 0.763756, 0.956058", \
            "0.540311, 0.635949, 0.678208, 0.734922, 0.814725, 0.934247, 1.12715" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0300111, 0.0763612, 0.109256, 0.164966, 0.260024, 0.419993, 0.687378", \
            "0.0300206, 0.0763677, 0.10926, 0.164968, 0.260026, 0.419993, 0.687379", \
            "0.0304026, 0.0765017, 0.109339, 0.16501, 0.26004, 0.419996, 0.68738", \
            "0.0355812, 0.0792344, 0.111054, 0.165829, 0.260302, 0.420038, 0.687381", \
            "0.0467962, 0.0888096, 0.118648, 0.170706, 0.262551, 0.42067, 0.687457", \
            "0.0655352, 0.107425, 0.135331, 0.183456, 0.270095, 0.423723, 0.68819", \
            "0.0946141, 0.138439, 0.166005, 0.211012, 0.290281, 0.43467, 0.691871" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0249046, 0.0484921, 0.0648199, 0.0917981, 0.136969, 0.212214, 0.337511", \
            "0.0484771, 0.0781301, 0.0947215, 0.121758, 0.166972, 0.242286, 0.36778", \
            "0.0607778, 0.10077, 0.120956, 0.14987, 0.19522, 0.270612, 0.396154", \
            "0.072607, 0.132758, 0.16058, 0.19811, 0.250425, 0.327051, 0.452816", \
            "0.0725166, 0.169564, 0.212041, 0.266569, 0.33775, 0.432796, 0.565524", \
            "0.0303317, 0.192666, 0.261503, 0.347472, 0.454882, 0.589424, 0.763266", \
            "-0.127014, 0.149799, 0.264842, 0.406377, 0.579251, 0.787943, 1.04241" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116141, 0.0428315, 0.0646427, 0.100706, 0.161082, 0.261703, 0.429394", \
            "0.0194016, 0.0467669, 0.0665643, 0.101059, 0.161074, 0.261707, 0.429394", \
            "0.0287017, 0.05849, 0.0760751, 0.106968, 0.162963, 0.261709, 0.429393", \
            "0.0468661, 0.0829488, 0.102027, 0.130998, 0.179267, 0.268884, 0.429957", \
            "0.0809881, 0.129402, 0.152192, 0.184473, 0.233109, 0.310195, 0.45227", \
            "0.144083, 0.21398, 0.244465, 0.28472, 0.340645, 0.422721, 0.550494", \
            "0.26022, 0.365871, 0.410087, 0.465975, 0.538512, 0.636165, 0.776325" \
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
            "0.0314307, 0.0584566, 0.0762986, 0.105411, 0.153804, 0.234195, 0.367945", \
            "0.0106819, 0.0375836, 0.056552, 0.0877791, 0.135159, 0.214828, 0.348102", \
            "-0.0015995, 0.0247898, 0.0416904, 0.0698928, 0.11887, 0.198782, 0.330703", \
            "-0.0267837, 0.00245969, 0.0200498, 0.0473035, 0.0917781, 0.168306, 0.300299", \
            "-0.0793997, -0.0455109, -0.0253373, 0.00498578, 0.0513309, 0.124101, 0.246147", \
            "-0.187658, -0.148168, -0.124401, -0.0887896, -0.035317, 0.0446269, 0.166972", \
            "-0.407567, -0.362256, -0.334381, -0.292245, -0.228806, -0.134788, 0.0042758" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0314307, 0.0584566, 0.0762986, 0.105411, 0.153804, 0.234195, 0.367945", \
            "0.0106819, 0.0375836, 0.056552, 0.0877791, 0.135159, 0.214828, 0.348102", \
            "-0.0015995, 0.0247898, 0.0416904, 0.0698928, 0.11887, 0.198782, 0.330703", \
            "-0.0267837, 0.00245969, 0.0200498, 0.0473035, 0.0917781, 0.168306, 0.300299", \
            "-0.0793997, -0.0455109, -0.0253373, 0.00498578, 0.0513309, 0.124101, 0.246147", \
            "-0.187658, -0.148168, -0.124401, -0.0887896, -0.035317, 0.0446269, 0.166972", \
            "-0.407567, -0.362256, -0.334381, -0.292245, -0.228806, -0.134788, 0.0042758" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133265, 0.16442, 0.184669, 0.217027, 0.268896, 0.35326, 0.493184", \
            "0.167838, 0.198785, 0.218944, 0.251257, 0.30315, 0.387628, 0.527784", \
            "0.202592, 0.232811, 0.252599, 0.284555, 0.336152, 0.420395, 0.560395", \
            "0.267685, 0.296745, 0.31553, 0.34645, 0.397101, 0.480375, 0.619542", \
            "0.363023, 0.393254, 0.411366, 0.440478, 0.49011, 0.572115, 0.709223", \
            "0.492265, 0.525372, 0.54467, 0.573653, 0.619944, 0.699739, 0.834223", \
            "0.663665, 0.700144, 0.721599, 0.753262, 0.800617, 0.875343, 1.0055" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133265, 0.16442, 0.184669, 0.217027, 0.268896, 0.35326, 0.493184", \
            "0.167838, 0.198785, 0.218944, 0.251257, 0.30315, 0.387628, 0.527784", \
            "0.202592, 0.232811, 0.252599, 0.284555, 0.336152, 0.420395, 0.560395", \
            "0.267685, 0.296745, 0.31553, 0.34645, 0.397101, 0.480375, 0.619542", \
            "0.363023, 0.393254, 0.411366, 0.440478, 0.49011, 0.572115, 0.709223", \
            "0.492265, 0.525372, 0.54467, 0.573653, 0.619944, 0.699739, 0.834223", \
            "0.663665, 0.700144, 0.721599, 0.753262, 0.800617, 0.875343, 1.0055" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184207, 0.0203466, 0.0207583, 0.0210684, 0.0212712, 0.0214104, 0.0214284", \
            "0.0183649, 0.0189473, 0.0193451, 0.0198376, 0.0203424, 0.0207732, 0.0210888", \
            "0.0190609, 0.01899, 0.0191532, 0.0194614, 0.0198948, 0.0203652, 0.020778", \
            "0.0208356, 0.0199518, 0.0197832, 0.019719, 0.0198216, 0.0200952, 0.0204624", \
            "0.0249284, 0.0228919, 0.0222667, 0.0216532, 0.0211308, 0.0208032, 0.0207204", \
            "0.0338044, 0.0301183, 0.0287849, 0.0273312, 0.0258252, 0.0243984, 0.0232032", \
            "0.0523582, 0.0465743, 0.0441413, 0.0413124, 0.0381876, 0.0349212, 0.031692" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00625015, -0.00416332, -0.00378047, -0.00350568, -0.00331648, -0.00321127, -0.00315553", \
            "-0.00669508, -0.00567836, -0.00514471, -0.00457417, -0.0040572, -0.00365398, -0.00336936", \
            "-0.00609574, -0.00585824, -0.00552409, -0.0050504, -0.0045129, -0.00401712, -0.0036246", \
            "-0.00437758, -0.00512056, -0.00516446, -0.00504577, -0.00474503, -0.0043303, -0.00391015", \
            "-0.000293183, -0.00232831, -0.00291116, -0.00342005, -0.00375847, -0.00385782, -0.00375169", \
            "0.00860479, 0.00488496, 0.00350224, 0.00203016, 0.000584604, -0.00067463, -0.00161426", \
            "0.027196, 0.0214768, 0.0189716, 0.0160031, 0.0127358, 0.00943109, 0.00632702" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0130745;
      rise_capacitance : 0.0129861;
      rise_capacitance_range (0.00926767, 0.0167046);
      fall_capacitance : 0.0131629;
      fall_capacitance_range (0.00962758, 0.0166983);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00434287, -0.00436133, -0.00434567, -0.00432866, -0.0043184, -0.00431858, -0.00433466");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00457668, 0.00457594, 0.00457381, 0.00456773, 0.00455981, 0.00454835, 0.00453019");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00752825;
      rise_capacitance : 0.00782138;
      rise_capacitance_range (0.00744271, 0.00820006);
      fall_capacitance : 0.00723511;
      fall_capacitance_range (0.00713083, 0.0073394);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00872274, 0.00861748, 0.00860305, 0.00866779, 0.00892663, 0.00947768, 0.0106781");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00397861, 0.00384743, 0.00381248, 0.00379192, 0.00382193, 0.00411931, 0.00502232");
        }
      }
    }
  }
}
