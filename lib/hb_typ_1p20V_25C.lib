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
            "0.0297564, 0.105909, 0.156232, 0.238819, 0.376641, 0.606026, 0.988101", \
            "0.050041, 0.131054, 0.181782, 0.264962, 0.403364, 0.633234, 1.01572", \
            "0.060524, 0.158587, 0.208824, 0.29185, 0.43033, 0.660375, 1.04305", \
            "0.0745161, 0.206607, 0.264938, 0.347537, 0.485541, 0.715444, 1.09817", \
            "0.0926103, 0.270082, 0.350424, 0.456173, 0.598937, 0.82772, 1.20978", \
            "0.114622, 0.351147, 0.46084, 0.607341, 0.801648, 1.05651, 1.43634", \
            "0.139298, 0.454291, 0.601204, 0.800125, 1.06898, 1.42383, 1.8874" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0213865, 0.12183, 0.191137, 0.305601, 0.49718, 0.816441, 1.34852", \
            "0.0366871, 0.121656, 0.191045, 0.305589, 0.497179, 0.816442, 1.34853", \
            "0.0481804, 0.130839, 0.19309, 0.305512, 0.497177, 0.816443, 1.34853", \
            "0.0670126, 0.165096, 0.216825, 0.314899, 0.497253, 0.816442, 1.34852", \
            "0.0977359, 0.227703, 0.287454, 0.371977, 0.527877, 0.821054, 1.34853", \
            "0.148767, 0.321799, 0.402185, 0.509627, 0.656916, 0.903853, 1.37302", \
            "0.236575, 0.466295, 0.574199, 0.72035, 0.916831, 1.18046, 1.57714" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0240613, 0.0739928, 0.106708, 0.160447, 0.250178, 0.399554, 0.648378", \
            "0.0442758, 0.103468, 0.136561, 0.190714, 0.280805, 0.430476, 0.679574", \
            "0.055149, 0.133232, 0.167006, 0.221125, 0.311292, 0.461072, 0.710273", \
            "0.0697065, 0.178211, 0.224009, 0.283284, 0.373172, 0.522864, 0.772078", \
            "0.0882891, 0.239491, 0.304669, 0.388679, 0.497524, 0.648006, 0.896718", \
            "0.11058, 0.320072, 0.412141, 0.532263, 0.688177, 0.88774, 1.1484", \
            "0.13511, 0.423599, 0.552104, 0.721406, 0.944205, 1.23155, 1.59823" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0126272, 0.0748279, 0.118055, 0.189533, 0.309209, 0.508668, 0.841092", \
            "0.026435, 0.0765453, 0.11805, 0.189531, 0.309209, 0.508671, 0.841096", \
            "0.0380932, 0.0892322, 0.124314, 0.190284, 0.309209, 0.50867, 0.841099", \
            "0.0571308, 0.124646, 0.154841, 0.208626, 0.314075, 0.508667, 0.841094", \
            "0.0882415, 0.183339, 0.223596, 0.277362, 0.361377, 0.527737, 0.841731", \
            "0.13981, 0.275129, 0.33229, 0.406304, 0.504051, 0.641247, 0.901667", \
            "0.228204, 0.420526, 0.502, 0.607767, 0.74537, 0.923519, 1.16118" \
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
            "0.0848299, 0.158699, 0.208429, 0.290601, 0.428154, 0.657371, 1.03933", \
            "0.119596, 0.193496, 0.243239, 0.325451, 0.463023, 0.692295, 1.0744", \
            "0.150366, 0.224893, 0.274647, 0.356838, 0.494415, 0.723715, 1.10582", \
            "0.195546, 0.273494, 0.323341, 0.405557, 0.543132, 0.772469, 1.15458", \
            "0.25542, 0.341358, 0.391626, 0.47398, 0.611664, 0.84102, 1.22313", \
            "0.327745, 0.429609, 0.481827, 0.564674, 0.702447, 0.931923, 1.31415", \
            "0.405586, 0.534276, 0.592637, 0.67855, 0.817022, 1.04667, 1.42899" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264055, 0.122489, 0.191315, 0.30562, 0.497177, 0.816438, 1.34852", \
            "0.0264852, 0.122499, 0.191318, 0.305621, 0.497178, 0.816439, 1.34852", \
            "0.0278362, 0.122631, 0.19135, 0.305628, 0.497179, 0.816442, 1.34853", \
            "0.032436, 0.123895, 0.191827, 0.30573, 0.497185, 0.816441, 1.34852", \
            "0.041117, 0.127849, 0.193769, 0.306387, 0.497402, 0.816518, 1.34853", \
            "0.0556143, 0.138192, 0.200027, 0.308987, 0.498076, 0.816793, 1.34873", \
            "0.0782822, 0.160407, 0.216946, 0.318767, 0.501634, 0.817598, 1.34911" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0259391, 0.0725472, 0.104913, 0.158422, 0.248012, 0.397302, 0.646014", \
            "0.0503416, 0.102645, 0.135054, 0.188598, 0.278219, 0.427566, 0.676466", \
            "0.063519, 0.130014, 0.163379, 0.217029, 0.306712, 0.456098, 0.705021", \
            "0.0769617, 0.172779, 0.214916, 0.273484, 0.363527, 0.513091, 0.76212", \
            "0.0797466, 0.230241, 0.290238, 0.368123, 0.474, 0.626611, 0.876122", \
            "0.0426075, 0.290587, 0.383986, 0.499284, 0.645623, 0.837451, 1.10228", \
            "-0.105931, 0.31304, 0.465768, 0.649393, 0.872588, 1.14691, 1.49688" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0128353, 0.0748391, 0.118062, 0.189538, 0.309211, 0.50867, 0.841099", \
            "0.0206131, 0.0761141, 0.118123, 0.189536, 0.309212, 0.508666, 0.841097", \
            "0.0301755, 0.0844651, 0.122612, 0.190369, 0.309214, 0.508671, 0.841094", \
            "0.0488275, 0.110466, 0.144372, 0.203654, 0.313414, 0.508666, 0.841101", \
            "0.0838112, 0.161933, 0.199052, 0.255171, 0.348525, 0.524103, 0.842335", \
            "0.148338, 0.257046, 0.302159, 0.365168, 0.45995, 0.610373, 0.888911", \
            "0.26683, 0.427966, 0.489377, 0.568931, 0.678663, 0.839615, 1.09048" \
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
            "0.0157084, 0.0437149, 0.062277, 0.092828, 0.143878, 0.228866, 0.370494", \
            "-0.0103268, 0.0205758, 0.0396386, 0.0715289, 0.122666, 0.207172, 0.348411", \
            "-0.0334964, 0.00112329, 0.0205287, 0.0508427, 0.101931, 0.187145, 0.327653", \
            "-0.0813739, -0.040802, -0.0184201, 0.0143942, 0.0647181, 0.147345, 0.288146", \
            "-0.179139, -0.131483, -0.104628, -0.0655712, -0.00834544, 0.076856, 0.212425", \
            "-0.37646, -0.321434, -0.289365, -0.242211, -0.173048, -0.0729048, 0.0737203", \
            "-0.77284, -0.711028, -0.67354, -0.617422, -0.533918, -0.412136, -0.236238" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0157084, 0.0437149, 0.062277, 0.092828, 0.143878, 0.228866, 0.370494", \
            "-0.0103268, 0.0205758, 0.0396386, 0.0715289, 0.122666, 0.207172, 0.348411", \
            "-0.0334964, 0.00112329, 0.0205287, 0.0508427, 0.101931, 0.187145, 0.327653", \
            "-0.0813739, -0.040802, -0.0184201, 0.0143942, 0.0647181, 0.147345, 0.288146", \
            "-0.179139, -0.131483, -0.104628, -0.0655712, -0.00834544, 0.076856, 0.212425", \
            "-0.37646, -0.321434, -0.289365, -0.242211, -0.173048, -0.0729048, 0.0737203", \
            "-0.77284, -0.711028, -0.67354, -0.617422, -0.533918, -0.412136, -0.236238" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0769578, 0.113796, 0.135825, 0.170421, 0.227029, 0.320958, 0.477418", \
            "0.110426, 0.146548, 0.168546, 0.20315, 0.259788, 0.353807, 0.510475", \
            "0.139809, 0.175796, 0.197619, 0.232079, 0.288503, 0.382341, 0.538883", \
            "0.181602, 0.219718, 0.241276, 0.276016, 0.332245, 0.425527, 0.581691", \
            "0.237242, 0.280224, 0.302497, 0.336354, 0.392713, 0.485217, 0.640402", \
            "0.309041, 0.358078, 0.383353, 0.419006, 0.473655, 0.565588, 0.71892", \
            "0.402016, 0.457261, 0.486551, 0.527253, 0.584967, 0.673723, 0.824975" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0769578, 0.113796, 0.135825, 0.170421, 0.227029, 0.320958, 0.477418", \
            "0.110426, 0.146548, 0.168546, 0.20315, 0.259788, 0.353807, 0.510475", \
            "0.139809, 0.175796, 0.197619, 0.232079, 0.288503, 0.382341, 0.538883", \
            "0.181602, 0.219718, 0.241276, 0.276016, 0.332245, 0.425527, 0.581691", \
            "0.237242, 0.280224, 0.302497, 0.336354, 0.392713, 0.485217, 0.640402", \
            "0.309041, 0.358078, 0.383353, 0.419006, 0.473655, 0.565588, 0.71892", \
            "0.402016, 0.457261, 0.486551, 0.527253, 0.584967, 0.673723, 0.824975" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00933298, 0.0104855, 0.0106246, 0.0107173, 0.01077, 0.0108084, 0.0107976", \
            "0.00923251, 0.00979824, 0.010054, 0.0102977, 0.0104976, 0.0106416, 0.010734", \
            "0.00956002, 0.00966492, 0.00984528, 0.0100739, 0.0103056, 0.0104988, 0.0106404", \
            "0.0104196, 0.00991644, 0.00991008, 0.00999312, 0.0101532, 0.0103428, 0.0105156", \
            "0.0124297, 0.0110694, 0.010771, 0.0105395, 0.0104172, 0.010416, 0.0104952", \
            "0.0168296, 0.0141949, 0.0134488, 0.012704, 0.0120204, 0.0114792, 0.0111276", \
            "0.0260761, 0.0216614, 0.020178, 0.0185887, 0.0169464, 0.0153624, 0.013968" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00308173, -0.00188917, -0.0017676, -0.00168906, -0.00163469, -0.00161154, -0.00159928", \
            "-0.00337264, -0.00251542, -0.00223266, -0.00199361, -0.00181298, -0.00168858, -0.00160739", \
            "-0.00310027, -0.00272874, -0.0024729, -0.00220723, -0.00197501, -0.00179836, -0.00167563", \
            "-0.0022734, -0.00261512, -0.00252175, -0.00234604, -0.0021315, -0.00193021, -0.00177065", \
            "-0.000267424, -0.00159335, -0.00182467, -0.00195265, -0.00196182, -0.00188447, -0.00177541", \
            "0.00414665, 0.00145886, 0.000714894, 1.86816e-05, -0.000562146, -0.000969671, -0.00120943", \
            "0.0134161, 0.00896789, 0.00740683, 0.0057587, 0.00412366, 0.00263209, 0.00139435" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00676506;
      rise_capacitance : 0.00670923;
      rise_capacitance_range (0.00488246, 0.008536);
      fall_capacitance : 0.00682088;
      fall_capacitance_range (0.00511002, 0.00853175);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.0020934, -0.00209759, -0.00207654, -0.00205288, -0.00203248, -0.00201662, -0.0020067");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00233063, 0.00233041, 0.00232494, 0.00231678, 0.00230815, 0.00229879, 0.00228707");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00475083;
      rise_capacitance : 0.00489603;
      rise_capacitance_range (0.00470635, 0.00508572);
      fall_capacitance : 0.00460563;
      fall_capacitance_range (0.00455196, 0.00465929);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00405014, 0.0039566, 0.00397814, 0.00409609, 0.00436088, 0.00494503, 0.00622682");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00319338, 0.00306818, 0.00303001, 0.00301524, 0.00313526, 0.00355754, 0.00464141");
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
            "0.0278502, 0.0671349, 0.0928853, 0.134821, 0.204437, 0.319947, 0.51206", \
            "0.0471074, 0.0928429, 0.118276, 0.160422, 0.230582, 0.346717, 0.539421", \
            "0.0566714, 0.117545, 0.146295, 0.187746, 0.2576, 0.373742, 0.566607", \
            "0.0694828, 0.150791, 0.189938, 0.242249, 0.313671, 0.429168, 0.621791", \
            "0.0859898, 0.193875, 0.247195, 0.31928, 0.415769, 0.543131, 0.734468", \
            "0.105861, 0.249044, 0.320292, 0.418052, 0.551254, 0.728017, 0.959865", \
            "0.12775, 0.318062, 0.413093, 0.543721, 0.72345, 0.966537, 1.28945" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187544, 0.0693914, 0.104555, 0.16246, 0.259051, 0.419704, 0.687235", \
            "0.0343011, 0.0733322, 0.105031, 0.16215, 0.258947, 0.419681, 0.687234", \
            "0.0452878, 0.0902457, 0.116561, 0.166427, 0.258628, 0.419622, 0.687229", \
            "0.0633061, 0.122989, 0.152564, 0.194451, 0.273431, 0.421467, 0.687182", \
            "0.0929326, 0.171854, 0.210939, 0.264097, 0.337594, 0.462181, 0.698773", \
            "0.142445, 0.246777, 0.299147, 0.37098, 0.468494, 0.600496, 0.799913", \
            "0.228371, 0.366791, 0.436229, 0.53204, 0.664305, 0.842307, 1.07992" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228709, 0.0493392, 0.0662128, 0.093591, 0.13902, 0.21443, 0.339891", \
            "0.0419936, 0.0784243, 0.0955548, 0.123271, 0.169132, 0.244961, 0.370812", \
            "0.052052, 0.101415, 0.124021, 0.153759, 0.199527, 0.27541, 0.401375", \
            "0.0654694, 0.133557, 0.165232, 0.20678, 0.261244, 0.337348, 0.463174", \
            "0.0824719, 0.176487, 0.220995, 0.279992, 0.357429, 0.457294, 0.588542", \
            "0.10262, 0.232119, 0.294066, 0.376978, 0.487238, 0.630445, 0.814039", \
            "0.124379, 0.301597, 0.387383, 0.502778, 0.657458, 0.861001, 1.125" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0112846, 0.0427255, 0.0645456, 0.100612, 0.160984, 0.261608, 0.429307", \
            "0.0250612, 0.049307, 0.0673452, 0.100858, 0.160992, 0.261606, 0.429305", \
            "0.036197, 0.0669611, 0.0819396, 0.109556, 0.163175, 0.261616, 0.42929", \
            "0.0544396, 0.0969196, 0.116563, 0.14343, 0.18607, 0.270637, 0.429531", \
            "0.084394, 0.144513, 0.172111, 0.208499, 0.25727, 0.326517, 0.458731", \
            "0.134345, 0.219774, 0.258994, 0.31079, 0.378933, 0.46792, 0.58742", \
            "0.220684, 0.341461, 0.397418, 0.471138, 0.568384, 0.694735, 0.85795" \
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
            "0.11174, 0.154871, 0.181023, 0.222915, 0.292224, 0.407447, 0.599341", \
            "0.146888, 0.190027, 0.216183, 0.258082, 0.327428, 0.442711, 0.634759", \
            "0.181281, 0.224594, 0.250783, 0.29272, 0.362083, 0.477398, 0.669471", \
            "0.239535, 0.286234, 0.312863, 0.354977, 0.424372, 0.53965, 0.73183", \
            "0.320018, 0.375724, 0.404735, 0.448365, 0.51834, 0.633774, 0.825859", \
            "0.421916, 0.493426, 0.527199, 0.575198, 0.647583, 0.763668, 0.95597", \
            "0.539916, 0.635776, 0.67807, 0.734809, 0.814628, 0.934156, 1.12706" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298805, 0.0762315, 0.109124, 0.164832, 0.25989, 0.419857, 0.687242", \
            "0.0298924, 0.0762395, 0.109129, 0.164834, 0.25989, 0.419857, 0.687244", \
            "0.0302721, 0.0763724, 0.10921, 0.164876, 0.259905, 0.419861, 0.687245", \
            "0.0354604, 0.0791115, 0.110925, 0.165697, 0.260167, 0.419901, 0.687244", \
            "0.0466724, 0.0886927, 0.118526, 0.170577, 0.262417, 0.420535, 0.687323", \
            "0.0654066, 0.10731, 0.135215, 0.183336, 0.269968, 0.423591, 0.688055", \
            "0.0944751, 0.138324, 0.165888, 0.210897, 0.290163, 0.434541, 0.691738" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248356, 0.0484251, 0.0647531, 0.0917312, 0.136902, 0.212147, 0.337444", \
            "0.0483641, 0.0780589, 0.0946532, 0.12169, 0.166904, 0.242219, 0.367712", \
            "0.0606138, 0.100679, 0.120878, 0.149802, 0.195152, 0.270544, 0.396086", \
            "0.0723479, 0.132629, 0.160475, 0.198024, 0.250352, 0.326983, 0.452748", \
            "0.0720875, 0.169364, 0.211885, 0.266448, 0.337655, 0.432718, 0.565456", \
            "0.0295989, 0.192341, 0.261252, 0.347284, 0.454742, 0.589318, 0.763181", \
            "-0.128273, 0.149252, 0.264428, 0.406072, 0.579029, 0.787782, 1.04229" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115354, 0.0427438, 0.0645553, 0.100619, 0.160995, 0.261617, 0.429307", \
            "0.0193128, 0.0466927, 0.0664844, 0.100976, 0.160989, 0.26162, 0.429307", \
            "0.0286013, 0.0584204, 0.076007, 0.106891, 0.162882, 0.261622, 0.429306", \
            "0.0467315, 0.0828711, 0.101955, 0.130931, 0.179195, 0.268806, 0.429872", \
            "0.0807934, 0.129305, 0.15211, 0.184404, 0.233043, 0.31013, 0.452192", \
            "0.143787, 0.21385, 0.244363, 0.284636, 0.340573, 0.422654, 0.550431", \
            "0.259764, 0.365678, 0.409939, 0.465865, 0.538425, 0.636092, 0.776258" \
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
            "0.031346, 0.0583816, 0.0762249, 0.105338, 0.153731, 0.234122, 0.367872", \
            "0.0106004, 0.0375062, 0.0564727, 0.0877082, 0.135088, 0.214756, 0.34803", \
            "-0.00168462, 0.0247191, 0.0416206, 0.069821, 0.118795, 0.198711, 0.330632", \
            "-0.0268803, 0.00238427, 0.0199798, 0.0472368, 0.091711, 0.168236, 0.300229", \
            "-0.0795113, -0.0455989, -0.0254168, 0.00491368, 0.0512638, 0.124036, 0.246079", \
            "-0.187785, -0.14827, -0.124496, -0.0888739, -0.0353925, 0.0445582, 0.166907", \
            "-0.407709, -0.362377, -0.334491, -0.292346, -0.228895, -0.134867, 0.00420499" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031346, 0.0583816, 0.0762249, 0.105338, 0.153731, 0.234122, 0.367872", \
            "0.0106004, 0.0375062, 0.0564727, 0.0877082, 0.135088, 0.214756, 0.34803", \
            "-0.00168462, 0.0247191, 0.0416206, 0.069821, 0.118795, 0.198711, 0.330632", \
            "-0.0268803, 0.00238427, 0.0199798, 0.0472368, 0.091711, 0.168236, 0.300229", \
            "-0.0795113, -0.0455989, -0.0254168, 0.00491368, 0.0512638, 0.124036, 0.246079", \
            "-0.187785, -0.14827, -0.124496, -0.0888739, -0.0353925, 0.0445582, 0.166907", \
            "-0.407709, -0.362377, -0.334491, -0.292346, -0.228895, -0.134867, 0.00420499" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133179, 0.164351, 0.184603, 0.216964, 0.268835, 0.353201, 0.493124", \
            "0.167754, 0.198717, 0.218878, 0.251194, 0.30309, 0.387569, 0.527726", \
            "0.20251, 0.232744, 0.252534, 0.284492, 0.336092, 0.420336, 0.560337", \
            "0.267604, 0.296682, 0.315467, 0.346389, 0.397042, 0.480316, 0.619484", \
            "0.362938, 0.39319, 0.411307, 0.440419, 0.490051, 0.572058, 0.709165", \
            "0.492172, 0.525301, 0.544608, 0.573597, 0.619889, 0.699682, 0.834166", \
            "0.663562, 0.700064, 0.721529, 0.753201, 0.800562, 0.875289, 1.00544" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.133179, 0.164351, 0.184603, 0.216964, 0.268835, 0.353201, 0.493124", \
            "0.167754, 0.198717, 0.218878, 0.251194, 0.30309, 0.387569, 0.527726", \
            "0.20251, 0.232744, 0.252534, 0.284492, 0.336092, 0.420336, 0.560337", \
            "0.267604, 0.296682, 0.315467, 0.346389, 0.397042, 0.480316, 0.619484", \
            "0.362938, 0.39319, 0.411307, 0.440419, 0.490051, 0.572058, 0.709165", \
            "0.492172, 0.525301, 0.544608, 0.573597, 0.619889, 0.699682, 0.834166", \
            "0.663562, 0.700064, 0.721529, 0.753201, 0.800562, 0.875289, 1.00544" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183553, 0.0202723, 0.0206816, 0.0209897, 0.021192, 0.02133, 0.0213468", \
            "0.0183088, 0.018884, 0.0192788, 0.019768, 0.0202692, 0.0206976, 0.0210108", \
            "0.0190076, 0.0189304, 0.019091, 0.0193962, 0.0198264, 0.020292, 0.0207024", \
            "0.0207864, 0.0198954, 0.0197249, 0.0196582, 0.019758, 0.0200268, 0.0203904", \
            "0.0248846, 0.0228389, 0.0222115, 0.0215959, 0.021072, 0.0207408, 0.0206544", \
            "0.0337672, 0.0300694, 0.0287333, 0.0272772, 0.0257688, 0.0243396, 0.023142", \
            "0.0523279, 0.0465307, 0.0440944, 0.041262, 0.0381348, 0.034866, 0.0316344" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00630047, -0.00422075, -0.00383987, -0.00356664, -0.00337855, -0.00327403, -0.00321875", \
            "-0.00673402, -0.00572534, -0.00519479, -0.00462756, -0.00411366, -0.00371287, -0.00343001", \
            "-0.00613091, -0.00590095, -0.00556969, -0.00509944, -0.00456559, -0.00407309, -0.00368318", \
            "-0.00440812, -0.00515908, -0.00520546, -0.00508982, -0.00479275, -0.00438192, -0.00396533", \
            "-0.000318163, -0.00236284, -0.00294804, -0.0034595, -0.00380102, -0.00390409, -0.00380202", \
            "0.00858601, 0.00485507, 0.00346951, 0.00199475, 0.000546499, -0.000715782, -0.00165906", \
            "0.0271837, 0.0214523, 0.0189439, 0.015972, 0.0127018, 0.00939419, 0.00628721" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0130522;
      rise_capacitance : 0.0129637;
      rise_capacitance_range (0.00926767, 0.0166597);
      fall_capacitance : 0.0131407;
      fall_capacitance_range (0.00962808, 0.0166533);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00439482, -0.0044129, -0.00439654, -0.00437875, -0.00436769, -0.00436691, -0.00438181");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00463904, 0.00463856, 0.00463612, 0.00462994, 0.00462199, 0.00461056, 0.00459245");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00752823;
      rise_capacitance : 0.00782138;
      rise_capacitance_range (0.00744271, 0.00820006);
      fall_capacitance : 0.00723507;
      fall_capacitance_range (0.00713077, 0.00733938);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0087233, 0.00861811, 0.00860366, 0.00866831, 0.00892685, 0.00947806, 0.0106784");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00397786, 0.00384649, 0.00381152, 0.00379103, 0.00382115, 0.00411862, 0.0050217");
        }
      }
    }
  }
  cell (hb_tinv_8) {
    area : 38.1024;
    cell_footprint : "hb_tinv_8";
    cell_leakage_power : 554.509;
    leakage_power () {
      value : 239.54;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 216.595;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 725.777;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 309.305;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 145.635;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 1036.72;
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
            "0.0278105, 0.0480222, 0.0612265, 0.0824864, 0.117556, 0.175675, 0.272288", \
            "0.0469461, 0.0738849, 0.0873894, 0.108215, 0.143315, 0.201874, 0.299164", \
            "0.0563215, 0.0918925, 0.110419, 0.135848, 0.171113, 0.229164, 0.326333", \
            "0.0688968, 0.115914, 0.141014, 0.175692, 0.222931, 0.285987, 0.382155", \
            "0.0851098, 0.147115, 0.180606, 0.227613, 0.292634, 0.379862, 0.495209", \
            "0.104598, 0.18681, 0.231294, 0.293942, 0.381615, 0.50145, 0.661695", \
            "0.125996, 0.235001, 0.294283, 0.377838, 0.494852, 0.655787, 0.874672" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180942, 0.0430742, 0.0606208, 0.0897786, 0.138675, 0.220038, 0.355121", \
            "0.0337979, 0.0526564, 0.0660782, 0.0913294, 0.138241, 0.219748, 0.354996", \
            "0.0447062, 0.0709725, 0.0846589, 0.105129, 0.145221, 0.220289, 0.354732", \
            "0.0625845, 0.0969753, 0.115379, 0.141228, 0.177126, 0.24015, 0.359917", \
            "0.0920361, 0.137189, 0.16181, 0.196303, 0.24404, 0.309834, 0.409815", \
            "0.141312, 0.201047, 0.233531, 0.279513, 0.344027, 0.431839, 0.550273", \
            "0.226965, 0.305965, 0.349227, 0.410267, 0.495968, 0.614396, 0.775148" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0230005, 0.0370978, 0.0460238, 0.0602209, 0.0834216, 0.1216, 0.184858", \
            "0.0419617, 0.0635863, 0.0745738, 0.089408, 0.112901, 0.151547, 0.215321", \
            "0.0518785, 0.0810753, 0.0960205, 0.116235, 0.143337, 0.18192, 0.245719", \
            "0.0651082, 0.105069, 0.125827, 0.154114, 0.192033, 0.241678, 0.307715", \
            "0.0818621, 0.136751, 0.16552, 0.205092, 0.258754, 0.329413, 0.420879", \
            "0.101656, 0.176984, 0.21674, 0.27167, 0.346756, 0.446879, 0.577877", \
            "0.122963, 0.225506, 0.280204, 0.356135, 0.460408, 0.600342, 0.785532" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111078, 0.0269962, 0.0379992, 0.056187, 0.0866185, 0.137316, 0.2218", \
            "0.0248422, 0.0384902, 0.045751, 0.0601127, 0.087462, 0.137307, 0.221807", \
            "0.0358924, 0.053907, 0.0632892, 0.0763489, 0.0982533, 0.141398, 0.221827", \
            "0.0539993, 0.0791733, 0.0919861, 0.109463, 0.133542, 0.168413, 0.235764", \
            "0.0837414, 0.119348, 0.137484, 0.162146, 0.195292, 0.239364, 0.299235", \
            "0.133419, 0.184003, 0.209758, 0.244742, 0.291913, 0.354067, 0.435195", \
            "0.219421, 0.290366, 0.327104, 0.377038, 0.44415, 0.53267, 0.648265" \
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
            "0.163354, 0.193413, 0.210324, 0.235529, 0.273941, 0.334086, 0.431334", \
            "0.198563, 0.228622, 0.245564, 0.270745, 0.309214, 0.369416, 0.466813", \
            "0.233734, 0.263886, 0.280849, 0.306021, 0.344462, 0.404699, 0.502114", \
            "0.302514, 0.333247, 0.350325, 0.375663, 0.41419, 0.474441, 0.571968", \
            "0.411138, 0.44891, 0.468459, 0.49617, 0.536729, 0.59809, 0.695917", \
            "0.555685, 0.606121, 0.631022, 0.664796, 0.711589, 0.778342, 0.879086", \
            "0.734076, 0.803733, 0.837121, 0.881096, 0.939274, 1.0174, 1.12711" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0409161, 0.0649922, 0.0810207, 0.107328, 0.151829, 0.22803, 0.358705", \
            "0.0409188, 0.0649943, 0.0810226, 0.107332, 0.151819, 0.228028, 0.358696", \
            "0.0409535, 0.0650162, 0.0810522, 0.107348, 0.151831, 0.22803, 0.358706", \
            "0.0426577, 0.065968, 0.0817713, 0.107865, 0.152163, 0.228203, 0.35878", \
            "0.0561953, 0.0779617, 0.0925837, 0.116777, 0.158488, 0.231804, 0.360247", \
            "0.0799386, 0.10207, 0.116581, 0.139863, 0.178951, 0.2471, 0.369033", \
            "0.117525, 0.140818, 0.156021, 0.179719, 0.217688, 0.28109, 0.393274" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024755, 0.0367149, 0.0449605, 0.058564, 0.0813164, 0.119176, 0.182175", \
            "0.0479901, 0.0646145, 0.0741359, 0.0882957, 0.111129, 0.149077, 0.212286", \
            "0.0599783, 0.0831265, 0.0955638, 0.113244, 0.138803, 0.177164, 0.240466", \
            "0.0712449, 0.106943, 0.125179, 0.149966, 0.183789, 0.230332, 0.296563", \
            "0.070155, 0.128595, 0.157581, 0.195892, 0.245938, 0.310715, 0.39628", \
            "0.026219, 0.124859, 0.172873, 0.235364, 0.315118, 0.414532, 0.538487", \
            "-0.134168, 0.0349861, 0.116344, 0.221204, 0.353244, 0.51467, 0.709778" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113843, 0.0270248, 0.0380245, 0.0562007, 0.0866159, 0.137307, 0.221792", \
            "0.0190891, 0.0333772, 0.0425968, 0.0587976, 0.0874241, 0.137326, 0.221802", \
            "0.0282948, 0.0446706, 0.0544052, 0.0693671, 0.0946059, 0.140505, 0.222062", \
            "0.0463108, 0.0670093, 0.0782974, 0.0947913, 0.119871, 0.159671, 0.232454", \
            "0.0801929, 0.108924, 0.123539, 0.14365, 0.172172, 0.214267, 0.279599", \
            "0.142872, 0.185111, 0.205826, 0.233199, 0.26964, 0.319271, 0.39071", \
            "0.258348, 0.32277, 0.353755, 0.39385, 0.44531, 0.511299, 0.59875" \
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
            "0.0619489, 0.0894166, 0.107414, 0.13642, 0.18412, 0.26279, 0.393254", \
            "0.042121, 0.072751, 0.0914372, 0.118941, 0.16553, 0.243546, 0.373687", \
            "0.0341297, 0.0585446, 0.0759079, 0.10556, 0.155413, 0.230905, 0.358981", \
            "0.0263702, 0.0499702, 0.065458, 0.090786, 0.134254, 0.210342, 0.337768", \
            "0.0106481, 0.0367955, 0.0533204, 0.0790526, 0.120035, 0.187489, 0.304696", \
            "-0.0247537, 0.0056724, 0.0247395, 0.0539732, 0.0989759, 0.168269, 0.278225", \
            "-0.1015, -0.0658385, -0.0433534, -0.00891115, 0.0437104, 0.122935, 0.242508" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0619489, 0.0894166, 0.107414, 0.13642, 0.18412, 0.26279, 0.393254", \
            "0.042121, 0.072751, 0.0914372, 0.118941, 0.16553, 0.243546, 0.373687", \
            "0.0341297, 0.0585446, 0.0759079, 0.10556, 0.155413, 0.230905, 0.358981", \
            "0.0263702, 0.0499702, 0.065458, 0.090786, 0.134254, 0.210342, 0.337768", \
            "0.0106481, 0.0367955, 0.0533204, 0.0790526, 0.120035, 0.187489, 0.304696", \
            "-0.0247537, 0.0056724, 0.0247395, 0.0539732, 0.0989759, 0.168269, 0.278225", \
            "-0.1015, -0.0658385, -0.0433534, -0.00891115, 0.0437104, 0.122935, 0.242508" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.256185, 0.282051, 0.299732, 0.329322, 0.378974, 0.460054, 0.592777", \
            "0.291247, 0.317177, 0.334921, 0.364587, 0.414351, 0.495617, 0.628654", \
            "0.32621, 0.352127, 0.369839, 0.399423, 0.44903, 0.530111, 0.662986", \
            "0.396943, 0.422704, 0.440213, 0.469398, 0.518377, 0.598667, 0.73071", \
            "0.534396, 0.558994, 0.575481, 0.603001, 0.649806, 0.727583, 0.856772", \
            "0.742338, 0.767308, 0.7833, 0.80878, 0.851694, 0.926172, 1.05169", \
            "1.02813, 1.05478, 1.07157, 1.09758, 1.13855, 1.20618, 1.3255" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.256185, 0.282051, 0.299732, 0.329322, 0.378974, 0.460054, 0.592777", \
            "0.291247, 0.317177, 0.334921, 0.364587, 0.414351, 0.495617, 0.628654", \
            "0.32621, 0.352127, 0.369839, 0.399423, 0.44903, 0.530111, 0.662986", \
            "0.396943, 0.422704, 0.440213, 0.469398, 0.518377, 0.598667, 0.73071", \
            "0.534396, 0.558994, 0.575481, 0.603001, 0.649806, 0.727583, 0.856772", \
            "0.742338, 0.767308, 0.7833, 0.80878, 0.851694, 0.926172, 1.05169", \
            "1.02813, 1.05478, 1.07157, 1.09758, 1.13855, 1.20618, 1.3255" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0375144, 0.0402724, 0.0412313, 0.0421116, 0.042798, 0.0432828, 0.0434784", \
            "0.0375041, 0.0380407, 0.0384949, 0.0392088, 0.040158, 0.0411912, 0.042114", \
            "0.0389237, 0.038658, 0.0387191, 0.0389676, 0.0394956, 0.0403044, 0.0412488", \
            "0.042509, 0.0412376, 0.0408251, 0.0404592, 0.040254, 0.0403452, 0.0407964", \
            "0.0507378, 0.0480347, 0.0469554, 0.04575, 0.0445056, 0.0433872, 0.0425904", \
            "0.0685168, 0.0638915, 0.0617947, 0.0592848, 0.0564516, 0.0534636, 0.0505392", \
            "0.105611, 0.0987132, 0.0952404, 0.0907752, 0.0853752, 0.0793152, 0.0728748" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0128096, -0.00969809, -0.00872815, -0.00789175, -0.00725515, -0.00683819, -0.00660188", \
            "-0.01362, -0.0125684, -0.0118362, -0.0108364, -0.00967957, -0.00857389, -0.00767149", \
            "-0.0123859, -0.0123438, -0.0120586, -0.0114954, -0.0106166, -0.00954373, -0.00848789", \
            "-0.00890676, -0.0100636, -0.0103638, -0.0105236, -0.0103995, -0.00990133, -0.00910964", \
            "-0.000700144, -0.00340468, -0.0044812, -0.0056326, -0.00671604, -0.00752098, -0.00787188", \
            "0.017113, 0.0125188, 0.0103665, 0.00776387, 0.00486227, 0.00193288, -0.000731142", \
            "0.054272, 0.0475366, 0.044063, 0.0395062, 0.0338722, 0.0275105, 0.0209028" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0260214;
      rise_capacitance : 0.0259101;
      rise_capacitance_range (0.0181386, 0.0336816);
      fall_capacitance : 0.0261327;
      fall_capacitance_range (0.0185916, 0.0336738);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00918928, -0.00925364, -0.00927193, -0.00928638, -0.00930229, -0.00933329, -0.00939445");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00929645, 0.00928961, 0.0092872, 0.00927541, 0.00925915, 0.00923507, 0.00919777");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0130755;
      rise_capacitance : 0.0136694;
      rise_capacitance_range (0.0129128, 0.0144261);
      fall_capacitance : 0.0124815;
      fall_capacitance_range (0.0122861, 0.0126769);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0181545, 0.0180442, 0.0180243, 0.0180361, 0.0181843, 0.0187114, 0.0198285");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00542318, 0.00525745, 0.00521317, 0.0051893, 0.00521917, 0.00535849, 0.00602576");
        }
      }
    }
  }
}
