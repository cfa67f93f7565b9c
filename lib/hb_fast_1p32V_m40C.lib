/* hb_fast_1p32V_m40C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ff) from hb_tinv_2.pex.spice, hb_tinv_4.pex.spice, hb_tinv_8.pex.spice.
   Delays 50%-50%; slews 20%-80% unscaled (slew_derate_from_library 1).
   Load index = external load on the output (its own capacitance is in the tables).
   three_state_disable: 10 kOhm pull to the opposite rail,
   delay from the enable pin's 50% to the output 10% of VDD away
   from its level.  Leakage: every input state, a released output held at 0 and
   at 1 (its level is part of the state). See docs/characterization.md. */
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
    area : 16.3296;
    cell_footprint : "hb_tinv_2";
    cell_leakage_power : 425.165;
    leakage_power () {
      value : 82.1029;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 202.137;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 603.273;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 317.958;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 70.7834;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 760.897;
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
            "0.0212356, 0.118422, 0.18246, 0.288008, 0.46449, 0.758455, 1.24827", \
            "0.0348948, 0.1426, 0.206866, 0.312718, 0.489485, 0.783691, 1.27373", \
            "0.0418768, 0.168343, 0.232199, 0.337859, 0.514578, 0.808807, 1.29889", \
            "0.0513863, 0.215659, 0.284865, 0.389722, 0.565864, 0.859764, 1.34969", \
            "0.0634133, 0.278703, 0.371468, 0.494991, 0.67122, 0.963735, 1.45268", \
            "0.0773471, 0.360524, 0.483175, 0.6493, 0.873224, 1.17628, 1.66228", \
            "0.0917667, 0.466731, 0.627981, 0.847138, 1.14767, 1.55201, 2.09013" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0141416, 0.147338, 0.237472, 0.38645, 0.635875, 1.05157, 1.74438", \
            "0.0288109, 0.147201, 0.237438, 0.386449, 0.635875, 1.05156, 1.74437", \
            "0.038191, 0.155079, 0.238481, 0.386433, 0.635875, 1.05157, 1.74437", \
            "0.054293, 0.186601, 0.25876, 0.392139, 0.635854, 1.05157, 1.74437", \
            "0.0814026, 0.250151, 0.32633, 0.441774, 0.656766, 1.05223, 1.74438", \
            "0.127697, 0.345709, 0.443405, 0.57779, 0.77142, 1.11582, 1.75447", \
            "0.210053, 0.496426, 0.621237, 0.794389, 1.03548, 1.36963, 1.92235" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0184511, 0.0865563, 0.131448, 0.205477, 0.329277, 0.535493, 0.879092", \
            "0.0326911, 0.11483, 0.159927, 0.234185, 0.358181, 0.564571, 0.908355", \
            "0.040062, 0.143801, 0.188676, 0.262854, 0.386848, 0.593261, 0.937083", \
            "0.049924, 0.190003, 0.245788, 0.321215, 0.444895, 0.65113, 0.994857", \
            "0.0622745, 0.252341, 0.329522, 0.430129, 0.562796, 0.768217, 1.11134", \
            "0.0765866, 0.335028, 0.440659, 0.580157, 0.764255, 1.00397, 1.34653", \
            "0.0915691, 0.44262, 0.587115, 0.77819, 1.033, 1.36819, 1.80428" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00912893, 0.0989913, 0.160225, 0.261348, 0.430579, 0.712595, 1.1826", \
            "0.0228205, 0.0998699, 0.16012, 0.261328, 0.430577, 0.712591, 1.18261", \
            "0.0326457, 0.110705, 0.163864, 0.261222, 0.430568, 0.712595, 1.18261", \
            "0.0492133, 0.145365, 0.189865, 0.273643, 0.431575, 0.712593, 1.1826", \
            "0.0769348, 0.205851, 0.259501, 0.333847, 0.466824, 0.720296, 1.18261", \
            "0.124098, 0.301261, 0.372512, 0.468424, 0.599939, 0.810381, 1.2148", \
            "0.207707, 0.455312, 0.551598, 0.679589, 0.853408, 1.08844, 1.43066" \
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
            "0.0647761, 0.161991, 0.225727, 0.331066, 0.507417, 0.80131, 1.29109", \
            "0.0960582, 0.193497, 0.25724, 0.362587, 0.538957, 0.832889, 1.32276", \
            "0.119341, 0.218724, 0.28248, 0.387833, 0.564206, 0.858146, 1.34804", \
            "0.150344, 0.254981, 0.318826, 0.424191, 0.600571, 0.894512, 1.3844", \
            "0.187676, 0.303136, 0.367244, 0.472724, 0.64917, 0.943119, 1.43301", \
            "0.226813, 0.362851, 0.428286, 0.534026, 0.710565, 1.00464, 1.49456", \
            "0.256268, 0.427717, 0.498378, 0.606038, 0.78337, 1.07775, 1.56783" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0191925, 0.147929, 0.237643, 0.386471, 0.635873, 1.05156, 1.74437", \
            "0.0196485, 0.147945, 0.237648, 0.386471, 0.635875, 1.05156, 1.74437", \
            "0.0222465, 0.148132, 0.237684, 0.386476, 0.635876, 1.05157, 1.74437", \
            "0.0272811, 0.149249, 0.238054, 0.386552, 0.635875, 1.05156, 1.74437", \
            "0.035788, 0.152451, 0.239358, 0.386898, 0.63602, 1.05161, 1.74437", \
            "0.0492705, 0.161331, 0.243968, 0.388345, 0.636366, 1.0518, 1.7445", \
            "0.0699923, 0.182277, 0.258277, 0.395521, 0.638821, 1.05277, 1.74489" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.102584, 0.174028, 0.218832, 0.29276, 0.4165, 0.622691, 0.966313", \
            "0.134072, 0.205537, 0.250345, 0.324284, 0.448042, 0.654288, 0.998024", \
            "0.15989, 0.231492, 0.276303, 0.350244, 0.474007, 0.680261, 1.02402", \
            "0.196402, 0.268468, 0.313288, 0.387233, 0.510992, 0.717243, 1.06099", \
            "0.243729, 0.316886, 0.361732, 0.435678, 0.559441, 0.765685, 1.10942", \
            "0.299621, 0.375116, 0.420036, 0.493992, 0.61775, 0.823994, 1.16772", \
            "0.356604, 0.436254, 0.48136, 0.555402, 0.679186, 0.88544, 1.22916" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0147516, 0.100239, 0.160658, 0.261428, 0.430579, 0.712593, 1.18261", \
            "0.0147688, 0.10024, 0.160659, 0.261428, 0.430583, 0.712589, 1.1826", \
            "0.014951, 0.100265, 0.160666, 0.261431, 0.430579, 0.712592, 1.1826", \
            "0.0154834, 0.100358, 0.160704, 0.261439, 0.430581, 0.712595, 1.18261", \
            "0.0166351, 0.100595, 0.160793, 0.261463, 0.430589, 0.712596, 1.18261", \
            "0.0188652, 0.101189, 0.161065, 0.261544, 0.430601, 0.712595, 1.18261", \
            "0.0223363, 0.102473, 0.161687, 0.261788, 0.430677, 0.712616, 1.18262" \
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
            "0.107645, 0.16321, 0.199114, 0.25841, 0.357622, 0.522899, 0.798273", \
            "0.139957, 0.195499, 0.23141, 0.290724, 0.389974, 0.555348, 0.830951", \
            "0.171295, 0.226652, 0.26254, 0.321848, 0.421105, 0.586499, 0.86212", \
            "0.219143, 0.274194, 0.30996, 0.369194, 0.468417, 0.633792, 0.909418", \
            "0.284778, 0.339293, 0.374817, 0.433876, 0.532985, 0.6983, 0.973893", \
            "0.374669, 0.428488, 0.463611, 0.522338, 0.621212, 0.786379, 1.06188", \
            "0.500618, 0.553729, 0.588385, 0.646531, 0.744942, 0.909796, 1.1851" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.107645, 0.16321, 0.199114, 0.25841, 0.357622, 0.522899, 0.798273", \
            "0.139957, 0.195499, 0.23141, 0.290724, 0.389974, 0.555348, 0.830951", \
            "0.171295, 0.226652, 0.26254, 0.321848, 0.421105, 0.586499, 0.86212", \
            "0.219143, 0.274194, 0.30996, 0.369194, 0.468417, 0.633792, 0.909418", \
            "0.284778, 0.339293, 0.374817, 0.433876, 0.532985, 0.6983, 0.973893", \
            "0.374669, 0.428488, 0.463611, 0.522338, 0.621212, 0.786379, 1.06188", \
            "0.500618, 0.553729, 0.588385, 0.646531, 0.744942, 0.909796, 1.1851" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0691568, 0.131354, 0.169865, 0.232617, 0.337468, 0.512142, 0.80319", \
            "0.100514, 0.161229, 0.199637, 0.262307, 0.367125, 0.541841, 0.833052", \
            "0.125909, 0.185839, 0.223995, 0.28637, 0.390959, 0.565532, 0.85666", \
            "0.161318, 0.221217, 0.25912, 0.321037, 0.425024, 0.599191, 0.890067", \
            "0.209321, 0.2711, 0.307715, 0.369272, 0.472098, 0.645302, 0.935525", \
            "0.274799, 0.34184, 0.377447, 0.436861, 0.538315, 0.709387, 0.998045", \
            "0.365761, 0.44055, 0.478434, 0.535898, 0.634183, 0.801822, 1.08698" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0691568, 0.131354, 0.169865, 0.232617, 0.337468, 0.512142, 0.80319", \
            "0.100514, 0.161229, 0.199637, 0.262307, 0.367125, 0.541841, 0.833052", \
            "0.125909, 0.185839, 0.223995, 0.28637, 0.390959, 0.565532, 0.85666", \
            "0.161318, 0.221217, 0.25912, 0.321037, 0.425024, 0.599191, 0.890067", \
            "0.209321, 0.2711, 0.307715, 0.369272, 0.472098, 0.645302, 0.935525", \
            "0.274799, 0.34184, 0.377447, 0.436861, 0.538315, 0.709387, 0.998045", \
            "0.365761, 0.44055, 0.478434, 0.535898, 0.634183, 0.801822, 1.08698" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0116291, 0.0133715, 0.0135155, 0.0136079, 0.0136554, 0.0136831, 0.0136646", \
            "0.0123425, 0.0127301, 0.013002, 0.0132436, 0.013431, 0.0135604, 0.0136382", \
            "0.0136132, 0.0128441, 0.012969, 0.0131525, 0.0133373, 0.0134891, 0.0135947", \
            "0.016484, 0.0139949, 0.0136937, 0.0135485, 0.0135287, 0.0135736, 0.0136343", \
            "0.0226367, 0.0177247, 0.0166399, 0.0156908, 0.0149648, 0.0144817, 0.0141913", \
            "0.0353802, 0.0271854, 0.0248635, 0.0224849, 0.0202171, 0.0182807, 0.0167878", \
            "0.0613558, 0.0490392, 0.0448127, 0.0401386, 0.035178, 0.0302808, 0.0258469" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00423352, -0.00236544, -0.00223384, -0.00214934, -0.00209025, -0.0020702, -0.0020596", \
            "-0.00383059, -0.00297141, -0.00267002, -0.00242831, -0.00225184, -0.0021323, -0.00205379", \
            "-0.00266204, -0.0029954, -0.00277081, -0.00253832, -0.00234041, -0.00219285, -0.00209118", \
            "0.000127961, -0.00215904, -0.00228771, -0.00228728, -0.00221776, -0.00213259, -0.00205925", \
            "0.00622086, 0.00106847, 0.000140522, -0.000581857, -0.00108278, -0.0013994, -0.00159329", \
            "0.0189225, 0.00990371, 0.00754459, 0.00531717, 0.00335528, 0.0017783, 0.000594334", \
            "0.044873, 0.0312096, 0.0265257, 0.0215794, 0.0166995, 0.0122117, 0.00836484" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00683196;
      rise_capacitance : 0.00680095;
      rise_capacitance_range (0.00466652, 0.00893538);
      fall_capacitance : 0.00686297;
      fall_capacitance_range (0.00479496, 0.00893098);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00202926, -0.00206721, -0.00208353, -0.00209895, -0.00211184, -0.00212124, -0.00212556");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00246576, 0.00250383, 0.00252039, 0.00253606, 0.00255083, 0.00256413, 0.0025744");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00199326;
      rise_capacitance : 0.0019943;
      rise_capacitance_range (0.00199429, 0.0019943);
      fall_capacitance : 0.00199222;
      fall_capacitance_range (0.00199221, 0.00199223);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.012426, 0.0123691, 0.012529, 0.0129832, 0.0140413, 0.0163795, 0.0213563");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0060591, 0.00595365, 0.00599632, 0.00627079, 0.00710919, 0.00914837, 0.0137344");
        }
      }
    }
  }
  cell (hb_tinv_4) {
    area : 23.5872;
    cell_footprint : "hb_tinv_4";
    cell_leakage_power : 791.445;
    leakage_power () {
      value : 105.312;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 345.378;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 1147.67;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 577.03;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 82.68;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 1462.91;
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
            "0.021133, 0.119843, 0.184368, 0.290723, 0.468541, 0.764719, 1.25822", \
            "0.0344258, 0.144103, 0.208865, 0.315541, 0.493659, 0.790089, 1.28382", \
            "0.0411675, 0.169915, 0.234223, 0.340713, 0.518793, 0.815254, 1.30903", \
            "0.0503559, 0.217613, 0.286942, 0.392574, 0.570085, 0.866231, 1.35986", \
            "0.061946, 0.28117, 0.374167, 0.498053, 0.675403, 0.970173, 1.46283", \
            "0.0752843, 0.363595, 0.486586, 0.653274, 0.878009, 1.18264, 1.67237", \
            "0.08893, 0.470616, 0.632269, 0.852163, 1.15386, 1.55983, 2.10012" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0133745, 0.149226, 0.240237, 0.39049, 0.641925, 1.06093, 1.75926", \
            "0.0281203, 0.148932, 0.240133, 0.390473, 0.641923, 1.06093, 1.75926", \
            "0.0373589, 0.156628, 0.240989, 0.390405, 0.64192, 1.06093, 1.75926", \
            "0.0532621, 0.188007, 0.260976, 0.39577, 0.641847, 1.06093, 1.75926", \
            "0.0800774, 0.251956, 0.328482, 0.444978, 0.662156, 1.06142, 1.75926", \
            "0.125975, 0.347992, 0.446061, 0.581103, 0.776208, 1.12402, 1.76875", \
            "0.207895, 0.499373, 0.624585, 0.79849, 1.04079, 1.37701, 1.9351" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0184282, 0.08772, 0.133048, 0.207907, 0.333123, 0.541698, 0.889216", \
            "0.0323448, 0.11611, 0.161623, 0.236711, 0.362134, 0.570887, 0.918599", \
            "0.0395162, 0.14524, 0.190451, 0.265435, 0.390859, 0.599643, 0.947392", \
            "0.0490959, 0.191937, 0.247888, 0.323846, 0.448935, 0.657549, 1.00522", \
            "0.0610671, 0.254843, 0.332327, 0.433388, 0.566835, 0.774616, 1.12169", \
            "0.0748823, 0.338258, 0.444287, 0.584464, 0.76955, 1.01058, 1.35679", \
            "0.08929, 0.446897, 0.591857, 0.783773, 1.03994, 1.37707, 1.81575" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00870613, 0.100485, 0.162645, 0.265184, 0.436585, 0.722062, 1.19778", \
            "0.0223487, 0.101219, 0.162461, 0.265116, 0.436572, 0.722062, 1.19778", \
            "0.0320497, 0.111891, 0.165971, 0.264917, 0.436534, 0.722059, 1.19779", \
            "0.0483994, 0.146607, 0.191679, 0.276886, 0.43726, 0.72203, 1.19779", \
            "0.0757914, 0.207474, 0.261483, 0.33662, 0.471797, 0.729125, 1.19776", \
            "0.122525, 0.303362, 0.375038, 0.471664, 0.604334, 0.818081, 1.22864", \
            "0.20565, 0.458106, 0.554833, 0.683651, 0.858805, 1.09587, 1.44271" \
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
            "0.082437, 0.186665, 0.251105, 0.357296, 0.534988, 0.831086, 1.32451", \
            "0.114747, 0.219075, 0.28352, 0.389721, 0.567434, 0.863583, 1.35714", \
            "0.143333, 0.249073, 0.313552, 0.419757, 0.597474, 0.893624, 1.38718", \
            "0.183706, 0.296618, 0.361209, 0.467445, 0.645172, 0.941332, 1.4349", \
            "0.234289, 0.361818, 0.427188, 0.533621, 0.711394, 1.00757, 1.50114", \
            "0.291385, 0.444651, 0.51264, 0.619796, 0.797728, 1.09402, 1.58761", \
            "0.34496, 0.539793, 0.61514, 0.725908, 0.904767, 1.20127, 1.695" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.022722, 0.151403, 0.241127, 0.390727, 0.64195, 1.06093, 1.75925", \
            "0.022851, 0.151412, 0.24113, 0.390729, 0.641952, 1.06093, 1.75926", \
            "0.0250196, 0.151589, 0.241186, 0.39074, 0.641953, 1.06093, 1.75926", \
            "0.0314423, 0.153246, 0.241782, 0.390852, 0.641962, 1.06093, 1.75926", \
            "0.0421334, 0.158558, 0.244432, 0.391707, 0.642123, 1.06095, 1.75926", \
            "0.0588076, 0.171104, 0.251978, 0.394869, 0.642875, 1.06115, 1.75935", \
            "0.0842583, 0.197274, 0.271542, 0.405963, 0.646837, 1.06205, 1.75965" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.150195, 0.231716, 0.277698, 0.352692, 0.477897, 0.686457, 1.03398", \
            "0.182494, 0.264025, 0.310014, 0.38502, 0.510247, 0.718865, 1.06652", \
            "0.212969, 0.294549, 0.340541, 0.415549, 0.540777, 0.749396, 1.09705", \
            "0.261643, 0.34373, 0.38973, 0.464745, 0.589978, 0.798596, 1.14625", \
            "0.327525, 0.41102, 0.457083, 0.532118, 0.657356, 0.865978, 1.21364", \
            "0.409845, 0.496451, 0.542684, 0.617781, 0.74303, 0.951646, 1.29929", \
            "0.502936, 0.595667, 0.642321, 0.717575, 0.842858, 1.05149, 1.39914" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0198558, 0.105382, 0.165194, 0.266101, 0.436759, 0.722071, 1.19778", \
            "0.0198729, 0.105384, 0.165196, 0.266102, 0.43676, 0.722073, 1.19778", \
            "0.0199383, 0.105397, 0.165199, 0.266106, 0.436764, 0.722073, 1.19778", \
            "0.0204735, 0.105517, 0.165258, 0.266123, 0.436768, 0.722071, 1.19779", \
            "0.0218631, 0.105902, 0.165453, 0.266196, 0.436786, 0.722078, 1.19779", \
            "0.0246858, 0.106872, 0.165967, 0.266398, 0.43683, 0.722085, 1.19779", \
            "0.029527, 0.109102, 0.167239, 0.266953, 0.436991, 0.722104, 1.19779" \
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
            "0.177587, 0.282212, 0.350957, 0.464553, 0.65463, 0.971302, 1.49898", \
            "0.209932, 0.314557, 0.383308, 0.496922, 0.687044, 1.00382, 1.53173", \
            "0.242647, 0.347245, 0.415986, 0.529601, 0.719732, 1.03653, 1.56449", \
            "0.304279, 0.408392, 0.477011, 0.590558, 0.780665, 1.09746, 1.6254", \
            "0.394242, 0.497493, 0.565792, 0.679075, 0.869028, 1.18576, 1.71371", \
            "0.516094, 0.618025, 0.685702, 0.798518, 0.988116, 1.30461, 1.83244", \
            "0.683651, 0.783518, 0.850259, 0.962243, 1.15118, 1.46725, 1.99476" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.177587, 0.282212, 0.350957, 0.464553, 0.65463, 0.971302, 1.49898", \
            "0.209932, 0.314557, 0.383308, 0.496922, 0.687044, 1.00382, 1.53173", \
            "0.242647, 0.347245, 0.415986, 0.529601, 0.719732, 1.03653, 1.56449", \
            "0.304279, 0.408392, 0.477011, 0.590558, 0.780665, 1.09746, 1.6254", \
            "0.394242, 0.497493, 0.565792, 0.679075, 0.869028, 1.18576, 1.71371", \
            "0.516094, 0.618025, 0.685702, 0.798518, 0.988116, 1.30461, 1.83244", \
            "0.683651, 0.783518, 0.850259, 0.962243, 1.15118, 1.46725, 1.99476" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.116347, 0.229018, 0.30016, 0.416995, 0.612366, 0.937806, 1.48005", \
            "0.14868, 0.26038, 0.331398, 0.448166, 0.643532, 0.969051, 1.51152", \
            "0.180916, 0.290233, 0.360829, 0.477273, 0.672428, 0.997824, 1.54024", \
            "0.235272, 0.340784, 0.410266, 0.525637, 0.719997, 1.04487, 1.58696", \
            "0.311164, 0.412777, 0.481137, 0.594519, 0.787024, 1.11055, 1.65173", \
            "0.414773, 0.514109, 0.580233, 0.691192, 0.880245, 1.2009, 1.73996", \
            "0.55879, 0.661306, 0.722499, 0.830012, 1.01407, 1.32916, 1.86368" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.116347, 0.229018, 0.30016, 0.416995, 0.612366, 0.937806, 1.48005", \
            "0.14868, 0.26038, 0.331398, 0.448166, 0.643532, 0.969051, 1.51152", \
            "0.180916, 0.290233, 0.360829, 0.477273, 0.672428, 0.997824, 1.54024", \
            "0.235272, 0.340784, 0.410266, 0.525637, 0.719997, 1.04487, 1.58696", \
            "0.311164, 0.412777, 0.481137, 0.594519, 0.787024, 1.11055, 1.65173", \
            "0.414773, 0.514109, 0.580233, 0.691192, 0.880245, 1.2009, 1.73996", \
            "0.55879, 0.661306, 0.722499, 0.830012, 1.01407, 1.32916, 1.86368" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.024285, 0.0280236, 0.0283219, 0.0285094, 0.0286097, 0.0286638, 0.0286176", \
            "0.0257924, 0.026668, 0.0272395, 0.0277438, 0.0281345, 0.0284011, 0.0285648", \
            "0.0283581, 0.0268514, 0.0271352, 0.0275312, 0.0279259, 0.028244, 0.0284724", \
            "0.0341195, 0.0290915, 0.0285265, 0.0282744, 0.0282691, 0.0283866, 0.0285252", \
            "0.0464182, 0.0364676, 0.0343332, 0.0324786, 0.0310715, 0.0301501, 0.0296076", \
            "0.0718417, 0.0552526, 0.0506484, 0.045936, 0.0414546, 0.0376411, 0.034716", \
            "0.123613, 0.0987043, 0.0903038, 0.081011, 0.0711506, 0.0614315, 0.0526416" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "-0.00870712, -0.00469454, -0.00442584, -0.004253, -0.00413716, -0.00409075, -0.00407521", \
            "-0.00782306, -0.00598455, -0.00535899, -0.00485769, -0.0044925, -0.00424552, -0.00408364", \
            "-0.00545204, -0.00607403, -0.00559444, -0.00510366, -0.00468783, -0.00437936, -0.004167", \
            "0.00015145, -0.00445995, -0.00468076, -0.00464474, -0.00447533, -0.00428171, -0.00411866", \
            "0.0123309, 0.00191067, 9.55652e-05, -0.00130605, -0.00226517, -0.00286093, -0.00321924", \
            "0.0376715, 0.0194373, 0.0147717, 0.0103698, 0.00650166, 0.00340312, 0.00108523", \
            "0.0893932, 0.0617753, 0.0524777, 0.0426624, 0.0329809, 0.0240849, 0.0164707" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0138047;
      rise_capacitance : 0.0137517;
      rise_capacitance_range (0.00924712, 0.0182562);
      fall_capacitance : 0.0138577;
      fall_capacitance_range (0.00946606, 0.0182492);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00411429, -0.00421006, -0.00424837, -0.00428451, -0.00431354, -0.00433223, -0.00433674");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0049353, 0.00503122, 0.00507015, 0.00510663, 0.005139, 0.00516503, 0.00518055");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00199327;
      rise_capacitance : 0.00199419;
      rise_capacitance_range (0.00199419, 0.00199419);
      fall_capacitance : 0.00199234;
      fall_capacitance_range (0.00199234, 0.00199235);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0230723, 0.0230064, 0.0230993, 0.0235124, 0.0245257, 0.0267668, 0.0315995");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00703643, 0.00694234, 0.0069679, 0.00714508, 0.00780912, 0.00960578, 0.0138296");
        }
      }
    }
  }
  cell (hb_tinv_8) {
    area : 39.9168;
    cell_footprint : "hb_tinv_8";
    cell_leakage_power : 1524.01;
    leakage_power () {
      value : 151.745;
      when : "!A&!EN&!Y";
    }
    leakage_power () {
      value : 631.902;
      when : "!A&!EN&Y";
    }
    leakage_power () {
      value : 2236.45;
      when : "!A&EN&Y";
    }
    leakage_power () {
      value : 1095.18;
      when : "A&!EN&!Y";
    }
    leakage_power () {
      value : 106.485;
      when : "A&!EN&Y";
    }
    leakage_power () {
      value : 2866.93;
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
            "0.0203037, 0.119168, 0.183958, 0.290968, 0.469944, 0.768047, 1.26474", \
            "0.0328055, 0.14375, 0.208719, 0.316027, 0.495292, 0.793637, 1.29056", \
            "0.0391585, 0.169821, 0.234273, 0.341361, 0.520582, 0.818955, 1.31592", \
            "0.0477817, 0.21782, 0.287294, 0.393394, 0.572029, 0.870085, 1.3669", \
            "0.0585773, 0.281612, 0.374949, 0.499218, 0.677446, 0.974124, 1.46997", \
            "0.070851, 0.364254, 0.487747, 0.655075, 0.880611, 1.18661, 1.67952", \
            "0.0831461, 0.471516, 0.633836, 0.854595, 1.15747, 1.56495, 2.10721" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0122258, 0.149357, 0.241376, 0.393042, 0.646443, 1.06844, 1.77165", \
            "0.026718, 0.149007, 0.241164, 0.392963, 0.646428, 1.06844, 1.77165", \
            "0.0357417, 0.156757, 0.241935, 0.392778, 0.646392, 1.06843, 1.77165", \
            "0.0512756, 0.188235, 0.26186, 0.39792, 0.64615, 1.06842, 1.77165", \
            "0.0775236, 0.252363, 0.329342, 0.446878, 0.666007, 1.06863, 1.77164", \
            "0.122669, 0.348582, 0.447161, 0.582962, 0.779573, 1.13045, 1.78054", \
            "0.203731, 0.500218, 0.626001, 0.800754, 1.04432, 1.38265, 1.94559" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0179067, 0.0875268, 0.132953, 0.208304, 0.334653, 0.545228, 0.896084", \
            "0.0310705, 0.116152, 0.161739, 0.237281, 0.363817, 0.574566, 0.925618", \
            "0.0378508, 0.145487, 0.190789, 0.26618, 0.392689, 0.603464, 0.954551", \
            "0.0468733, 0.192458, 0.248605, 0.324871, 0.450949, 0.661536, 1.01254", \
            "0.0580819, 0.25562, 0.333498, 0.435017, 0.569082, 0.778714, 1.12912", \
            "0.0708838, 0.33932, 0.445907, 0.586812, 0.772824, 1.01499, 1.36421", \
            "0.0840625, 0.44834, 0.594033, 0.786907, 1.04439, 1.38326, 1.82417" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00815135, 0.100525, 0.163432, 0.267381, 0.440975, 0.729671, 1.21038", \
            "0.0214498, 0.101304, 0.163209, 0.267244, 0.440916, 0.72966, 1.21038", \
            "0.0308961, 0.112083, 0.166717, 0.266965, 0.440792, 0.72963, 1.21039", \
            "0.0468272, 0.146995, 0.192467, 0.278769, 0.441272, 0.729495, 1.21037", \
            "0.0735875, 0.208097, 0.262495, 0.338333, 0.475367, 0.736025, 1.21024", \
            "0.119473, 0.304189, 0.376373, 0.473713, 0.607472, 0.824122, 1.23999", \
            "0.201632, 0.459206, 0.556524, 0.686203, 0.862625, 1.10158, 1.45255" \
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
            "0.113932, 0.232978, 0.298929, 0.406276, 0.585253, 0.883309, 1.37994", \
            "0.146526, 0.265584, 0.331543, 0.438888, 0.617904, 0.916014, 1.41278", \
            "0.178357, 0.297754, 0.363726, 0.471122, 0.650142, 0.94826, 1.44504", \
            "0.231605, 0.357279, 0.42341, 0.530873, 0.709904, 1.00803, 1.50481", \
            "0.301657, 0.447039, 0.514761, 0.622629, 0.801735, 1.09989, 1.59668", \
            "0.385587, 0.564343, 0.636618, 0.746773, 0.926416, 1.22468, 1.7215", \
            "0.475216, 0.705896, 0.788103, 0.904883, 1.0869, 1.3856, 1.88258" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0299266, 0.157647, 0.245873, 0.394827, 0.646889, 1.06848, 1.77165", \
            "0.0299384, 0.15765, 0.245873, 0.394825, 0.646889, 1.06849, 1.77165", \
            "0.0304493, 0.157709, 0.245899, 0.394836, 0.646891, 1.06849, 1.77165", \
            "0.0372723, 0.158995, 0.246471, 0.395024, 0.646931, 1.06849, 1.77165", \
            "0.0509286, 0.167035, 0.250993, 0.396792, 0.647305, 1.06852, 1.77165", \
            "0.0722279, 0.185091, 0.263707, 0.403496, 0.649568, 1.06892, 1.77171", \
            "0.104705, 0.21874, 0.291663, 0.421697, 0.65794, 1.07109, 1.77205" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.240084, 0.341823, 0.39103, 0.468393, 0.595459, 0.806168, 1.15707", \
            "0.272612, 0.374351, 0.42357, 0.500944, 0.628027, 0.838802, 1.18983", \
            "0.304914, 0.406673, 0.455891, 0.533273, 0.660336, 0.871128, 1.22217", \
            "0.365671, 0.467649, 0.516838, 0.594255, 0.72131, 0.932086, 1.28314", \
            "0.45876, 0.562308, 0.61154, 0.688988, 0.816061, 1.02687, 1.37792", \
            "0.581063, 0.688666, 0.738199, 0.815765, 0.94288, 1.15368, 1.50475", \
            "0.730211, 0.846066, 0.896399, 0.974376, 1.10164, 1.31246, 1.66353" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0298302, 0.115941, 0.174154, 0.273284, 0.443265, 0.730181, 1.21043", \
            "0.0298333, 0.115946, 0.174155, 0.273287, 0.443266, 0.730182, 1.21043", \
            "0.0298476, 0.115951, 0.174158, 0.273286, 0.443265, 0.730178, 1.21042", \
            "0.0300345, 0.116026, 0.174189, 0.273301, 0.443275, 0.730183, 1.21043", \
            "0.0314946, 0.116514, 0.17448, 0.273448, 0.443326, 0.730197, 1.21043", \
            "0.0349081, 0.11794, 0.175372, 0.273912, 0.443502, 0.730237, 1.21044", \
            "0.0413539, 0.121322, 0.177647, 0.275138, 0.443987, 0.730363, 1.21045" \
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
            "0.316531, 0.518973, 0.653426, 0.875799, 1.24795, 1.86794, 2.90107", \
            "0.348982, 0.551441, 0.685906, 0.908309, 1.28054, 1.90069, 2.93412", \
            "0.381679, 0.584134, 0.718598, 0.941002, 1.31324, 1.93342, 2.96691", \
            "0.447687, 0.650087, 0.784527, 1.00692, 1.37915, 1.99935, 3.03288", \
            "0.569445, 0.770785, 0.904857, 1.12698, 1.49904, 2.11914, 3.15257", \
            "0.74325, 0.942613, 1.07581, 1.2972, 1.66875, 2.28855, 3.32189", \
            "0.977441, 1.1743, 1.30615, 1.52629, 1.8968, 2.51588, 3.54876" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.316531, 0.518973, 0.653426, 0.875799, 1.24795, 1.86794, 2.90107", \
            "0.348982, 0.551441, 0.685906, 0.908309, 1.28054, 1.90069, 2.93412", \
            "0.381679, 0.584134, 0.718598, 0.941002, 1.31324, 1.93342, 2.96691", \
            "0.447687, 0.650087, 0.784527, 1.00692, 1.37915, 1.99935, 3.03288", \
            "0.569445, 0.770785, 0.904857, 1.12698, 1.49904, 2.11914, 3.15257", \
            "0.74325, 0.942613, 1.07581, 1.2972, 1.66875, 2.28855, 3.32189", \
            "0.977441, 1.1743, 1.30615, 1.52629, 1.8968, 2.51588, 3.54876" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.212257, 0.42288, 0.559683, 0.785343, 1.1628, 1.79143, 2.83878", \
            "0.24472, 0.455026, 0.591726, 0.817338, 1.19483, 1.8236, 2.87123", \
            "0.277426, 0.486835, 0.623181, 0.848525, 1.22584, 1.85454, 2.90216", \
            "0.343361, 0.54885, 0.683911, 0.908167, 1.2847, 1.91289, 2.96022", \
            "0.456988, 0.653742, 0.785676, 1.00685, 1.38087, 2.00724, 3.05335", \
            "0.615881, 0.802756, 0.931191, 1.14728, 1.51633, 2.13865, 3.18178", \
            "0.834409, 1.01157, 1.1364, 1.34609, 1.70714, 2.32198, 3.3589" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.212257, 0.42288, 0.559683, 0.785343, 1.1628, 1.79143, 2.83878", \
            "0.24472, 0.455026, 0.591726, 0.817338, 1.19483, 1.8236, 2.87123", \
            "0.277426, 0.486835, 0.623181, 0.848525, 1.22584, 1.85454, 2.90216", \
            "0.343361, 0.54885, 0.683911, 0.908167, 1.2847, 1.91289, 2.96022", \
            "0.456988, 0.653742, 0.785676, 1.00685, 1.38087, 2.00724, 3.05335", \
            "0.615881, 0.802756, 0.931191, 1.14728, 1.51633, 2.13865, 3.18178", \
            "0.834409, 1.01157, 1.1364, 1.34609, 1.70714, 2.32198, 3.3589" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0468773, 0.0543866, 0.0549622, 0.0553252, 0.0555192, 0.0556116, 0.0555192", \
            "0.050217, 0.051773, 0.0528792, 0.0538547, 0.0546084, 0.0551232, 0.0554268", \
            "0.0554719, 0.0521704, 0.0527089, 0.0534666, 0.0542256, 0.0548328, 0.0552552", \
            "0.0671256, 0.0566623, 0.0555152, 0.0549859, 0.0549384, 0.0551496, 0.0554004", \
            "0.0918121, 0.071383, 0.0671035, 0.063389, 0.0605616, 0.0587004, 0.0575916", \
            "0.142654, 0.108842, 0.099623, 0.0902009, 0.081246, 0.0736428, 0.0677952", \
            "0.245998, 0.195466, 0.178653, 0.160076, 0.140382, 0.121004, 0.103501" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "-0.0174173, -0.00928475, -0.00876488, -0.00842915, -0.00821443, -0.00811087, -0.00809904", \
            "-0.0152814, -0.0118041, -0.010587, -0.00961351, -0.00890574, -0.00842776, -0.00811466", \
            "-0.0103801, -0.0119477, -0.0110232, -0.010076, -0.0092742, -0.00867998, -0.00827137", \
            "0.000974098, -0.0086922, -0.00916178, -0.00912195, -0.00881648, -0.00845835, -0.00815514", \
            "0.0254269, 0.00403738, 0.000389671, -0.00243176, -0.00437305, -0.00559075, -0.0063316", \
            "0.0761054, 0.0389929, 0.0296534, 0.020851, 0.0131187, 0.00692011, 0.00227687", \
            "0.179354, 0.123384, 0.104792, 0.0851865, 0.0658647, 0.0481203, 0.0329356" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0262885;
      rise_capacitance : 0.0262094;
      rise_capacitance_range (0.0170985, 0.0353204);
      fall_capacitance : 0.0263676;
      fall_capacitance_range (0.0174261, 0.0353091);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00830124, -0.00851349, -0.00859265, -0.00866808, -0.00872667, -0.00875842, -0.00875589");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00995444, 0.010167, 0.0102473, 0.0103233, 0.0103881, 0.0104343, 0.010454");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00199326;
      rise_capacitance : 0.00199419;
      rise_capacitance_range (0.00199418, 0.0019942);
      fall_capacitance : 0.00199234;
      fall_capacitance_range (0.00199233, 0.00199235);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0445534, 0.0445089, 0.0445538, 0.0448207, 0.0457322, 0.0478503, 0.0524544");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0087272, 0.00865229, 0.00865641, 0.00879185, 0.0092768, 0.0107486, 0.0144906");
        }
      }
    }
  }
}
