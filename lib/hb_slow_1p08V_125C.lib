/* hb_slow_1p08V_125C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ss) from hb_tinv_2.sch.spice.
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
    cell_leakage_power : 674.371;
    leakage_power () {
      value : 553.44;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 360.251;
      when : "!A&EN";
    }
    leakage_power () {
      value : 414.485;
      when : "A&!EN";
    }
    leakage_power () {
      value : 1369.31;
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
            "0.0686195, 0.173647, 0.244572, 0.3614, 0.556627, 0.881651, 1.4231", \
            "0.094376, 0.200667, 0.2719, 0.388987, 0.584424, 0.909669, 1.45138", \
            "0.115013, 0.226141, 0.297605, 0.414904, 0.61051, 0.935877, 1.47767", \
            "0.144827, 0.277775, 0.350004, 0.467708, 0.663648, 0.989276, 1.53126", \
            "0.181414, 0.362083, 0.449343, 0.573545, 0.770284, 1.09645, 1.63881", \
            "0.21998, 0.479758, 0.597745, 0.757332, 0.980431, 1.3103, 1.85357", \
            "0.266515, 0.63247, 0.799657, 1.02033, 1.31534, 1.71604, 2.28223" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391814, 0.180222, 0.277507, 0.438108, 0.706744, 1.15421, 1.89974", \
            "0.0401458, 0.180229, 0.277508, 0.438109, 0.706746, 1.15421, 1.89974", \
            "0.0481093, 0.180823, 0.277534, 0.438109, 0.706746, 1.15421, 1.89974", \
            "0.0650604, 0.193809, 0.283311, 0.438572, 0.706745, 1.15421, 1.89974", \
            "0.1007, 0.241684, 0.321265, 0.460976, 0.712584, 1.15421, 1.89974", \
            "0.16627, 0.338065, 0.425291, 0.556462, 0.776296, 1.18012, 1.90088", \
            "0.2675, 0.501632, 0.610121, 0.762136, 0.987319, 1.34067, 1.98575" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0460155, 0.126641, 0.180016, 0.267638, 0.4138, 0.656964, 1.06183", \
            "0.0773569, 0.158701, 0.212292, 0.300086, 0.446389, 0.689673, 1.09473", \
            "0.10143, 0.188841, 0.242574, 0.330504, 0.476917, 0.720283, 1.1254", \
            "0.136921, 0.247558, 0.303067, 0.391269, 0.537897, 0.781427, 1.18666", \
            "0.184202, 0.341236, 0.413001, 0.512025, 0.65986, 0.903764, 1.30925", \
            "0.244709, 0.476145, 0.578258, 0.71242, 0.893778, 1.14772, 1.55395", \
            "0.328207, 0.661193, 0.811418, 1.00613, 1.25926, 1.59106, 2.04133" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298562, 0.128987, 0.198432, 0.313477, 0.506242, 0.827553, 1.36301", \
            "0.0325798, 0.128938, 0.198425, 0.313477, 0.506243, 0.827552, 1.36301", \
            "0.0425132, 0.130702, 0.198412, 0.313474, 0.506242, 0.827553, 1.36301", \
            "0.0624947, 0.147456, 0.207762, 0.315611, 0.506243, 0.827554, 1.36301", \
            "0.0997332, 0.19922, 0.253617, 0.345531, 0.517833, 0.827936, 1.36301", \
            "0.162709, 0.296277, 0.359342, 0.451422, 0.596954, 0.868754, 1.36995", \
            "0.258037, 0.458353, 0.543632, 0.657235, 0.818177, 1.06011, 1.48552" \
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
            "0.0797273, 0.184193, 0.254899, 0.37158, 0.566709, 0.891702, 1.43312", \
            "0.115736, 0.220544, 0.291267, 0.407968, 0.603128, 0.928189, 1.46978", \
            "0.149693, 0.254667, 0.32532, 0.441968, 0.637095, 0.962135, 1.50372", \
            "0.201556, 0.309457, 0.379716, 0.496099, 0.691052, 1.01598, 1.55751", \
            "0.272101, 0.389858, 0.459548, 0.574909, 0.769204, 1.09373, 1.635", \
            "0.360679, 0.500809, 0.569671, 0.684348, 0.877746, 1.20065, 1.7411", \
            "0.461944, 0.644652, 0.716232, 0.828857, 1.02022, 1.34234, 1.8812" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0933665, 0.180346, 0.277515, 0.43811, 0.706745, 1.15421, 1.89974", \
            "0.0840524, 0.180349, 0.277514, 0.43811, 0.706746, 1.15421, 1.89974", \
            "0.0578219, 0.180412, 0.27752, 0.438109, 0.706745, 1.15421, 1.89974", \
            "0.0622975, 0.179842, 0.277027, 0.43812, 0.706747, 1.15421, 1.89974", \
            "0.0787955, 0.182234, 0.27639, 0.43616, 0.705497, 1.15421, 1.89974", \
            "0.11028, 0.19627, 0.282092, 0.437205, 0.704443, 1.15168, 1.89844", \
            "0.161922, 0.235728, 0.306483, 0.447995, 0.708016, 1.1525, 1.89689" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224298, 0.0956937, 0.148852, 0.236548, 0.382779, 0.625971, 1.03086", \
            "0.0454444, 0.127816, 0.18086, 0.268532, 0.414767, 0.658003, 1.06302", \
            "0.0564543, 0.160038, 0.21284, 0.300415, 0.446598, 0.689806, 1.09481", \
            "0.0659341, 0.218655, 0.277587, 0.364729, 0.510693, 0.753767, 1.1587", \
            "0.0624508, 0.298981, 0.385047, 0.492762, 0.639792, 0.882341, 1.28695", \
            "0.0166919, 0.393501, 0.524824, 0.685538, 0.885175, 1.14075, 1.54413", \
            "-0.14312, 0.468886, 0.676818, 0.926259, 1.22886, 1.59909, 2.06176" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0131913, 0.119878, 0.193016, 0.312357, 0.506203, 0.827552, 1.36302", \
            "0.027308, 0.119718, 0.192248, 0.312047, 0.50619, 0.827552, 1.36301", \
            "0.0407982, 0.127745, 0.193692, 0.31165, 0.506173, 0.827553, 1.36301", \
            "0.065096, 0.161112, 0.214625, 0.319338, 0.506069, 0.827553, 1.36301", \
            "0.108346, 0.239186, 0.28961, 0.372682, 0.530746, 0.829069, 1.36301", \
            "0.186079, 0.374249, 0.439599, 0.531405, 0.657041, 0.896354, 1.37484", \
            "0.331243, 0.606842, 0.698227, 0.81739, 0.979792, 1.17999, 1.54773" \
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
            "0.0056571, 0.0343094, 0.0515408, 0.080853, 0.133691, 0.224815, 0.3768", \
            "-0.0341167, 0.00556335, 0.0261706, 0.058354, 0.107632, 0.195541, 0.347264", \
            "-0.0746867, -0.0264868, -0.00323333, 0.0306491, 0.0838306, 0.168275, 0.318464", \
            "-0.1576, -0.097969, -0.0688138, -0.028542, 0.0294107, 0.118008, 0.262076", \
            "-0.325293, -0.25327, -0.215808, -0.164087, -0.0924103, 0.00824314, 0.157833", \
            "-0.661755, -0.57804, -0.531391, -0.465046, -0.372055, -0.244269, -0.067184", \
            "-1.33578, -1.24188, -1.18648, -1.10492, -0.986577, -0.820489, -0.592017" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0056571, 0.0343094, 0.0515408, 0.080853, 0.133691, 0.224815, 0.3768", \
            "-0.0341167, 0.00556335, 0.0261706, 0.058354, 0.107632, 0.195541, 0.347264", \
            "-0.0746867, -0.0264868, -0.00323333, 0.0306491, 0.0838306, 0.168275, 0.318464", \
            "-0.1576, -0.097969, -0.0688138, -0.028542, 0.0294107, 0.118008, 0.262076", \
            "-0.325293, -0.25327, -0.215808, -0.164087, -0.0924103, 0.00824314, 0.157833", \
            "-0.661755, -0.57804, -0.531391, -0.465046, -0.372055, -0.244269, -0.067184", \
            "-1.33578, -1.24188, -1.18648, -1.10492, -0.986577, -0.820489, -0.592017" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0578644, 0.0961716, 0.119092, 0.156159, 0.217318, 0.319467, 0.49024", \
            "0.0913892, 0.130588, 0.153618, 0.190668, 0.251744, 0.353854, 0.524701", \
            "0.116962, 0.159384, 0.18246, 0.219559, 0.280455, 0.382307, 0.552964", \
            "0.153869, 0.202198, 0.225644, 0.262365, 0.323372, 0.424627, 0.594792", \
            "0.200363, 0.257015, 0.284098, 0.322092, 0.38256, 0.482657, 0.651228", \
            "0.254715, 0.320017, 0.352568, 0.396745, 0.459197, 0.558738, 0.725552", \
            "0.313971, 0.387542, 0.426206, 0.479118, 0.551413, 0.653421, 0.818124" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0578644, 0.0961716, 0.119092, 0.156159, 0.217318, 0.319467, 0.49024", \
            "0.0913892, 0.130588, 0.153618, 0.190668, 0.251744, 0.353854, 0.524701", \
            "0.116962, 0.159384, 0.18246, 0.219559, 0.280455, 0.382307, 0.552964", \
            "0.153869, 0.202198, 0.225644, 0.262365, 0.323372, 0.424627, 0.594792", \
            "0.200363, 0.257015, 0.284098, 0.322092, 0.38256, 0.482657, 0.651228", \
            "0.254715, 0.320017, 0.352568, 0.396745, 0.459197, 0.558738, 0.725552", \
            "0.313971, 0.387542, 0.426206, 0.479118, 0.551413, 0.653421, 0.818124" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113506, 0.0114904, 0.0115156, 0.0115441, 0.011569, 0.0116046, 0.0116143", \
            "0.0111249, 0.0113449, 0.0114053, 0.0114634, 0.0115171, 0.0115657, 0.0116089", \
            "0.0110736, 0.0112703, 0.0113414, 0.0114138, 0.0114815, 0.011542, 0.011596", \
            "0.0110593, 0.0112054, 0.011271, 0.0113472, 0.0114275, 0.0115031, 0.01157", \
            "0.0112223, 0.0112314, 0.0112658, 0.0113176, 0.0113864, 0.0114631, 0.0115398", \
            "0.0121256, 0.0116889, 0.0116071, 0.0115509, 0.0115279, 0.0115376, 0.0115733", \
            "0.0150158, 0.01362, 0.0132, 0.012802, 0.0124567, 0.0121878, 0.012002" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.000453481, -0.000328444, -0.000305056, -0.00028566, -0.000259626, -0.000229517, -0.000191197", \
            "-0.000777466, -0.000511186, -0.000452751, -0.000402689, -0.00035907, -0.000320637, -0.00028415", \
            "-0.000865013, -0.000606984, -0.000530613, -0.00046187, -0.000402432, -0.000351338, -0.000306714", \
            "-0.000875569, -0.000695003, -0.000617623, -0.000536297, -0.000459811, -0.000393064, -0.000336096", \
            "-0.000617436, -0.000640032, -0.00060743, -0.000554915, -0.000489498, -0.000421921, -0.000359151", \
            "0.000452009, -4.71551e-05, -0.000156638, -0.000239223, -0.000286119, -0.000298337, -0.000285751", \
            "0.00342496, 0.00207601, 0.00163523, 0.00119869, 0.000803454, 0.000483095, 0.000249404" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00532538;
      rise_capacitance : 0.00538163;
      rise_capacitance_range (0.00475736, 0.00600591);
      fall_capacitance : 0.00526913;
      fall_capacitance_range (0.00463198, 0.00590629);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00298852, -0.00307258, -0.0030927, -0.00311028, -0.00312506, -0.00313764, -0.00314855");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00309723, 0.00310255, 0.0031131, 0.00312435, 0.00313654, 0.00314872, 0.00316007");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.002911;
      rise_capacitance : 0.00298953;
      rise_capacitance_range (0.00220219, 0.00377686);
      fall_capacitance : 0.00283247;
      fall_capacitance_range (0.00245577, 0.00320918);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00114497, 0.00105674, 0.00103815, 0.00107895, 0.00119344, 0.00142697, 0.001892");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0022985, 0.00218666, 0.00216766, 0.00215186, 0.00218078, 0.0023294, 0.00273767");
        }
      }
    }
  }
}
