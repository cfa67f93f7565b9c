/* hb_typ_1p20V_25C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_tt) from hb_tinv_2.sch.spice.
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
    cell_leakage_power : 139.882;
    leakage_power () {
      value : 112.222;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 140.175;
      when : "!A&EN";
    }
    leakage_power () {
      value : 94.2597;
      when : "A&!EN";
    }
    leakage_power () {
      value : 212.871;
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
            "0.046351, 0.113424, 0.158522, 0.232754, 0.356766, 0.563198, 0.907094", \
            "0.0673049, 0.137025, 0.182399, 0.256878, 0.38109, 0.58771, 0.931782", \
            "0.0809076, 0.16045, 0.206085, 0.280769, 0.405157, 0.611913, 0.95608", \
            "0.0983356, 0.200875, 0.252755, 0.329016, 0.453759, 0.660771, 1.00513", \
            "0.118052, 0.258416, 0.325182, 0.417959, 0.551166, 0.758831, 1.10354", \
            "0.143588, 0.335056, 0.425438, 0.547712, 0.716006, 0.951578, 1.30039", \
            "0.175746, 0.435105, 0.55828, 0.724411, 0.949369, 1.25323, 1.67169" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258368, 0.116791, 0.179493, 0.282998, 0.456142, 0.744571, 1.22516", \
            "0.0306576, 0.116961, 0.179503, 0.282999, 0.456144, 0.74457, 1.22516", \
            "0.0390045, 0.122456, 0.181473, 0.283033, 0.456141, 0.744575, 1.22516", \
            "0.0565573, 0.144573, 0.197556, 0.291275, 0.457339, 0.744571, 1.22516", \
            "0.0893168, 0.191926, 0.247403, 0.332587, 0.482425, 0.751886, 1.22516", \
            "0.140229, 0.272395, 0.338138, 0.43359, 0.578597, 0.817514, 1.25306", \
            "0.215726, 0.397636, 0.483712, 0.602572, 0.772231, 1.02218, 1.41211" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0307031, 0.0797917, 0.111985, 0.164761, 0.252754, 0.399047, 0.642596", \
            "0.0564635, 0.108856, 0.141242, 0.194185, 0.282308, 0.428766, 0.672559", \
            "0.0731854, 0.136503, 0.16944, 0.222523, 0.31076, 0.457306, 0.701161", \
            "0.0958592, 0.18162, 0.222161, 0.279231, 0.36778, 0.514508, 0.758487", \
            "0.125068, 0.247339, 0.302726, 0.376972, 0.479712, 0.628997, 0.873302", \
            "0.165206, 0.337567, 0.416684, 0.520722, 0.658655, 0.843901, 1.10227", \
            "0.221461, 0.460463, 0.572534, 0.721036, 0.916695, 1.1713, 1.50695" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018754, 0.0788389, 0.120894, 0.190601, 0.307445, 0.502253, 0.826943", \
            "0.0256684, 0.0796438, 0.120869, 0.190596, 0.307446, 0.502248, 0.826942", \
            "0.0355641, 0.0872034, 0.124821, 0.191256, 0.307443, 0.502253, 0.826939", \
            "0.0542033, 0.111929, 0.145318, 0.203897, 0.311446, 0.502254, 0.826944", \
            "0.0863425, 0.159799, 0.197177, 0.253217, 0.345549, 0.517519, 0.828256", \
            "0.136109, 0.240742, 0.288499, 0.354648, 0.451559, 0.601481, 0.87461", \
            "0.21147, 0.36777, 0.436053, 0.525472, 0.646149, 0.815707, 1.06942" \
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
            "0.0511061, 0.117678, 0.162586, 0.236683, 0.360594, 0.566968, 0.910794", \
            "0.0842075, 0.151048, 0.195922, 0.270001, 0.393915, 0.600326, 0.944261", \
            "0.108535, 0.176643, 0.221345, 0.295305, 0.419144, 0.625516, 0.969441", \
            "0.141387, 0.21439, 0.258599, 0.332002, 0.455572, 0.661773, 1.00559", \
            "0.182054, 0.265577, 0.309541, 0.382721, 0.505483, 0.710926, 1.05441", \
            "0.227099, 0.331148, 0.375457, 0.447592, 0.56987, 0.774985, 1.11702", \
            "0.267673, 0.405279, 0.455577, 0.528002, 0.648762, 0.852686, 1.1946" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0589261, 0.116894, 0.179497, 0.282999, 0.456144, 0.744573, 1.22516", \
            "0.042047, 0.116938, 0.179503, 0.282999, 0.456143, 0.744573, 1.22515", \
            "0.0402207, 0.116485, 0.179402, 0.283002, 0.456144, 0.744575, 1.22516", \
            "0.046968, 0.116754, 0.178168, 0.281674, 0.455696, 0.744574, 1.22516", \
            "0.0616183, 0.122015, 0.179622, 0.281151, 0.454063, 0.742962, 1.22494", \
            "0.0865065, 0.138613, 0.188752, 0.284473, 0.454661, 0.742342, 1.22282", \
            "0.125949, 0.175247, 0.216079, 0.299609, 0.461078, 0.745118, 1.22349" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165226, 0.0599743, 0.0918926, 0.144692, 0.232707, 0.379049, 0.622668", \
            "0.0312364, 0.0914407, 0.123184, 0.175937, 0.263942, 0.410317, 0.654042", \
            "0.0355029, 0.120501, 0.154469, 0.20708, 0.295012, 0.441343, 0.685051", \
            "0.0335138, 0.161217, 0.209203, 0.26987, 0.357599, 0.50376, 0.747362", \
            "0.0107456, 0.209831, 0.281431, 0.369872, 0.480773, 0.629305, 0.872517", \
            "-0.0678367, 0.250464, 0.360738, 0.495439, 0.660179, 0.863858, 1.12365", \
            "-0.285536, 0.232588, 0.410035, 0.621112, 0.875388, 1.18234, 1.55886" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00876749, 0.0725104, 0.117005, 0.189653, 0.307397, 0.502249, 0.826942", \
            "0.0227989, 0.0765662, 0.117364, 0.189334, 0.307383, 0.50225, 0.826934", \
            "0.034442, 0.0922123, 0.126946, 0.192301, 0.307341, 0.50225, 0.826943", \
            "0.0551848, 0.130997, 0.162121, 0.216284, 0.316337, 0.502252, 0.826935", \
            "0.0923235, 0.198384, 0.237576, 0.293494, 0.372625, 0.527866, 0.828854", \
            "0.160133, 0.312938, 0.366183, 0.438445, 0.532486, 0.654955, 0.89831", \
            "0.285379, 0.508855, 0.585124, 0.68106, 0.813285, 0.968571, 1.18172" \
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
            "0.00611601, 0.0320355, 0.0476366, 0.0758614, 0.126534, 0.211353, 0.352582", \
            "-0.0223167, 0.0116216, 0.029819, 0.0581583, 0.103647, 0.187456, 0.328372", \
            "-0.0507222, -0.0112168, 0.0090188, 0.0387866, 0.0856872, 0.165109, 0.305299", \
            "-0.108648, -0.0618579, -0.0374599, -0.00280601, 0.0478549, 0.125953, 0.260972", \
            "-0.225807, -0.170856, -0.141134, -0.098621, -0.0376938, 0.0498288, 0.181375", \
            "-0.460962, -0.397706, -0.362028, -0.310182, -0.235028, -0.127836, 0.0251247", \
            "-0.932134, -0.861308, -0.819427, -0.757398, -0.665955, -0.533727, -0.344787" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00611601, 0.0320355, 0.0476366, 0.0758614, 0.126534, 0.211353, 0.352582", \
            "-0.0223167, 0.0116216, 0.029819, 0.0581583, 0.103647, 0.187456, 0.328372", \
            "-0.0507222, -0.0112168, 0.0090188, 0.0387866, 0.0856872, 0.165109, 0.305299", \
            "-0.108648, -0.0618579, -0.0374599, -0.00280601, 0.0478549, 0.125953, 0.260972", \
            "-0.225807, -0.170856, -0.141134, -0.098621, -0.0376938, 0.0498288, 0.181375", \
            "-0.460962, -0.397706, -0.362028, -0.310182, -0.235028, -0.127836, 0.0251247", \
            "-0.932134, -0.861308, -0.819427, -0.757398, -0.665955, -0.533727, -0.344787" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501524, 0.0837646, 0.103771, 0.136224, 0.190699, 0.282046, 0.43475", \
            "0.0814681, 0.115296, 0.135511, 0.167932, 0.222235, 0.313425, 0.46605", \
            "0.104716, 0.138836, 0.159324, 0.191892, 0.245961, 0.336886, 0.489343", \
            "0.136558, 0.173876, 0.193711, 0.226252, 0.279465, 0.369867, 0.521862", \
            "0.177771, 0.219891, 0.240946, 0.272752, 0.326461, 0.415264, 0.565315", \
            "0.230278, 0.277636, 0.301586, 0.335322, 0.387392, 0.476025, 0.624593", \
            "0.297124, 0.349885, 0.377528, 0.416018, 0.470834, 0.556319, 0.703169" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0501524, 0.0837646, 0.103771, 0.136224, 0.190699, 0.282046, 0.43475", \
            "0.0814681, 0.115296, 0.135511, 0.167932, 0.222235, 0.313425, 0.46605", \
            "0.104716, 0.138836, 0.159324, 0.191892, 0.245961, 0.336886, 0.489343", \
            "0.136558, 0.173876, 0.193711, 0.226252, 0.279465, 0.369867, 0.521862", \
            "0.177771, 0.219891, 0.240946, 0.272752, 0.326461, 0.415264, 0.565315", \
            "0.230278, 0.277636, 0.301586, 0.335322, 0.387392, 0.476025, 0.624593", \
            "0.297124, 0.349885, 0.377528, 0.416018, 0.470834, 0.556319, 0.703169" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014691, 0.0149261, 0.0149662, 0.0150044, 0.0150372, 0.015096, 0.0150972", \
            "0.0144317, 0.0146886, 0.0147773, 0.014864, 0.0149424, 0.0150084, 0.0150624", \
            "0.014407, 0.0146004, 0.0146851, 0.0147814, 0.0148776, 0.0149628, 0.0150336", \
            "0.014597, 0.0146168, 0.0146635, 0.0147324, 0.01482, 0.0149112, 0.0149964", \
            "0.0157076, 0.0151734, 0.0150742, 0.0150078, 0.014982, 0.0149952, 0.0150348", \
            "0.0192394, 0.0175418, 0.0170258, 0.0165378, 0.0161136, 0.0157836, 0.0155544", \
            "0.0272551, 0.0242594, 0.0230287, 0.021653, 0.0202572, 0.0189756, 0.0178908" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00111857, -0.000894856, -0.000861334, -0.000837527, -0.000807576, -0.000772543, -0.000751286", \
            "-0.001521, -0.0011811, -0.00109027, -0.00101212, -0.000948066, -0.000897906, -0.000858145", \
            "-0.00154962, -0.00129769, -0.00119812, -0.00110114, -0.00101583, -0.000946079, -0.00089206", \
            "-0.00127405, -0.00127057, -0.00121747, -0.00114401, -0.00106268, -0.000986509, -0.00092301", \
            "-3.6208e-05, -0.000641135, -0.000756286, -0.000833842, -0.00086977, -0.000872218, -0.000856313", \
            "0.00350273, 0.00176902, 0.00123719, 0.000730778, 0.000290688, -5.39921e-05, -0.000301739", \
            "0.0114464, 0.00839214, 0.00714661, 0.0057626, 0.00436249, 0.00308369, 0.00200614" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00568208;
      rise_capacitance : 0.0057418;
      rise_capacitance_range (0.00508713, 0.00639646);
      fall_capacitance : 0.00562237;
      fall_capacitance_range (0.00495472, 0.00629003);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00397084, -0.0040657, -0.0040882, -0.00410825, -0.00412507, -0.00413939, -0.00415183");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00406128, 0.0040824, 0.00409859, 0.004114, 0.00412948, 0.00414388, 0.00415607");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00301669;
      rise_capacitance : 0.00304775;
      rise_capacitance_range (0.00228519, 0.0038103);
      fall_capacitance : 0.00298563;
      fall_capacitance_range (0.00253902, 0.00343224);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00141646, 0.00130812, 0.00134913, 0.00149933, 0.00181095, 0.00243851, 0.00373166");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00286208, 0.00276485, 0.00276172, 0.00280997, 0.0030197, 0.00358282, 0.00487669");
        }
      }
    }
  }
}
