/* hb_typ_1p20V_25C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_tt) from hb_tinv_2.pex.spice.
   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).
   Load index = external load on Y (Y's own capacitance is in the tables).
   three_state_disable: 10 kOhm pull to the opposite rail,
   delay EN 50% -> Y 10% of VDD away from its level.
   Hi-Z leakage: mean of Y held at VSS and at VDD. See docs/characterization.md. */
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
    cell_leakage_power : 140.171;
    leakage_power () {
      value : 113.151;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 141.675;
      when : "!A&EN";
    }
    leakage_power () {
      value : 93.956;
      when : "A&!EN";
    }
    leakage_power () {
      value : 211.903;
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
            "0.0536882, 0.12216, 0.168045, 0.243493, 0.369452, 0.579057, 0.928195", \
            "0.0765353, 0.146477, 0.19265, 0.268363, 0.394549, 0.604373, 0.953716", \
            "0.0917868, 0.169711, 0.216119, 0.292038, 0.418406, 0.628375, 0.977822", \
            "0.11217, 0.211134, 0.262891, 0.339948, 0.466683, 0.67693, 1.02659", \
            "0.135301, 0.27042, 0.336595, 0.42937, 0.5635, 0.774414, 1.12446", \
            "0.163318, 0.349059, 0.438648, 0.5606, 0.729358, 0.966676, 1.32026", \
            "0.200714, 0.451692, 0.573748, 0.73935, 0.964549, 1.26979, 1.6915" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0311129, 0.123631, 0.187418, 0.292713, 0.468818, 0.762148, 1.25086", \
            "0.0344398, 0.123714, 0.187427, 0.292713, 0.46882, 0.762145, 1.25087", \
            "0.0430135, 0.128146, 0.188812, 0.29274, 0.46882, 0.76215, 1.25086", \
            "0.0605379, 0.14881, 0.2036, 0.299917, 0.46966, 0.76215, 1.25086", \
            "0.0944852, 0.196119, 0.252398, 0.339455, 0.493274, 0.768618, 1.25087", \
            "0.150229, 0.278136, 0.343916, 0.440272, 0.587537, 0.832098, 1.277", \
            "0.231212, 0.406826, 0.492181, 0.611047, 0.781957, 1.03523, 1.43281" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0362902, 0.0864734, 0.119461, 0.173482, 0.263478, 0.41309, 0.662058", \
            "0.0634952, 0.115802, 0.148992, 0.203193, 0.293338, 0.443089, 0.692305", \
            "0.0820266, 0.143572, 0.177032, 0.231373, 0.321639, 0.471484, 0.720765", \
            "0.107593, 0.189893, 0.230262, 0.287738, 0.378303, 0.528341, 0.77776", \
            "0.14013, 0.257634, 0.312408, 0.386574, 0.490082, 0.642143, 0.891902", \
            "0.183427, 0.350376, 0.428661, 0.532288, 0.670541, 0.857334, 1.11958", \
            "0.245106, 0.476375, 0.587354, 0.735283, 0.931072, 1.18688, 1.52551" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022571, 0.0841781, 0.127271, 0.198677, 0.318376, 0.51794, 0.85055", \
            "0.0281205, 0.0845679, 0.127239, 0.198675, 0.318374, 0.517935, 0.850551", \
            "0.0378501, 0.0911147, 0.130356, 0.199041, 0.318377, 0.51794, 0.850551", \
            "0.0568665, 0.114835, 0.14936, 0.210477, 0.321676, 0.517941, 0.850544", \
            "0.09076, 0.162765, 0.200752, 0.258186, 0.35399, 0.53177, 0.851484", \
            "0.14518, 0.24527, 0.292921, 0.359793, 0.458683, 0.61304, 0.895419", \
            "0.226314, 0.375667, 0.443087, 0.532381, 0.654138, 0.826691, 1.08646" \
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
            "0.0610684, 0.129214, 0.174879, 0.250166, 0.376013, 0.58556, 0.934611", \
            "0.0951352, 0.163515, 0.209172, 0.284455, 0.410316, 0.619905, 0.969072", \
            "0.122669, 0.192068, 0.237595, 0.312793, 0.438596, 0.648159, 0.997341", \
            "0.160951, 0.23492, 0.279887, 0.354739, 0.480312, 0.689728, 1.03881", \
            "0.209424, 0.293904, 0.3389, 0.413413, 0.538007, 0.746918, 1.0957", \
            "0.265096, 0.370102, 0.415852, 0.489497, 0.613896, 0.822315, 1.16966", \
            "0.319661, 0.458128, 0.510422, 0.584991, 0.707891, 0.915072, 1.26239" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0712065, 0.123903, 0.187451, 0.292714, 0.468817, 0.762148, 1.25086", \
            "0.0551876, 0.12394, 0.187453, 0.292715, 0.46882, 0.76215, 1.25086", \
            "0.047115, 0.12392, 0.187533, 0.292717, 0.468817, 0.762148, 1.25086", \
            "0.0526972, 0.124088, 0.186248, 0.291581, 0.468779, 0.762149, 1.25087", \
            "0.0669079, 0.129014, 0.18745, 0.290787, 0.46659, 0.760598, 1.25087", \
            "0.091929, 0.145991, 0.196914, 0.293759, 0.466619, 0.759495, 1.2483", \
            "0.131966, 0.183442, 0.225272, 0.309634, 0.472789, 0.761354, 1.24833" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186614, 0.0636747, 0.0962709, 0.150289, 0.24033, 0.389966, 0.639005", \
            "0.0364359, 0.0949459, 0.127442, 0.181406, 0.271442, 0.421115, 0.670266", \
            "0.0428679, 0.124602, 0.158597, 0.212422, 0.30239, 0.452024, 0.701161", \
            "0.044384, 0.166853, 0.214348, 0.275042, 0.364735, 0.514209, 0.763246", \
            "0.0271936, 0.217748, 0.28854, 0.376704, 0.488133, 0.639281, 0.887944", \
            "-0.0423232, 0.260696, 0.37105, 0.504792, 0.66988, 0.874892, 1.13814", \
            "-0.24407, 0.246355, 0.426164, 0.634287, 0.888488, 1.19679, 1.57618" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010445, 0.0769416, 0.122105, 0.196795, 0.318219, 0.517938, 0.850541", \
            "0.0247125, 0.0802735, 0.122138, 0.19631, 0.318161, 0.517935, 0.850549", \
            "0.036903, 0.0950459, 0.130755, 0.198475, 0.318088, 0.517937, 0.850549", \
            "0.0586057, 0.133773, 0.164628, 0.220766, 0.326223, 0.517897, 0.850543", \
            "0.0972073, 0.201925, 0.240795, 0.295946, 0.380841, 0.542086, 0.852016", \
            "0.166833, 0.318094, 0.37095, 0.440663, 0.539082, 0.666994, 0.919034", \
            "0.294468, 0.516416, 0.59236, 0.687533, 0.818213, 0.981216, 1.19883" \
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
            "0.00897748, 0.0351292, 0.0510421, 0.0785932, 0.128624, 0.213816, 0.355743", \
            "-0.020062, 0.013888, 0.0324911, 0.0616444, 0.107059, 0.190127, 0.331765", \
            "-0.048441, -0.00903434, 0.011363, 0.0415707, 0.0894939, 0.16826, 0.308841", \
            "-0.106465, -0.0596901, -0.0351422, -0.000238507, 0.050951, 0.130318, 0.264825", \
            "-0.224045, -0.168948, -0.138983, -0.0961143, -0.0347082, 0.0535545, 0.186714", \
            "-0.460319, -0.396677, -0.360642, -0.308255, -0.232326, -0.124172, 0.0299853", \
            "-0.933994, -0.862485, -0.82011, -0.757325, -0.664764, -0.531006, -0.340157" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00897748, 0.0351292, 0.0510421, 0.0785932, 0.128624, 0.213816, 0.355743", \
            "-0.020062, 0.013888, 0.0324911, 0.0616444, 0.107059, 0.190127, 0.331765", \
            "-0.048441, -0.00903434, 0.011363, 0.0415707, 0.0894939, 0.16826, 0.308841", \
            "-0.106465, -0.0596901, -0.0351422, -0.000238507, 0.050951, 0.130318, 0.264825", \
            "-0.224045, -0.168948, -0.138983, -0.0961143, -0.0347082, 0.0535545, 0.186714", \
            "-0.460319, -0.396677, -0.360642, -0.308255, -0.232326, -0.124172, 0.0299853", \
            "-0.933994, -0.862485, -0.82011, -0.757325, -0.664764, -0.531006, -0.340157" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0570591, 0.0901737, 0.110391, 0.143154, 0.19777, 0.289339, 0.442597", \
            "0.0894403, 0.122776, 0.143194, 0.175935, 0.230364, 0.321753, 0.474933", \
            "0.11428, 0.148771, 0.169445, 0.202349, 0.2566, 0.34769, 0.500635", \
            "0.149917, 0.187995, 0.208011, 0.2406, 0.294417, 0.384991, 0.537422", \
            "0.196192, 0.239511, 0.26125, 0.293475, 0.347357, 0.436536, 0.586946", \
            "0.255012, 0.303911, 0.328857, 0.363834, 0.416569, 0.505557, 0.654583", \
            "0.329778, 0.384312, 0.413138, 0.453286, 0.510088, 0.59643, 0.743902" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0570591, 0.0901737, 0.110391, 0.143154, 0.19777, 0.289339, 0.442597", \
            "0.0894403, 0.122776, 0.143194, 0.175935, 0.230364, 0.321753, 0.474933", \
            "0.11428, 0.148771, 0.169445, 0.202349, 0.2566, 0.34769, 0.500635", \
            "0.149917, 0.187995, 0.208011, 0.2406, 0.294417, 0.384991, 0.537422", \
            "0.196192, 0.239511, 0.26125, 0.293475, 0.347357, 0.436536, 0.586946", \
            "0.255012, 0.303911, 0.328857, 0.363834, 0.416569, 0.505557, 0.654583", \
            "0.329778, 0.384312, 0.413138, 0.453286, 0.510088, 0.59643, 0.743902" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180082, 0.0182568, 0.018304, 0.0183456, 0.0183744, 0.0184428, 0.0184464", \
            "0.0176803, 0.0179796, 0.0180824, 0.0181842, 0.0182772, 0.0183588, 0.0184332", \
            "0.0176274, 0.0178667, 0.0179699, 0.0180856, 0.0182004, 0.0183036, 0.0183936", \
            "0.0177364, 0.0178342, 0.0179045, 0.0180007, 0.0181152, 0.0182328, 0.0183408", \
            "0.0186236, 0.018267, 0.0182131, 0.0181926, 0.0182112, 0.0182664, 0.0183444", \
            "0.0218539, 0.0204019, 0.0199655, 0.0195574, 0.0192108, 0.0189516, 0.018786", \
            "0.029716, 0.0268914, 0.0257291, 0.0244399, 0.0231432, 0.0219636, 0.020976" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00143548, -0.00122989, -0.00120018, -0.00117477, -0.00114139, -0.00112834, -0.0010929", \
            "-0.0019125, -0.00155543, -0.0014594, -0.00137668, -0.00130938, -0.00125666, -0.00121492", \
            "-0.00199314, -0.00170069, -0.00159054, -0.00148328, -0.00138953, -0.00131382, -0.00125548", \
            "-0.00182858, -0.00173672, -0.00166111, -0.00156606, -0.00146592, -0.00137478, -0.00130038", \
            "-0.00081493, -0.00123538, -0.00130544, -0.00134035, -0.00133738, -0.00130724, -0.00126607", \
            "0.00245616, 0.000961438, 0.000505123, 7.28994e-05, -0.000297962, -0.000581856, -0.00077943", \
            "0.0102354, 0.00735932, 0.0061856, 0.00488862, 0.00358331, 0.0023966, 0.00140256" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00725303;
      rise_capacitance : 0.00732549;
      rise_capacitance_range (0.00655225, 0.00809873);
      fall_capacitance : 0.00718058;
      fall_capacitance_range (0.00639708, 0.00796407);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00431219, -0.00446022, -0.00449644, -0.00452827, -0.00455542, -0.0045784, -0.00459815");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0043911, 0.00447236, 0.0045036, 0.00453228, 0.00455831, 0.00458124, 0.00460103");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00425425;
      rise_capacitance : 0.00428896;
      rise_capacitance_range (0.00343817, 0.00513976);
      fall_capacitance : 0.00421954;
      fall_capacitance_range (0.00376333, 0.00467576);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00122558, 0.0011062, 0.00112662, 0.00127411, 0.00157806, 0.00219631, 0.00346127");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00426991, 0.00414644, 0.00413468, 0.00415284, 0.00432419, 0.00483603, 0.00607049");
        }
      }
    }
  }
}
