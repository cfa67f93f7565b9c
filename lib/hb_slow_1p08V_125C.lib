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
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0435313, 0.277702, 0.43263, 0.688473, 1.11661, 1.83001, 3.01888", \
            "0.0692108, 0.304727, 0.460452, 0.716894, 1.14546, 1.85916, 3.04829", \
            "0.0853652, 0.332633, 0.488635, 0.745401, 1.17424, 1.88815, 3.07743", \
            "0.106498, 0.390402, 0.546194, 0.803094, 1.2322, 1.94637, 3.13586", \
            "0.132969, 0.508886, 0.664295, 0.920401, 1.34924, 2.06345, 3.25307", \
            "0.165004, 0.689143, 0.89246, 1.15935, 1.58622, 2.29925, 3.48832", \
            "0.201066, 0.922549, 1.2118, 1.58396, 2.0676, 2.77676, 3.96267" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0323774, 0.345431, 0.557597, 0.908371, 1.49566, 2.47445, 4.10575", \
            "0.0430208, 0.345399, 0.557594, 0.908371, 1.49566, 2.47445, 4.10575", \
            "0.0596942, 0.345309, 0.557584, 0.908371, 1.49566, 2.47445, 4.10575", \
            "0.0841528, 0.349072, 0.557475, 0.908367, 1.49566, 2.47445, 4.10575", \
            "0.122653, 0.396591, 0.576058, 0.908703, 1.49566, 2.47445, 4.10575", \
            "0.184178, 0.540876, 0.691854, 0.971019, 1.50574, 2.47445, 4.10575", \
            "0.286953, 0.781252, 0.975833, 1.23602, 1.67535, 2.52666, 4.10574" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.034356, 0.195263, 0.302184, 0.478795, 0.774357, 1.26684, 2.08755", \
            "0.0607032, 0.2264, 0.333844, 0.510836, 0.806666, 1.29936, 2.12029", \
            "0.0769941, 0.257435, 0.365077, 0.542279, 0.838279, 1.3311, 2.15211", \
            "0.0991195, 0.320854, 0.428272, 0.605544, 0.901688, 1.39464, 2.21576", \
            "0.127855, 0.441247, 0.557066, 0.733471, 1.02929, 1.52216, 2.34328", \
            "0.163803, 0.612999, 0.779622, 0.991043, 1.28687, 1.77845, 2.59888", \
            "0.206776, 0.843435, 1.08639, 1.39378, 1.78567, 2.29671, 3.11365" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0198743, 0.228281, 0.369811, 0.603587, 0.994857, 1.64691, 2.73364", \
            "0.0320943, 0.228174, 0.369778, 0.603583, 0.994857, 1.64691, 2.73364", \
            "0.046526, 0.22794, 0.369703, 0.603571, 0.994857, 1.64691, 2.73364", \
            "0.070679, 0.238573, 0.370258, 0.603496, 0.994853, 1.64691, 2.73364", \
            "0.109297, 0.298869, 0.404719, 0.611412, 0.994771, 1.64691, 2.73364", \
            "0.171457, 0.441593, 0.542853, 0.703507, 1.02957, 1.64746, 2.73364", \
            "0.274731, 0.670611, 0.812406, 0.995008, 1.25431, 1.76199, 2.74989" \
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
            "0.147713, 0.381625, 0.536276, 0.791937, 1.21997, 1.93329, 3.12205", \
            "0.184369, 0.418285, 0.572948, 0.828635, 1.25667, 1.97005, 3.15898", \
            "0.221158, 0.455108, 0.609763, 0.865447, 1.29349, 2.00687, 3.19581", \
            "0.290153, 0.525146, 0.679819, 0.935503, 1.36355, 2.07693, 3.26588", \
            "0.394357, 0.637843, 0.792536, 1.04823, 1.4763, 2.18969, 3.37865", \
            "0.534847, 0.80013, 0.955202, 1.21109, 1.63916, 2.3526, 3.54156", \
            "0.709725, 1.02213, 1.17894, 1.43512, 1.86355, 2.5771, 3.7661" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0419332, 0.346387, 0.557862, 0.908392, 1.49566, 2.47445, 4.10573", \
            "0.0419401, 0.346385, 0.557862, 0.908393, 1.49566, 2.47445, 4.10575", \
            "0.0420067, 0.346383, 0.55786, 0.908393, 1.49566, 2.47445, 4.10575", \
            "0.044054, 0.346436, 0.557871, 0.908394, 1.49566, 2.47445, 4.10575", \
            "0.0536364, 0.347384, 0.558049, 0.908402, 1.49566, 2.47445, 4.10575", \
            "0.0719113, 0.35234, 0.559754, 0.908808, 1.49577, 2.47445, 4.10575", \
            "0.103024, 0.369163, 0.567207, 0.910655, 1.49627, 2.47478, 4.10583" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.246871, 0.416535, 0.523475, 0.700055, 0.995573, 1.48803, 2.30868", \
            "0.283277, 0.452963, 0.559908, 0.736498, 1.03203, 1.52455, 2.34538", \
            "0.319775, 0.489468, 0.596423, 0.773, 1.06854, 1.56106, 2.38191", \
            "0.390343, 0.560074, 0.667047, 0.843607, 1.13915, 1.63167, 2.45253", \
            "0.505056, 0.675311, 0.782273, 0.958823, 1.25436, 1.74689, 2.56775", \
            "0.667795, 0.83966, 0.94663, 1.12319, 1.41874, 1.91127, 2.73214", \
            "0.883067, 1.05956, 1.16661, 1.34319, 1.63875, 2.13127, 2.95215" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0333293, 0.230751, 0.370584, 0.603704, 0.994854, 1.6469, 2.73363", \
            "0.033337, 0.23075, 0.370584, 0.603707, 0.994862, 1.64691, 2.73363", \
            "0.03334, 0.230751, 0.370584, 0.603707, 0.994862, 1.64691, 2.73363", \
            "0.0333943, 0.230756, 0.370586, 0.603708, 0.994863, 1.64691, 2.73363", \
            "0.0339872, 0.230836, 0.370612, 0.603712, 0.994862, 1.64691, 2.73364", \
            "0.0358413, 0.231138, 0.370721, 0.603736, 0.994869, 1.64691, 2.73364", \
            "0.0405049, 0.23215, 0.371111, 0.603834, 0.994881, 1.64692, 2.73364" \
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
            "0.218149, 0.285159, 0.325213, 0.390694, 0.500316, 0.682986, 0.987306", \
            "0.25398, 0.320986, 0.361043, 0.426542, 0.536202, 0.718964, 1.02354", \
            "0.290404, 0.35737, 0.397426, 0.462928, 0.572596, 0.75537, 1.05997", \
            "0.364323, 0.431203, 0.471272, 0.53679, 0.646469, 0.829277, 1.13393", \
            "0.498819, 0.565539, 0.605643, 0.671055, 0.780704, 0.963487, 1.26815", \
            "0.692065, 0.759271, 0.79977, 0.864867, 0.974228, 1.15689, 1.46145", \
            "0.952422, 1.02225, 1.06251, 1.12758, 1.23624, 1.41844, 1.72275" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.218149, 0.285159, 0.325213, 0.390694, 0.500316, 0.682986, 0.987306", \
            "0.25398, 0.320986, 0.361043, 0.426542, 0.536202, 0.718964, 1.02354", \
            "0.290404, 0.35737, 0.397426, 0.462928, 0.572596, 0.75537, 1.05997", \
            "0.364323, 0.431203, 0.471272, 0.53679, 0.646469, 0.829277, 1.13393", \
            "0.498819, 0.565539, 0.605643, 0.671055, 0.780704, 0.963487, 1.26815", \
            "0.692065, 0.759271, 0.79977, 0.864867, 0.974228, 1.15689, 1.46145", \
            "0.952422, 1.02225, 1.06251, 1.12758, 1.23624, 1.41844, 1.72275" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.102157, 0.189717, 0.237983, 0.31542, 0.443455, 0.656033, 1.01027", \
            "0.137592, 0.225193, 0.273519, 0.351012, 0.479116, 0.691809, 1.04633", \
            "0.172131, 0.259137, 0.307398, 0.384832, 0.512902, 0.725563, 1.08008", \
            "0.227896, 0.3202, 0.368231, 0.445349, 0.573155, 0.785556, 1.13991", \
            "0.30355, 0.410336, 0.459301, 0.536519, 0.663889, 0.875472, 1.22924", \
            "0.399935, 0.527425, 0.58269, 0.661136, 0.787594, 0.998294, 1.35054", \
            "0.516672, 0.666704, 0.733642, 0.822869, 0.951063, 1.15938, 1.50903" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.102157, 0.189717, 0.237983, 0.31542, 0.443455, 0.656033, 1.01027", \
            "0.137592, 0.225193, 0.273519, 0.351012, 0.479116, 0.691809, 1.04633", \
            "0.172131, 0.259137, 0.307398, 0.384832, 0.512902, 0.725563, 1.08008", \
            "0.227896, 0.3202, 0.368231, 0.445349, 0.573155, 0.785556, 1.13991", \
            "0.30355, 0.410336, 0.459301, 0.536519, 0.663889, 0.875472, 1.22924", \
            "0.399935, 0.527425, 0.58269, 0.661136, 0.787594, 0.998294, 1.35054", \
            "0.516672, 0.666704, 0.733642, 0.822869, 0.951063, 1.15938, 1.50903" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00747136, 0.0083578, 0.00839452, 0.00840348, 0.00832356, 0.0080136, 0.0072036", \
            "0.00715409, 0.00807613, 0.00821383, 0.0082998, 0.00828252, 0.00801792, 0.00726408", \
            "0.00721242, 0.00788713, 0.00806566, 0.0081972, 0.00822312, 0.00799956, 0.00728352", \
            "0.00748158, 0.00770569, 0.00788162, 0.008046, 0.008127, 0.00796824, 0.00731808", \
            "0.00820528, 0.00774155, 0.00780678, 0.00792504, 0.00802548, 0.00794124, 0.00739368", \
            "0.00991289, 0.0084064, 0.00821977, 0.00812268, 0.00810108, 0.00802332, 0.007587", \
            "0.0136869, 0.0105312, 0.00991148, 0.00936252, 0.00893052, 0.00859896, 0.00814644" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00212829, -0.00124951, -0.00121526, -0.0011938, -0.00117661, -0.0011715, -0.00116384", \
            "-0.00254256, -0.00144371, -0.00131299, -0.00122446, -0.00116568, -0.00112701, -0.00110028", \
            "-0.00251546, -0.00162079, -0.00144076, -0.00130783, -0.0012156, -0.00115389, -0.0011123", \
            "-0.0022501, -0.00181814, -0.00161569, -0.0014403, -0.0013056, -0.00121047, -0.00114542", \
            "-0.00149366, -0.00182892, -0.0017095, -0.00155545, -0.00140544, -0.00128363, -0.00119377", \
            "0.000280643, -0.00117255, -0.0013189, -0.00136538, -0.00133371, -0.00126579, -0.00119466", \
            "0.00413986, 0.00109031, 0.000459469, -7.81563e-05, -0.000476887, -0.00072733, -0.000865272" \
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
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0427274, 0.279989, 0.435484, 0.69225, 1.12191, 1.83783, 3.03088", \
            "0.0684855, 0.30712, 0.463437, 0.720821, 1.15092, 1.86715, 3.06047", \
            "0.0840603, 0.335091, 0.491695, 0.74942, 1.17981, 1.89626, 3.08973", \
            "0.104348, 0.392941, 0.549321, 0.807197, 1.23787, 1.95459, 3.14829", \
            "0.129726, 0.511792, 0.667438, 0.924517, 1.35495, 2.07173, 3.26558", \
            "0.160362, 0.693053, 0.896239, 1.1634, 1.59186, 2.30749, 3.50081", \
            "0.194611, 0.927691, 1.21684, 1.58915, 2.07322, 2.78485, 3.97503" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0303006, 0.348509, 0.561694, 0.913863, 1.50335, 2.48574, 4.12303", \
            "0.0417088, 0.348401, 0.561668, 0.91386, 1.50335, 2.48574, 4.12303", \
            "0.0581088, 0.348202, 0.561616, 0.913854, 1.50335, 2.48574, 4.12303", \
            "0.0821201, 0.351607, 0.561337, 0.913824, 1.50334, 2.48574, 4.12303", \
            "0.119893, 0.398659, 0.579345, 0.913854, 1.50333, 2.48574, 4.12303", \
            "0.180468, 0.543087, 0.694525, 0.97537, 1.51284, 2.48574, 4.12304", \
            "0.282055, 0.784326, 0.97897, 1.23961, 1.68136, 2.53687, 4.123" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0338657, 0.196482, 0.303831, 0.481364, 0.778509, 1.27362, 2.09869", \
            "0.0600116, 0.227734, 0.335598, 0.513518, 0.81094, 1.30627, 2.13156", \
            "0.0758503, 0.258917, 0.366954, 0.545085, 0.842684, 1.33814, 2.16352", \
            "0.0972824, 0.322628, 0.430342, 0.608521, 0.906273, 1.40187, 2.22737", \
            "0.125039, 0.44378, 0.559456, 0.736585, 1.03402, 1.52954, 2.35506", \
            "0.159659, 0.616546, 0.783141, 0.994653, 1.29161, 1.78588, 2.61072", \
            "0.200869, 0.848208, 1.0912, 1.39891, 1.79142, 2.30401, 3.1254" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.018688, 0.230246, 0.373025, 0.608541, 1.00225, 1.65806, 2.75095", \
            "0.0311879, 0.230057, 0.372929, 0.608508, 1.00225, 1.65806, 2.75095", \
            "0.0454124, 0.229738, 0.372758, 0.608451, 1.00224, 1.65806, 2.75095", \
            "0.0691407, 0.240052, 0.373025, 0.608215, 1.0022, 1.65806, 2.75095", \
            "0.107081, 0.300085, 0.40697, 0.615545, 1.0019, 1.65805, 2.75095", \
            "0.168278, 0.443413, 0.544829, 0.706837, 1.03569, 1.6582, 2.75095", \
            "0.27024, 0.673296, 0.815248, 0.998319, 1.25924, 1.77116, 2.76621" \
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
            "0.192621, 0.440731, 0.59631, 0.85299, 1.28254, 1.99837, 3.19132", \
            "0.2294, 0.477505, 0.633102, 0.889778, 1.31936, 2.03525, 3.22836", \
            "0.2663, 0.514405, 0.670009, 0.926676, 1.35626, 2.07216, 3.26529", \
            "0.339747, 0.588154, 0.743743, 1.00042, 1.43007, 2.14598, 3.33912", \
            "0.466095, 0.72276, 0.878398, 1.13509, 1.56473, 2.28068, 3.47384", \
            "0.642807, 0.928474, 1.08487, 1.34169, 1.77138, 2.48733, 3.68054", \
            "0.871831, 1.21668, 1.37695, 1.63465, 2.06464, 2.78078, 3.97398" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0494447, 0.351974, 0.563014, 0.914197, 1.50337, 2.48574, 4.12303", \
            "0.0494559, 0.351974, 0.563013, 0.914197, 1.50337, 2.48574, 4.12303", \
            "0.0494703, 0.351973, 0.563012, 0.914196, 1.50337, 2.48574, 4.12303", \
            "0.0500383, 0.352005, 0.563021, 0.914198, 1.50337, 2.48574, 4.12303", \
            "0.0600184, 0.352951, 0.563267, 0.914239, 1.50338, 2.48574, 4.12303", \
            "0.0823081, 0.360765, 0.566237, 0.914883, 1.50342, 2.48574, 4.12303", \
            "0.120303, 0.384839, 0.578972, 0.919234, 1.50426, 2.48598, 4.12304" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.36565, 0.557852, 0.666624, 0.844539, 1.1418, 1.63697, 2.462", \
            "0.402307, 0.594504, 0.703284, 0.881215, 1.17846, 1.67373, 2.49894", \
            "0.438955, 0.631156, 0.739967, 0.917891, 1.21513, 1.7104, 2.53563", \
            "0.512595, 0.70481, 0.813631, 0.991557, 1.28885, 1.78407, 2.6093", \
            "0.649161, 0.84153, 0.950391, 1.12833, 1.42564, 1.92086, 2.74609", \
            "0.857886, 1.0521, 1.16102, 1.33893, 1.63625, 2.13148, 2.95673", \
            "1.1464, 1.3461, 1.45519, 1.63315, 1.93038, 2.42559, 3.25083" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0447978, 0.240783, 0.378184, 0.610218, 1.00252, 1.65807, 2.75094", \
            "0.0448026, 0.240781, 0.378184, 0.610219, 1.00252, 1.65807, 2.75094", \
            "0.0448081, 0.240781, 0.378188, 0.610219, 1.00252, 1.65807, 2.75094", \
            "0.0448258, 0.240788, 0.378189, 0.61022, 1.00252, 1.65808, 2.75094", \
            "0.0450732, 0.240825, 0.378209, 0.610225, 1.00252, 1.65808, 2.75094", \
            "0.0469532, 0.241265, 0.378416, 0.610293, 1.00254, 1.65808, 2.75095", \
            "0.0520525, 0.242754, 0.37914, 0.610545, 1.00259, 1.65808, 2.75096" \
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
            "0.359398, 0.470813, 0.541858, 0.659743, 0.857748, 1.18812, 1.73888", \
            "0.395686, 0.507098, 0.578154, 0.696049, 0.894119, 1.22461, 1.77564", \
            "0.432135, 0.54358, 0.614623, 0.732525, 0.930598, 1.26111, 1.81217", \
            "0.50612, 0.61756, 0.688571, 0.806466, 1.00454, 1.33507, 1.88616", \
            "0.65464, 0.765858, 0.836814, 0.954682, 1.15271, 1.48325, 2.03439", \
            "0.909996, 1.01938, 1.08975, 1.20698, 1.40463, 1.73489, 2.28592", \
            "1.26996, 1.37685, 1.44666, 1.56248, 1.759, 2.08857, 2.63909" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.359398, 0.470813, 0.541858, 0.659743, 0.857748, 1.18812, 1.73888", \
            "0.395686, 0.507098, 0.578154, 0.696049, 0.894119, 1.22461, 1.77564", \
            "0.432135, 0.54358, 0.614623, 0.732525, 0.930598, 1.26111, 1.81217", \
            "0.50612, 0.61756, 0.688571, 0.806466, 1.00454, 1.33507, 1.88616", \
            "0.65464, 0.765858, 0.836814, 0.954682, 1.15271, 1.48325, 2.03439", \
            "0.909996, 1.01938, 1.08975, 1.20698, 1.40463, 1.73489, 2.28592", \
            "1.26996, 1.37685, 1.44666, 1.56248, 1.759, 2.08857, 2.63909" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.176698, 0.308344, 0.387016, 0.514691, 0.726908, 1.08051, 1.67021", \
            "0.212981, 0.344543, 0.423254, 0.550981, 0.763279, 1.11703, 1.70701", \
            "0.249428, 0.380155, 0.45875, 0.586398, 0.798649, 1.15237, 1.74237", \
            "0.322436, 0.449958, 0.527893, 0.655016, 0.866891, 1.22036, 1.81022", \
            "0.44702, 0.575472, 0.651407, 0.776638, 0.986936, 1.33918, 1.92824", \
            "0.621141, 0.761734, 0.835176, 0.957667, 1.16494, 1.51385, 2.1006", \
            "0.852637, 1.01303, 1.09134, 1.20974, 1.41114, 1.75449, 2.33571" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.176698, 0.308344, 0.387016, 0.514691, 0.726908, 1.08051, 1.67021", \
            "0.212981, 0.344543, 0.423254, 0.550981, 0.763279, 1.11703, 1.70701", \
            "0.249428, 0.380155, 0.45875, 0.586398, 0.798649, 1.15237, 1.74237", \
            "0.322436, 0.449958, 0.527893, 0.655016, 0.866891, 1.22036, 1.81022", \
            "0.44702, 0.575472, 0.651407, 0.776638, 0.986936, 1.33918, 1.92824", \
            "0.621141, 0.761734, 0.835176, 0.957667, 1.16494, 1.51385, 2.1006", \
            "0.852637, 1.01303, 1.09134, 1.20974, 1.41114, 1.75449, 2.33571" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0156149, 0.0175738, 0.0176504, 0.0176677, 0.0175003, 0.0168491, 0.015174", \
            "0.0150256, 0.0169852, 0.0172703, 0.0174463, 0.0174074, 0.0168545, 0.0152928", \
            "0.015156, 0.016591, 0.0169603, 0.0172314, 0.0172832, 0.0168145, 0.0153252", \
            "0.015709, 0.0162054, 0.0165737, 0.016916, 0.0170824, 0.0167486, 0.0154008", \
            "0.0171761, 0.0162518, 0.0163987, 0.0166525, 0.0168653, 0.0166892, 0.015552", \
            "0.0206188, 0.0175576, 0.017199, 0.0170219, 0.0169949, 0.0168415, 0.0159408", \
            "0.0281985, 0.0217804, 0.0205556, 0.0194735, 0.0186246, 0.0179766, 0.017064" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00441292, -0.00246906, -0.00239951, -0.00235574, -0.00232299, -0.00230962, -0.00229835", \
            "-0.00522336, -0.00289234, -0.00262372, -0.00244143, -0.00232074, -0.00224171, -0.00218775", \
            "-0.00515222, -0.00326337, -0.00289199, -0.00261784, -0.00242774, -0.00230118, -0.00221635", \
            "-0.00460311, -0.00368032, -0.00325977, -0.0028962, -0.00261738, -0.00242097, -0.00228727", \
            "-0.00306988, -0.00372842, -0.00347156, -0.00314627, -0.00283181, -0.0025776, -0.00239096", \
            "0.000501565, -0.00244353, -0.00271918, -0.0027932, -0.00271102, -0.00255906, -0.00240481", \
            "0.00824221, 0.00205227, 0.000806567, -0.000250997, -0.0010284, -0.00150894, -0.00176686" \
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
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0399396, 0.277072, 0.432872, 0.690411, 1.1214, 1.8395, 3.03618", \
            "0.0652085, 0.304537, 0.46111, 0.719242, 1.15066, 1.86907, 3.06601", \
            "0.0797401, 0.332803, 0.489616, 0.748071, 1.17976, 1.89839, 3.09548", \
            "0.0985459, 0.391154, 0.547626, 0.806198, 1.23816, 1.95704, 3.15435", \
            "0.122043, 0.510715, 0.666243, 0.923892, 1.3556, 2.07453, 3.27198", \
            "0.150219, 0.692241, 0.895749, 1.16314, 1.59276, 2.31053, 3.50744", \
            "0.181268, 0.926883, 1.21671, 1.58969, 2.07441, 2.78799, 3.98177" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0271594, 0.347868, 0.562508, 0.916413, 1.50807, 2.4937, 4.13627", \
            "0.0402151, 0.347648, 0.562408, 0.916385, 1.50806, 2.4937, 4.13627", \
            "0.05529, 0.347327, 0.562255, 0.916341, 1.50806, 2.4937, 4.13627", \
            "0.0784276, 0.350778, 0.561698, 0.916177, 1.50804, 2.4937, 4.13627", \
            "0.114845, 0.398125, 0.57965, 0.915764, 1.50791, 2.49369, 4.13627", \
            "0.173693, 0.542888, 0.694854, 0.977008, 1.5168, 2.4936, 4.13627", \
            "0.273101, 0.784239, 0.979484, 1.24096, 1.68473, 2.54379, 4.1361" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0320308, 0.194245, 0.301295, 0.479178, 0.77756, 1.27492, 2.10372", \
            "0.0574496, 0.22575, 0.33327, 0.511503, 0.810147, 1.30772, 2.13675", \
            "0.0723747, 0.257228, 0.364878, 0.543279, 0.842084, 1.33977, 2.1689", \
            "0.0924712, 0.321521, 0.42878, 0.60712, 0.906034, 1.40386, 2.23309", \
            "0.118395, 0.443239, 0.558799, 0.735819, 1.03426, 1.532, 2.36123", \
            "0.150558, 0.616253, 0.783215, 0.994946, 1.29235, 1.78872, 2.61728", \
            "0.188525, 0.84797, 1.09168, 1.40014, 1.79341, 2.30708, 3.13213" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0168254, 0.228814, 0.372675, 0.610261, 1.00687, 1.66644, 2.76478", \
            "0.0297676, 0.228605, 0.37252, 0.610173, 1.00684, 1.66643, 2.76478", \
            "0.043594, 0.228298, 0.372277, 0.610032, 1.00678, 1.66642, 2.76478", \
            "0.0664798, 0.23899, 0.372515, 0.609577, 1.00661, 1.66639, 2.76477", \
            "0.103127, 0.299743, 0.40678, 0.61669, 1.00585, 1.66624, 2.76476", \
            "0.162498, 0.443604, 0.545241, 0.707968, 1.03907, 1.66566, 2.76468", \
            "0.262042, 0.673692, 0.816188, 0.999882, 1.2621, 1.77754, 2.77879" \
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
            "0.273796, 0.554197, 0.711879, 0.970073, 1.40118, 2.11926, 3.31586", \
            "0.310717, 0.591118, 0.748809, 1.00701, 1.43814, 2.15628, 3.35305", \
            "0.347566, 0.627955, 0.785679, 1.04386, 1.47498, 2.19315, 3.38995", \
            "0.421875, 0.702308, 0.860086, 1.11831, 1.54943, 2.26759, 3.46441", \
            "0.566825, 0.849659, 1.00753, 1.2657, 1.69685, 2.4151, 3.61196", \
            "0.793229, 1.10918, 1.26804, 1.52645, 1.95764, 2.67594, 3.87281", \
            "1.09899, 1.49054, 1.65664, 1.91741, 2.349, 3.06735, 4.2644" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0651485, 0.362564, 0.569661, 0.918904, 1.50863, 2.49375, 4.13627", \
            "0.0651527, 0.362562, 0.569661, 0.918904, 1.50863, 2.49375, 4.13627", \
            "0.0651602, 0.362562, 0.569662, 0.918903, 1.50863, 2.49375, 4.13627", \
            "0.0652377, 0.362565, 0.569665, 0.918905, 1.50863, 2.49375, 4.13627", \
            "0.0692074, 0.362952, 0.569826, 0.918949, 1.50864, 2.49375, 4.13627", \
            "0.0959174, 0.371544, 0.573533, 0.919936, 1.50878, 2.49376, 4.13627", \
            "0.142511, 0.405644, 0.594527, 0.92883, 1.51085, 2.49397, 4.13627" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.590889, 0.830342, 0.945653, 1.12762, 1.42726, 1.92505, 2.75398", \
            "0.627781, 0.867229, 0.982541, 1.16452, 1.46419, 1.96196, 2.7911", \
            "0.664533, 0.903969, 1.01928, 1.20125, 1.50094, 1.99875, 2.82789", \
            "0.738656, 0.97811, 1.09345, 1.27543, 1.57511, 2.07289, 2.9021", \
            "0.886441, 1.12591, 1.24126, 1.4233, 1.72297, 2.22076, 3.04991", \
            "1.15106, 1.39135, 1.50672, 1.68884, 1.98856, 2.48638, 3.31551", \
            "1.54284, 1.78874, 1.90458, 2.08689, 2.38671, 2.88447, 3.71359" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0668544, 0.263963, 0.396298, 0.622581, 1.01124, 1.66726, 2.76483", \
            "0.0668605, 0.263962, 0.396294, 0.622578, 1.01124, 1.66726, 2.76483", \
            "0.0668671, 0.263959, 0.396293, 0.622578, 1.01124, 1.66727, 2.76483", \
            "0.06688, 0.263956, 0.396294, 0.62258, 1.01124, 1.66727, 2.76483", \
            "0.0669413, 0.26397, 0.396304, 0.62259, 1.01124, 1.66727, 2.76483", \
            "0.0678983, 0.264186, 0.396425, 0.622654, 1.01126, 1.66727, 2.76483", \
            "0.0729755, 0.265989, 0.397529, 0.623179, 1.01144, 1.66731, 2.76484" \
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
            "0.644251, 0.847364, 0.981362, 1.20564, 1.58346, 2.21486, 3.2682", \
            "0.68095, 0.884077, 1.0181, 1.24242, 1.62032, 2.25194, 3.30572", \
            "0.717575, 0.92072, 1.05475, 1.27907, 1.65698, 2.28862, 3.34247", \
            "0.791599, 0.994747, 1.12876, 1.35305, 1.73099, 2.36264, 3.41653", \
            "0.940833, 1.14406, 1.27807, 1.50227, 1.88022, 2.51187, 3.5658", \
            "1.23709, 1.43988, 1.57368, 1.79774, 2.1754, 2.80696, 3.86085", \
            "1.7309, 1.9293, 2.06131, 2.28351, 2.6598, 3.29017, 4.3434" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.644251, 0.847364, 0.981362, 1.20564, 1.58346, 2.21486, 3.2682", \
            "0.68095, 0.884077, 1.0181, 1.24242, 1.62032, 2.25194, 3.30572", \
            "0.717575, 0.92072, 1.05475, 1.27907, 1.65698, 2.28862, 3.34247", \
            "0.791599, 0.994747, 1.12876, 1.35305, 1.73099, 2.36264, 3.41653", \
            "0.940833, 1.14406, 1.27807, 1.50227, 1.88022, 2.51187, 3.5658", \
            "1.23709, 1.43988, 1.57368, 1.79774, 2.1754, 2.80696, 3.86085", \
            "1.7309, 1.9293, 2.06131, 2.28351, 2.6598, 3.29017, 4.3434" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.342528, 0.560915, 0.70283, 0.935991, 1.32618, 1.97824, 3.06657", \
            "0.379246, 0.597632, 0.739578, 0.972795, 1.36309, 2.01538, 3.10416", \
            "0.415907, 0.634047, 0.775903, 1.00905, 1.39932, 2.0516, 3.14043", \
            "0.489972, 0.706996, 0.848364, 1.08109, 1.47103, 2.12311, 3.21183", \
            "0.639144, 0.851049, 0.990367, 1.22116, 1.60949, 2.26041, 3.34838", \
            "0.907487, 1.11191, 1.24553, 1.47022, 1.85284, 2.49922, 3.58404", \
            "1.29216, 1.50332, 1.62785, 1.84375, 2.21591, 2.85158, 3.92828" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.342528, 0.560915, 0.70283, 0.935991, 1.32618, 1.97824, 3.06657", \
            "0.379246, 0.597632, 0.739578, 0.972795, 1.36309, 2.01538, 3.10416", \
            "0.415907, 0.634047, 0.775903, 1.00905, 1.39932, 2.0516, 3.14043", \
            "0.489972, 0.706996, 0.848364, 1.08109, 1.47103, 2.12311, 3.21183", \
            "0.639144, 0.851049, 0.990367, 1.22116, 1.60949, 2.26041, 3.34838", \
            "0.907487, 1.11191, 1.24553, 1.47022, 1.85284, 2.49922, 3.58404", \
            "1.29216, 1.50332, 1.62785, 1.84375, 2.21591, 2.85158, 3.92828" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0299678, 0.0340016, 0.0341485, 0.0341777, 0.0338332, 0.0324756, 0.0290304", \
            "0.0289997, 0.0328612, 0.033412, 0.03375, 0.0336539, 0.0324972, 0.0292788", \
            "0.0293187, 0.0320976, 0.0328147, 0.0333353, 0.0334152, 0.0324324, 0.0293544", \
            "0.0304885, 0.0313589, 0.0320706, 0.0327305, 0.0330329, 0.0323136, 0.0295164", \
            "0.0335099, 0.031482, 0.0317552, 0.0322369, 0.03263, 0.0322272, 0.0298512", \
            "0.0405159, 0.0341161, 0.0333828, 0.033008, 0.032926, 0.0325728, 0.0306828", \
            "0.0558156, 0.0425736, 0.040109, 0.0379307, 0.0362167, 0.034884, 0.0329832" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "-0.00892391, -0.00488952, -0.00475533, -0.00467124, -0.00461138, -0.0045772, -0.00456575", \
            "-0.0103559, -0.00572329, -0.0052015, -0.0048476, -0.00461361, -0.0044607, -0.00435629", \
            "-0.0101411, -0.00644718, -0.00572506, -0.00519279, -0.00482397, -0.00457882, -0.00441459", \
            "-0.00896697, -0.00725238, -0.00643644, -0.00573168, -0.00519161, -0.00481142, -0.0045528", \
            "-0.00581316, -0.00731401, -0.00682599, -0.00620228, -0.00559787, -0.00510891, -0.00474988", \
            "0.00143046, -0.00471558, -0.00528782, -0.0054609, -0.00532402, -0.00504599, -0.00475881", \
            "0.0170186, 0.00429177, 0.00178395, -0.000349501, -0.00192699, -0.00291413, -0.00345598" \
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
