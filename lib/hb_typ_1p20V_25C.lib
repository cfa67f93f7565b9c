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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298114, 0.105917, 0.156236, 0.238826, 0.376654, 0.60605, 0.988142", \
            "0.0500421, 0.13104, 0.181761, 0.264944, 0.403354, 0.633234, 1.01574", \
            "0.0605166, 0.158591, 0.208811, 0.291837, 0.430324, 0.66038, 1.04307", \
            "0.0744938, 0.206605, 0.264941, 0.347532, 0.485541, 0.715454, 1.0982", \
            "0.0925577, 0.270076, 0.350423, 0.456177, 0.59894, 0.827732, 1.20981", \
            "0.114542, 0.351129, 0.460832, 0.607341, 0.801654, 1.05652, 1.43636", \
            "0.139182, 0.454257, 0.601184, 0.800117, 1.06899, 1.42385, 1.88743" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0213878, 0.121776, 0.19111, 0.305596, 0.497191, 0.816466, 1.34857", \
            "0.0366836, 0.121615, 0.191006, 0.305579, 0.497189, 0.816468, 1.34857", \
            "0.0481687, 0.130811, 0.193065, 0.305492, 0.497184, 0.816468, 1.34857", \
            "0.0669929, 0.165086, 0.216811, 0.314889, 0.497254, 0.816467, 1.34857", \
            "0.0976962, 0.227698, 0.287449, 0.371973, 0.52788, 0.821073, 1.34857", \
            "0.148712, 0.321793, 0.402183, 0.509628, 0.656922, 0.903871, 1.37306", \
            "0.2365, 0.466282, 0.574195, 0.720354, 0.91684, 1.18048, 1.57718" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0237798, 0.0730144, 0.105656, 0.159383, 0.249127, 0.39852, 0.647359", \
            "0.0441992, 0.102884, 0.135827, 0.18994, 0.28004, 0.429728, 0.678848", \
            "0.055081, 0.13292, 0.16647, 0.220478, 0.310645, 0.460441, 0.709664", \
            "0.0696272, 0.178042, 0.223746, 0.282838, 0.372619, 0.522325, 0.771562", \
            "0.0881946, 0.239387, 0.304528, 0.388465, 0.497169, 0.647523, 0.896258", \
            "0.110459, 0.31999, 0.412049, 0.532146, 0.688006, 0.887461, 1.14796", \
            "0.134954, 0.423518, 0.552028, 0.721328, 0.944111, 1.23142, 1.59802" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122067, 0.0745899, 0.118043, 0.18974, 0.309567, 0.5091, 0.841571", \
            "0.0263, 0.0761434, 0.117815, 0.189643, 0.30954, 0.509098, 0.84157", \
            "0.037991, 0.0889021, 0.124048, 0.190214, 0.309463, 0.50909, 0.841575", \
            "0.0570501, 0.124458, 0.154617, 0.20848, 0.314106, 0.508993, 0.841569", \
            "0.0881702, 0.183226, 0.223461, 0.277215, 0.361311, 0.527823, 0.842061", \
            "0.139747, 0.275046, 0.332198, 0.406201, 0.503949, 0.641219, 0.901785", \
            "0.228142, 0.420448, 0.501926, 0.607693, 0.745293, 0.923449, 1.16115" \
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
            "0.09469, 0.170069, 0.220013, 0.302243, 0.439809, 0.669037, 1.05101", \
            "0.129783, 0.205181, 0.255128, 0.337369, 0.474959, 0.704243, 1.08636", \
            "0.162587, 0.238406, 0.288359, 0.370603, 0.508196, 0.73748, 1.1196", \
            "0.212999, 0.292433, 0.342504, 0.424785, 0.562385, 0.791678, 1.17381", \
            "0.280816, 0.369259, 0.420072, 0.502593, 0.640298, 0.869603, 1.25174", \
            "0.364174, 0.47059, 0.524193, 0.607632, 0.745493, 0.974957, 1.35716", \
            "0.456222, 0.5931, 0.654289, 0.742206, 0.881129, 1.11077, 1.49312" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0275958, 0.123462, 0.191913, 0.305877, 0.49723, 0.816466, 1.34857", \
            "0.0276334, 0.123463, 0.191913, 0.305878, 0.497231, 0.816468, 1.34857", \
            "0.0284482, 0.123563, 0.191943, 0.305885, 0.497233, 0.816469, 1.34857", \
            "0.0331508, 0.124947, 0.192485, 0.305999, 0.497244, 0.816467, 1.34857", \
            "0.0422569, 0.12989, 0.195167, 0.307023, 0.4975, 0.816522, 1.34857", \
            "0.057727, 0.142455, 0.203309, 0.310835, 0.498576, 0.81681, 1.34875", \
            "0.0819234, 0.16888, 0.224504, 0.323846, 0.503697, 0.817849, 1.34911" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.153821, 0.208483, 0.241606, 0.29541, 0.385085, 0.53442, 0.783215", \
            "0.188616, 0.243285, 0.276414, 0.33023, 0.41993, 0.569327, 0.818293", \
            "0.221994, 0.276673, 0.309804, 0.363621, 0.453322, 0.602721, 0.851684", \
            "0.277076, 0.331963, 0.36511, 0.418934, 0.508637, 0.658037, 0.907006", \
            "0.354962, 0.410556, 0.443769, 0.497624, 0.587338, 0.736741, 0.985717", \
            "0.456635, 0.514168, 0.547577, 0.601505, 0.691241, 0.840653, 1.08962", \
            "0.578324, 0.640083, 0.674013, 0.728199, 0.818014, 0.967439, 1.21641" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0210518, 0.0791003, 0.120637, 0.190814, 0.309829, 0.509126, 0.841572", \
            "0.0210565, 0.0791031, 0.120639, 0.190819, 0.309826, 0.509125, 0.841576", \
            "0.0210789, 0.0791082, 0.120643, 0.190816, 0.309828, 0.509121, 0.841567", \
            "0.0213853, 0.0792131, 0.120692, 0.190841, 0.309834, 0.509124, 0.841569", \
            "0.0222824, 0.0795721, 0.120909, 0.190937, 0.309866, 0.50913, 0.841571", \
            "0.0244969, 0.0806076, 0.12153, 0.191226, 0.309945, 0.509141, 0.841571", \
            "0.0288275, 0.0831096, 0.12316, 0.19207, 0.310268, 0.509219, 0.841584" \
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
            "0.15021, 0.18062, 0.199408, 0.229849, 0.280769, 0.365611, 0.506951", \
            "0.184539, 0.214935, 0.233725, 0.264174, 0.315123, 0.400041, 0.541541", \
            "0.219485, 0.249849, 0.268631, 0.299075, 0.350031, 0.434971, 0.57652", \
            "0.286057, 0.316108, 0.334849, 0.365203, 0.416097, 0.501009, 0.642519", \
            "0.384904, 0.414228, 0.433168, 0.463309, 0.513954, 0.598703, 0.740152", \
            "0.51893, 0.547414, 0.566509, 0.596633, 0.646777, 0.73117, 0.872358", \
            "0.697433, 0.726361, 0.744403, 0.774849, 0.824471, 0.908133, 1.04891" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15021, 0.18062, 0.199408, 0.229849, 0.280769, 0.365611, 0.506951", \
            "0.184539, 0.214935, 0.233725, 0.264174, 0.315123, 0.400041, 0.541541", \
            "0.219485, 0.249849, 0.268631, 0.299075, 0.350031, 0.434971, 0.57652", \
            "0.286057, 0.316108, 0.334849, 0.365203, 0.416097, 0.501009, 0.642519", \
            "0.384904, 0.414228, 0.433168, 0.463309, 0.513954, 0.598703, 0.740152", \
            "0.51893, 0.547414, 0.566509, 0.596633, 0.646777, 0.73117, 0.872358", \
            "0.697433, 0.726361, 0.744403, 0.774849, 0.824471, 0.908133, 1.04891" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0836026, 0.120768, 0.142804, 0.177687, 0.234926, 0.328962, 0.485406", \
            "0.117425, 0.153973, 0.175935, 0.210792, 0.26804, 0.362137, 0.518735", \
            "0.148863, 0.184917, 0.206568, 0.241195, 0.298239, 0.392185, 0.548667", \
            "0.194886, 0.233846, 0.255334, 0.289817, 0.346443, 0.439954, 0.596014", \
            "0.256642, 0.300867, 0.323706, 0.357701, 0.41356, 0.506782, 0.661847", \
            "0.33645, 0.386966, 0.413136, 0.449948, 0.505066, 0.596427, 0.750379", \
            "0.43957, 0.496369, 0.526705, 0.568978, 0.628761, 0.718374, 0.869338" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0836026, 0.120768, 0.142804, 0.177687, 0.234926, 0.328962, 0.485406", \
            "0.117425, 0.153973, 0.175935, 0.210792, 0.26804, 0.362137, 0.518735", \
            "0.148863, 0.184917, 0.206568, 0.241195, 0.298239, 0.392185, 0.548667", \
            "0.194886, 0.233846, 0.255334, 0.289817, 0.346443, 0.439954, 0.596014", \
            "0.256642, 0.300867, 0.323706, 0.357701, 0.41356, 0.506782, 0.661847", \
            "0.33645, 0.386966, 0.413136, 0.449948, 0.505066, 0.596427, 0.750379", \
            "0.43957, 0.496369, 0.526705, 0.568978, 0.628761, 0.718374, 0.869338" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00933553, 0.0104905, 0.0106295, 0.0107221, 0.0107748, 0.010812, 0.0108012", \
            "0.00923112, 0.0097968, 0.0100526, 0.0102967, 0.0104964, 0.0106404, 0.010734", \
            "0.00955826, 0.00966384, 0.00984396, 0.0100727, 0.0103044, 0.0104988, 0.0106404", \
            "0.0104172, 0.00991512, 0.00990924, 0.00999192, 0.010152, 0.0103416, 0.0105144", \
            "0.0124262, 0.0110678, 0.0107699, 0.0105386, 0.0104172, 0.0104148, 0.0104952", \
            "0.0168258, 0.0141929, 0.0134472, 0.0127027, 0.0120192, 0.011478, 0.0111276", \
            "0.0260723, 0.0216586, 0.0201757, 0.018587, 0.0169452, 0.0153612, 0.0139668" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00308279, -0.0018907, -0.00176916, -0.00169048, -0.00163586, -0.00161136, -0.0015972", \
            "-0.00337399, -0.00251618, -0.00223334, -0.0019942, -0.00181344, -0.00168876, -0.00160702", \
            "-0.00310153, -0.0027297, -0.00247376, -0.00220798, -0.0019756, -0.00179868, -0.0016756", \
            "-0.00227428, -0.00261605, -0.00252266, -0.00234684, -0.00213216, -0.00193066, -0.00177073", \
            "-0.000267672, -0.00159419, -0.00182558, -0.0019535, -0.00196249, -0.00188494, -0.00177554", \
            "0.00414704, 0.00145811, 0.000714162, 1.79645e-05, -0.000562861, -0.000970111, -0.00120954", \
            "0.0134171, 0.00896741, 0.0074062, 0.00575804, 0.00412304, 0.00263149, 0.0013942" \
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02944, 0.0688773, 0.0946501, 0.136602, 0.206235, 0.321769, 0.513907", \
            "0.0493956, 0.0943544, 0.11984, 0.162029, 0.232239, 0.348428, 0.541183", \
            "0.0594513, 0.119305, 0.147787, 0.189291, 0.259193, 0.375397, 0.568331", \
            "0.0728967, 0.152941, 0.191816, 0.243898, 0.315205, 0.430758, 0.623457", \
            "0.0902747, 0.196544, 0.249525, 0.321295, 0.41751, 0.544661, 0.736058", \
            "0.111349, 0.252378, 0.323191, 0.420562, 0.553414, 0.729871, 0.961487", \
            "0.134806, 0.32231, 0.416749, 0.546858, 0.726143, 0.96885, 1.29144" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200934, 0.0706534, 0.105794, 0.163695, 0.260317, 0.420997, 0.688562", \
            "0.0356959, 0.0743336, 0.106147, 0.163404, 0.260202, 0.420978, 0.688559", \
            "0.0469796, 0.0910722, 0.117504, 0.167506, 0.259904, 0.42091, 0.688552", \
            "0.0654592, 0.124203, 0.153603, 0.195355, 0.274474, 0.422664, 0.688495", \
            "0.0957088, 0.173463, 0.212276, 0.2652, 0.338491, 0.463189, 0.699953", \
            "0.146107, 0.248897, 0.300946, 0.37246, 0.469687, 0.601493, 0.800888", \
            "0.233123, 0.369586, 0.438594, 0.534016, 0.665934, 0.843622, 1.08101" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0236094, 0.0492722, 0.0658421, 0.0929179, 0.138125, 0.21346, 0.338927", \
            "0.0436858, 0.0790678, 0.095785, 0.123108, 0.168688, 0.244416, 0.370288", \
            "0.0542399, 0.102486, 0.124747, 0.15402, 0.199372, 0.275095, 0.401075", \
            "0.0683242, 0.135102, 0.166447, 0.207633, 0.26165, 0.337304, 0.463077", \
            "0.0862504, 0.178596, 0.222738, 0.281374, 0.358438, 0.457876, 0.588632", \
            "0.107655, 0.234949, 0.296434, 0.378923, 0.488789, 0.631613, 0.814808", \
            "0.131044, 0.305396, 0.390564, 0.50541, 0.659608, 0.86273, 1.12634" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115703, 0.0426467, 0.0645087, 0.100794, 0.161584, 0.262695, 0.430783", \
            "0.0256862, 0.0491073, 0.0670971, 0.100759, 0.161374, 0.262584, 0.430741", \
            "0.0371819, 0.067082, 0.0817876, 0.109396, 0.163312, 0.262356, 0.430658", \
            "0.0559231, 0.0974179, 0.116825, 0.143453, 0.186074, 0.271026, 0.430505", \
            "0.0865842, 0.14544, 0.172768, 0.208908, 0.257454, 0.326646, 0.459278", \
            "0.137508, 0.221222, 0.260116, 0.311607, 0.379479, 0.468255, 0.587664", \
            "0.225077, 0.343611, 0.399115, 0.472444, 0.569357, 0.695438, 0.858419" \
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
            "0.121917, 0.165854, 0.192403, 0.234677, 0.304309, 0.419671, 0.611602", \
            "0.157145, 0.201078, 0.227635, 0.269919, 0.339573, 0.454993, 0.647082", \
            "0.191925, 0.235987, 0.262591, 0.304887, 0.37455, 0.489974, 0.682075", \
            "0.253395, 0.300108, 0.327052, 0.369537, 0.439289, 0.55473, 0.746837", \
            "0.339939, 0.395589, 0.424976, 0.469045, 0.5395, 0.655116, 0.847253", \
            "0.450715, 0.522292, 0.556688, 0.605504, 0.67876, 0.795319, 0.987697", \
            "0.58066, 0.67711, 0.720542, 0.778718, 0.860305, 0.981187, 1.17446" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0322503, 0.0789277, 0.111798, 0.167325, 0.262, 0.421588, 0.688682", \
            "0.0322564, 0.0789309, 0.111798, 0.167323, 0.262003, 0.421585, 0.688685", \
            "0.0324747, 0.079013, 0.111853, 0.167353, 0.262012, 0.421589, 0.688688", \
            "0.0369507, 0.0812318, 0.113234, 0.168026, 0.262251, 0.421647, 0.688697", \
            "0.0482863, 0.0911069, 0.121172, 0.173252, 0.264743, 0.422388, 0.688788", \
            "0.0674447, 0.110595, 0.1389, 0.187218, 0.273396, 0.426182, 0.689791", \
            "0.0973037, 0.143429, 0.171642, 0.217273, 0.296193, 0.43913, 0.694488" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.226998, 0.264304, 0.284312, 0.314486, 0.361734, 0.43794, 0.563567", \
            "0.262036, 0.299344, 0.319372, 0.349544, 0.396819, 0.473081, 0.598869", \
            "0.296884, 0.334195, 0.354232, 0.384407, 0.431679, 0.507949, 0.633751", \
            "0.362326, 0.399691, 0.419819, 0.449931, 0.497218, 0.5735, 0.699314", \
            "0.463896, 0.501867, 0.522116, 0.552332, 0.599664, 0.675969, 0.801796", \
            "0.602626, 0.642323, 0.66289, 0.693387, 0.740914, 0.817312, 0.943163", \
            "0.778122, 0.821882, 0.843425, 0.874766, 0.922869, 0.99954, 1.12547" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285279, 0.0581672, 0.0780359, 0.111258, 0.168255, 0.265915, 0.431792", \
            "0.0285346, 0.0581649, 0.0780421, 0.111261, 0.168266, 0.265916, 0.431782", \
            "0.0285466, 0.0581737, 0.0780574, 0.111264, 0.168271, 0.265914, 0.431797", \
            "0.0286564, 0.0582401, 0.078109, 0.1113, 0.168283, 0.265926, 0.431798", \
            "0.0295645, 0.0588169, 0.0785558, 0.111615, 0.168468, 0.266015, 0.431821", \
            "0.0319962, 0.0605482, 0.0799416, 0.112613, 0.169065, 0.266305, 0.431908", \
            "0.037349, 0.0648086, 0.0835593, 0.115349, 0.170833, 0.267186, 0.432228" \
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
            "0.24684, 0.275009, 0.293108, 0.321715, 0.369375, 0.449156, 0.582394", \
            "0.281396, 0.309566, 0.327673, 0.35629, 0.403979, 0.483833, 0.617227", \
            "0.316324, 0.344487, 0.362592, 0.391209, 0.438894, 0.51875, 0.652166", \
            "0.386898, 0.415042, 0.433152, 0.461738, 0.509388, 0.589232, 0.722661", \
            "0.515356, 0.54288, 0.560949, 0.58937, 0.636645, 0.716171, 0.849371", \
            "0.699293, 0.725196, 0.743324, 0.77166, 0.818321, 0.89701, 1.02959", \
            "0.947332, 0.971545, 0.98872, 1.01733, 1.06335, 1.14088, 1.27217" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.24684, 0.275009, 0.293108, 0.321715, 0.369375, 0.449156, 0.582394", \
            "0.281396, 0.309566, 0.327673, 0.35629, 0.403979, 0.483833, 0.617227", \
            "0.316324, 0.344487, 0.362592, 0.391209, 0.438894, 0.51875, 0.652166", \
            "0.386898, 0.415042, 0.433152, 0.461738, 0.509388, 0.589232, 0.722661", \
            "0.515356, 0.54288, 0.560949, 0.58937, 0.636645, 0.716171, 0.849371", \
            "0.699293, 0.725196, 0.743324, 0.77166, 0.818321, 0.89701, 1.02959", \
            "0.947332, 0.971545, 0.98872, 1.01733, 1.06335, 1.14088, 1.27217" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142762, 0.173722, 0.193601, 0.225731, 0.277739, 0.362781, 0.502839", \
            "0.177306, 0.208078, 0.227859, 0.259907, 0.311883, 0.396964, 0.537164", \
            "0.212126, 0.242332, 0.261794, 0.293498, 0.34518, 0.430034, 0.570075", \
            "0.279185, 0.30812, 0.326655, 0.357248, 0.407901, 0.49178, 0.631035", \
            "0.379862, 0.410338, 0.428566, 0.457512, 0.506647, 0.588887, 0.726232", \
            "0.516871, 0.550363, 0.569964, 0.599314, 0.645629, 0.724579, 0.859608", \
            "0.698596, 0.735564, 0.757411, 0.789693, 0.837928, 0.912993, 1.04195" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142762, 0.173722, 0.193601, 0.225731, 0.277739, 0.362781, 0.502839", \
            "0.177306, 0.208078, 0.227859, 0.259907, 0.311883, 0.396964, 0.537164", \
            "0.212126, 0.242332, 0.261794, 0.293498, 0.34518, 0.430034, 0.570075", \
            "0.279185, 0.30812, 0.326655, 0.357248, 0.407901, 0.49178, 0.631035", \
            "0.379862, 0.410338, 0.428566, 0.457512, 0.506647, 0.588887, 0.726232", \
            "0.516871, 0.550363, 0.569964, 0.599314, 0.645629, 0.724579, 0.859608", \
            "0.698596, 0.735564, 0.757411, 0.789693, 0.837928, 0.912993, 1.04195" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0195052, 0.0214774, 0.0219014, 0.0222218, 0.022434, 0.0225756, 0.0225996", \
            "0.0193609, 0.0199892, 0.020405, 0.0209198, 0.0214464, 0.0218964, 0.0222264", \
            "0.0200329, 0.0200068, 0.0201858, 0.0205138, 0.02097, 0.0214632, 0.0218976", \
            "0.0217728, 0.0209452, 0.0207905, 0.0207431, 0.0208656, 0.0211632, 0.0215556", \
            "0.0258184, 0.0238594, 0.0232498, 0.0226518, 0.0221472, 0.02184, 0.0217812", \
            "0.0346402, 0.0310507, 0.0297394, 0.0283044, 0.0268164, 0.0254064, 0.0242316", \
            "0.0531353, 0.04746, 0.045056, 0.0422532, 0.0391524, 0.0359052, 0.032694" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0063671, -0.0042591, -0.00386668, -0.00358322, -0.00338752, -0.00327634, -0.00321515", \
            "-0.00690366, -0.00583619, -0.00528461, -0.0046948, -0.0041595, -0.00374113, -0.00344502", \
            "-0.00633504, -0.00604589, -0.00569344, -0.00519862, -0.00463885, -0.0041226, -0.00371345", \
            "-0.00465401, -0.00533827, -0.00536537, -0.00522666, -0.00490252, -0.00446326, -0.00402047", \
            "-0.00061347, -0.0025759, -0.00314143, -0.00363234, -0.00394987, -0.00402493, -0.00389264", \
            "0.00823562, 0.00460124, 0.00324044, 0.00178877, 0.000362659, -0.000875522, -0.00179076", \
            "0.0267727, 0.0211494, 0.0186707, 0.0157277, 0.012484, 0.00920029, 0.00611759" \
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0278669, 0.0481163, 0.0613273, 0.0825855, 0.117642, 0.175738, 0.272344", \
            "0.0469579, 0.0739047, 0.0874175, 0.108253, 0.14335, 0.201893, 0.299173", \
            "0.0563253, 0.0919041, 0.110434, 0.135869, 0.171141, 0.229182, 0.326341", \
            "0.0688857, 0.115917, 0.141022, 0.175704, 0.222948, 0.286011, 0.382173", \
            "0.0850667, 0.147103, 0.180603, 0.227618, 0.292648, 0.379884, 0.49524", \
            "0.104515, 0.186774, 0.23127, 0.293934, 0.381621, 0.501471, 0.661731", \
            "0.125857, 0.234926, 0.294237, 0.377806, 0.494842, 0.655801, 0.874708" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0181125, 0.043092, 0.0606193, 0.0897512, 0.13862, 0.219981, 0.355098", \
            "0.0338014, 0.052678, 0.0660925, 0.0913245, 0.138208, 0.219698, 0.354972", \
            "0.0447022, 0.0709826, 0.0846709, 0.105132, 0.145201, 0.220257, 0.354711", \
            "0.0625675, 0.0969776, 0.115384, 0.141234, 0.177126, 0.240136, 0.359914", \
            "0.0919988, 0.137181, 0.161811, 0.196309, 0.244049, 0.309843, 0.409825", \
            "0.141243, 0.201033, 0.233521, 0.279515, 0.344039, 0.43186, 0.5503", \
            "0.226864, 0.305919, 0.349215, 0.410259, 0.495976, 0.61442, 0.775187" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226659, 0.0361087, 0.0446827, 0.0583922, 0.0809529, 0.118395, 0.180979", \
            "0.0418534, 0.063262, 0.0740615, 0.0885144, 0.111297, 0.149116, 0.212151", \
            "0.0517768, 0.0808475, 0.0956815, 0.115691, 0.142393, 0.180126, 0.243079", \
            "0.0649858, 0.104892, 0.125593, 0.153771, 0.191482, 0.240738, 0.305937", \
            "0.0816996, 0.136595, 0.165343, 0.204865, 0.258431, 0.328903, 0.420026", \
            "0.10148, 0.176833, 0.216585, 0.271501, 0.34655, 0.446596, 0.577446", \
            "0.122747, 0.225346, 0.280061, 0.355992, 0.460261, 0.600171, 0.785309" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105199, 0.0258971, 0.0366759, 0.0546338, 0.0849151, 0.135739, 0.220844", \
            "0.0246225, 0.037947, 0.0448689, 0.0587632, 0.0857109, 0.135527, 0.220653", \
            "0.0357231, 0.053541, 0.0627443, 0.0755446, 0.096915, 0.139754, 0.220377", \
            "0.0538598, 0.0789284, 0.0916638, 0.108998, 0.132826, 0.167298, 0.234463", \
            "0.0836442, 0.11917, 0.137275, 0.161874, 0.194907, 0.238795, 0.298414", \
            "0.133321, 0.183856, 0.209606, 0.244571, 0.291697, 0.353773, 0.434791", \
            "0.219329, 0.290224, 0.326976, 0.376909, 0.444012, 0.532512, 0.648064" \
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
            "0.171126, 0.201845, 0.219114, 0.244726, 0.283688, 0.344347, 0.442029", \
            "0.206395, 0.237143, 0.254403, 0.279998, 0.318997, 0.379728, 0.477563", \
            "0.241646, 0.272436, 0.289701, 0.315303, 0.354284, 0.415028, 0.512881", \
            "0.310995, 0.342209, 0.359613, 0.385334, 0.424432, 0.485239, 0.583119", \
            "0.423243, 0.461162, 0.480864, 0.508769, 0.549784, 0.61162, 0.70991", \
            "0.573457, 0.624245, 0.649381, 0.683516, 0.730874, 0.798342, 0.899701", \
            "0.75981, 0.830215, 0.864075, 0.908696, 0.967752, 1.04704, 1.1579" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0420021, 0.0663584, 0.0825207, 0.108931, 0.153447, 0.22952, 0.359863", \
            "0.042004, 0.0663857, 0.0825213, 0.108925, 0.153445, 0.229533, 0.359875", \
            "0.0420245, 0.0663978, 0.0825358, 0.108934, 0.153445, 0.229534, 0.359878", \
            "0.0432863, 0.0671179, 0.0831096, 0.109334, 0.153702, 0.229664, 0.359929", \
            "0.0563735, 0.078505, 0.0932695, 0.117622, 0.159581, 0.233, 0.361323", \
            "0.0801764, 0.10288, 0.11761, 0.141176, 0.1805, 0.248868, 0.37064", \
            "0.11798, 0.142244, 0.157823, 0.181943, 0.220361, 0.284242, 0.396347" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.365398, 0.396251, 0.412035, 0.43401, 0.465332, 0.511027, 0.579762", \
            "0.400601, 0.431455, 0.447251, 0.469247, 0.500569, 0.546346, 0.615231", \
            "0.435757, 0.466631, 0.482422, 0.504411, 0.535732, 0.581479, 0.650426", \
            "0.506005, 0.536893, 0.552685, 0.574683, 0.606029, 0.651757, 0.720716", \
            "0.634467, 0.665514, 0.68136, 0.703432, 0.734847, 0.780604, 0.849545", \
            "0.826105, 0.858346, 0.874597, 0.897094, 0.928908, 0.974867, 1.04404", \
            "1.08254, 1.11786, 1.13523, 1.15885, 1.19169, 1.23846, 1.30818" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0428926, 0.0596562, 0.0702612, 0.0870605, 0.114559, 0.160448, 0.238476", \
            "0.0428919, 0.0596559, 0.0702637, 0.0870545, 0.114578, 0.160436, 0.238503", \
            "0.0428983, 0.0596626, 0.0702668, 0.0870648, 0.114584, 0.160447, 0.238483", \
            "0.0429245, 0.0596832, 0.0702891, 0.087083, 0.114601, 0.160444, 0.238494", \
            "0.0433086, 0.0599737, 0.0705409, 0.0872947, 0.114777, 0.160561, 0.238564", \
            "0.0457754, 0.0619714, 0.0723448, 0.088837, 0.115999, 0.161427, 0.239089", \
            "0.0518402, 0.0672238, 0.0772432, 0.0932142, 0.119575, 0.164152, 0.240858" \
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
            "0.440573, 0.467533, 0.48559, 0.513816, 0.559551, 0.635907, 0.76438", \
            "0.475357, 0.502404, 0.520466, 0.548705, 0.59447, 0.670903, 0.799533", \
            "0.510262, 0.53734, 0.555401, 0.583643, 0.629411, 0.705849, 0.834497", \
            "0.580934, 0.608025, 0.626086, 0.654322, 0.7001, 0.776538, 0.905193", \
            "0.722727, 0.749789, 0.767847, 0.796062, 0.84177, 0.918165, 1.04677", \
            "0.972641, 0.999041, 1.01705, 1.04522, 1.09049, 1.16609, 1.29383", \
            "1.32554, 1.34995, 1.36751, 1.39584, 1.4409, 1.51499, 1.64097" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.440573, 0.467533, 0.48559, 0.513816, 0.559551, 0.635907, 0.76438", \
            "0.475357, 0.502404, 0.520466, 0.548705, 0.59447, 0.670903, 0.799533", \
            "0.510262, 0.53734, 0.555401, 0.583643, 0.629411, 0.705849, 0.834497", \
            "0.580934, 0.608025, 0.626086, 0.654322, 0.7001, 0.776538, 0.905193", \
            "0.722727, 0.749789, 0.767847, 0.796062, 0.84177, 0.918165, 1.04677", \
            "0.972641, 0.999041, 1.01705, 1.04522, 1.09049, 1.16609, 1.29383", \
            "1.32554, 1.34995, 1.36751, 1.39584, 1.4409, 1.51499, 1.64097" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.266979, 0.292855, 0.310332, 0.339492, 0.388765, 0.469798, 0.603191", \
            "0.30185, 0.327713, 0.3452, 0.374348, 0.42361, 0.504673, 0.638187", \
            "0.3368, 0.362644, 0.380109, 0.409184, 0.458304, 0.539185, 0.672523", \
            "0.407529, 0.433249, 0.450556, 0.479299, 0.52785, 0.607984, 0.740523", \
            "0.546523, 0.571127, 0.58753, 0.614756, 0.661187, 0.738828, 0.868528", \
            "0.760673, 0.785865, 0.801961, 0.827517, 0.870176, 0.944073, 1.06961", \
            "1.05558, 1.08253, 1.09956, 1.12583, 1.16712, 1.23461, 1.35294" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.266979, 0.292855, 0.310332, 0.339492, 0.388765, 0.469798, 0.603191", \
            "0.30185, 0.327713, 0.3452, 0.374348, 0.42361, 0.504673, 0.638187", \
            "0.3368, 0.362644, 0.380109, 0.409184, 0.458304, 0.539185, 0.672523", \
            "0.407529, 0.433249, 0.450556, 0.479299, 0.52785, 0.607984, 0.740523", \
            "0.546523, 0.571127, 0.58753, 0.614756, 0.661187, 0.738828, 0.868528", \
            "0.760673, 0.785865, 0.801961, 0.827517, 0.870176, 0.944073, 1.06961", \
            "1.05558, 1.08253, 1.09956, 1.12583, 1.16712, 1.23461, 1.35294" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0375306, 0.0403075, 0.0412709, 0.04215, 0.0428352, 0.0433164, 0.0435132", \
            "0.0374976, 0.0380364, 0.0384937, 0.0392076, 0.0401592, 0.0411948, 0.0421188", \
            "0.0389164, 0.0386536, 0.0387164, 0.038964, 0.0394932, 0.0403032, 0.04125", \
            "0.0424974, 0.0412319, 0.0408202, 0.0404556, 0.0402504, 0.0403428, 0.0407952", \
            "0.0507199, 0.0480245, 0.0469477, 0.045744, 0.0445008, 0.0433848, 0.0425892", \
            "0.0684952, 0.0638749, 0.0617803, 0.059274, 0.0564444, 0.0534588, 0.0505368", \
            "0.105587, 0.0986904, 0.0952188, 0.0907572, 0.0853596, 0.0793056, 0.0728688" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0128122, -0.00969822, -0.00872851, -0.00789238, -0.00725586, -0.00683707, -0.00659826", \
            "-0.0136214, -0.0125682, -0.0118353, -0.0108348, -0.0096774, -0.00857084, -0.00766705", \
            "-0.012387, -0.0123445, -0.0120584, -0.0114946, -0.010615, -0.00954112, -0.0084839", \
            "-0.0089065, -0.0100637, -0.0103638, -0.0105231, -0.0103983, -0.00989915, -0.00910603", \
            "-0.000695402, -0.00340332, -0.0044799, -0.00563137, -0.00671453, -0.00751883, -0.00786848", \
            "0.0171211, 0.0125224, 0.0103694, 0.00776615, 0.00486445, 0.00193573, -0.000727622", \
            "0.0542814, 0.0475416, 0.0440674, 0.0395092, 0.0338747, 0.0275126, 0.0209068" \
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
