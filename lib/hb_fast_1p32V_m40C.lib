/* hb_fast_1p32V_m40C: haburst cells, characterized by haburst.charlib (ngspice, models
   cornerMOSlv.lib mos_ff) from hb_tinv_2.sch.spice.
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
    cell_leakage_power : 344.486;
    leakage_power () {
      value : 185.647;
      when : "!A&!EN";
    }
    leakage_power () {
      value : 322.277;
      when : "!A&EN";
    }
    leakage_power () {
      value : 280.992;
      when : "A&!EN";
    }
    leakage_power () {
      value : 589.028;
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
            "0.0317789, 0.0743709, 0.102754, 0.149416, 0.227316, 0.356962, 0.572984", \
            "0.045097, 0.094071, 0.122744, 0.169645, 0.247739, 0.377544, 0.593626", \
            "0.0520776, 0.111921, 0.143319, 0.190613, 0.268857, 0.39877, 0.61493", \
            "0.0610867, 0.137885, 0.176316, 0.231086, 0.311764, 0.441821, 0.65804", \
            "0.0740465, 0.173963, 0.223087, 0.291547, 0.388817, 0.52875, 0.745188", \
            "0.0898274, 0.222199, 0.286629, 0.375268, 0.498664, 0.671128, 0.916269", \
            "0.104854, 0.282329, 0.368525, 0.486277, 0.648128, 0.8698, 1.17653" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176193, 0.075542, 0.115484, 0.181436, 0.291745, 0.475506, 0.781692", \
            "0.0250767, 0.0785202, 0.116447, 0.18146, 0.291745, 0.4755, 0.781693", \
            "0.0341711, 0.0891102, 0.123918, 0.184919, 0.291984, 0.475507, 0.781691", \
            "0.0514006, 0.112962, 0.148134, 0.203589, 0.302461, 0.477604, 0.781692", \
            "0.0781495, 0.153676, 0.193661, 0.253583, 0.346324, 0.505492, 0.790932", \
            "0.1195, 0.21892, 0.268239, 0.338802, 0.443596, 0.602352, 0.85985", \
            "0.187262, 0.322249, 0.387123, 0.476518, 0.603099, 0.78663, 1.06049" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022766, 0.0567356, 0.0788667, 0.11508, 0.175412, 0.275706, 0.442797", \
            "0.0410209, 0.0817152, 0.104026, 0.140396, 0.200854, 0.301268, 0.468364", \
            "0.0512344, 0.102344, 0.127931, 0.165238, 0.225791, 0.326269, 0.493413", \
            "0.065165, 0.133079, 0.165642, 0.210912, 0.275916, 0.376576, 0.54378", \
            "0.0851406, 0.176506, 0.220123, 0.279353, 0.36112, 0.475678, 0.64495", \
            "0.113423, 0.236758, 0.296079, 0.37625, 0.485027, 0.63243, 0.83568", \
            "0.152474, 0.319538, 0.400561, 0.510226, 0.658568, 0.856938, 1.12312" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0137765, 0.0560289, 0.0854708, 0.134279, 0.216121, 0.352595, 0.580088", \
            "0.0233693, 0.059844, 0.0870315, 0.134365, 0.21612, 0.352592, 0.580089", \
            "0.033192, 0.0714771, 0.0957659, 0.139215, 0.217056, 0.352593, 0.580091", \
            "0.0505513, 0.0954094, 0.12093, 0.160564, 0.23027, 0.356798, 0.580091", \
            "0.0780863, 0.137148, 0.167069, 0.211147, 0.278864, 0.390373, 0.594845", \
            "0.120913, 0.205053, 0.244204, 0.298287, 0.376341, 0.49277, 0.675265", \
            "0.191203, 0.313303, 0.368418, 0.441432, 0.540563, 0.679091, 0.88107" \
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
            "0.0352652, 0.07785, 0.106071, 0.152612, 0.230429, 0.36003, 0.575974", \
            "0.0611204, 0.104604, 0.132716, 0.179183, 0.256956, 0.386545, 0.602506", \
            "0.0755844, 0.121863, 0.149478, 0.195776, 0.273426, 0.402938, 0.618847", \
            "0.093061, 0.145073, 0.172904, 0.218916, 0.295764, 0.425057, 0.640817", \
            "0.111308, 0.174258, 0.202322, 0.248069, 0.325158, 0.453883, 0.668767", \
            "0.124473, 0.206015, 0.236837, 0.282861, 0.359675, 0.488356, 0.703388", \
            "0.119545, 0.229367, 0.267752, 0.318388, 0.396036, 0.525535, 0.741329" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0399567, 0.0757206, 0.115507, 0.181434, 0.291744, 0.4755, 0.781685", \
            "0.0292201, 0.075621, 0.115601, 0.181437, 0.291744, 0.475499, 0.78169", \
            "0.0312405, 0.075612, 0.114676, 0.180733, 0.291769, 0.475505, 0.781692", \
            "0.0380794, 0.0778183, 0.114987, 0.18007, 0.290391, 0.474709, 0.781692", \
            "0.0508129, 0.0857649, 0.119209, 0.181277, 0.290172, 0.473762, 0.780261", \
            "0.0717783, 0.104081, 0.132405, 0.188646, 0.29356, 0.475064, 0.780141", \
            "0.105057, 0.137438, 0.162712, 0.210638, 0.306919, 0.483549, 0.785659" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0127538, 0.0427386, 0.0645512, 0.100749, 0.161074, 0.261351, 0.428276", \
            "0.0188411, 0.0714261, 0.0937411, 0.129886, 0.190196, 0.290498, 0.457509", \
            "0.0159192, 0.091179, 0.120664, 0.158898, 0.219153, 0.319412, 0.486403", \
            "0.000809991, 0.114029, 0.156484, 0.209695, 0.277403, 0.377575, 0.544471", \
            "-0.0465674, 0.130434, 0.193617, 0.272449, 0.3701, 0.492663, 0.661073", \
            "-0.173012, 0.111001, 0.209385, 0.329837, 0.476949, 0.656932, 0.881056", \
            "-0.482245, -0.0125553, 0.144118, 0.331105, 0.559494, 0.833973, 1.16777" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00775528, 0.0511221, 0.0824067, 0.133403, 0.216058, 0.352597, 0.580084", \
            "0.0205776, 0.0608062, 0.0869409, 0.134152, 0.21603, 0.352595, 0.580085", \
            "0.0310987, 0.0805091, 0.103069, 0.144337, 0.218427, 0.352592, 0.580091", \
            "0.0500118, 0.115827, 0.14236, 0.180469, 0.241902, 0.359707, 0.580084", \
            "0.0845741, 0.175533, 0.209837, 0.257843, 0.320343, 0.41351, 0.601999", \
            "0.146942, 0.276164, 0.323636, 0.385024, 0.47063, 0.573443, 0.725097", \
            "0.256203, 0.446914, 0.517101, 0.601889, 0.713972, 0.861814, 1.04213" \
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
            "0.00711323, 0.0308408, 0.0467937, 0.0762546, 0.126026, 0.208645, 0.346156", \
            "-0.0100853, 0.019982, 0.0362354, 0.06185, 0.10915, 0.191329, 0.328483", \
            "-0.0273185, 0.00740093, 0.0254256, 0.0519913, 0.0950186, 0.176176, 0.312363", \
            "-0.0626857, -0.0217126, -0.000171743, 0.0306091, 0.0757462, 0.148515, 0.283317", \
            "-0.134498, -0.0863164, -0.0602446, -0.0227809, 0.0312751, 0.109126, 0.232433", \
            "-0.278921, -0.22335, -0.192052, -0.146541, -0.0803515, 0.0146957, 0.15068", \
            "-0.568564, -0.506183, -0.469397, -0.414944, -0.334638, -0.218269, -0.0509282" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00711323, 0.0308408, 0.0467937, 0.0762546, 0.126026, 0.208645, 0.346156", \
            "-0.0100853, 0.019982, 0.0362354, 0.06185, 0.10915, 0.191329, 0.328483", \
            "-0.0273185, 0.00740093, 0.0254256, 0.0519913, 0.0950186, 0.176176, 0.312363", \
            "-0.0626857, -0.0217126, -0.000171743, 0.0306091, 0.0757462, 0.148515, 0.283317", \
            "-0.134498, -0.0863164, -0.0602446, -0.0227809, 0.0312751, 0.109126, 0.232433", \
            "-0.278921, -0.22335, -0.192052, -0.146541, -0.0803515, 0.0146957, 0.15068", \
            "-0.568564, -0.506183, -0.469397, -0.414944, -0.334638, -0.218269, -0.0509282" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0430131, 0.0748484, 0.0931842, 0.123377, 0.174322, 0.259713, 0.402434", \
            "0.0708268, 0.101628, 0.120273, 0.15052, 0.201348, 0.286578, 0.429122", \
            "0.0894997, 0.1196, 0.138096, 0.168224, 0.218884, 0.303915, 0.446328", \
            "0.115107, 0.145787, 0.164307, 0.194277, 0.243786, 0.327964, 0.470007", \
            "0.150074, 0.182854, 0.200649, 0.23026, 0.279725, 0.362677, 0.502803", \
            "0.198246, 0.234277, 0.25302, 0.281322, 0.329715, 0.411516, 0.550398", \
            "0.265735, 0.305734, 0.326799, 0.35693, 0.403079, 0.482383, 0.618297" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0430131, 0.0748484, 0.0931842, 0.123377, 0.174322, 0.259713, 0.402434", \
            "0.0708268, 0.101628, 0.120273, 0.15052, 0.201348, 0.286578, 0.429122", \
            "0.0894997, 0.1196, 0.138096, 0.168224, 0.218884, 0.303915, 0.446328", \
            "0.115107, 0.145787, 0.164307, 0.194277, 0.243786, 0.327964, 0.470007", \
            "0.150074, 0.182854, 0.200649, 0.23026, 0.279725, 0.362677, 0.502803", \
            "0.198246, 0.234277, 0.25302, 0.281322, 0.329715, 0.411516, 0.550398", \
            "0.265735, 0.305734, 0.326799, 0.35693, 0.403079, 0.482383, 0.618297" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187183, 0.0190652, 0.0191297, 0.0191822, 0.0192284, 0.0192905, 0.0193129", \
            "0.0185461, 0.0187555, 0.0188558, 0.018966, 0.01907, 0.0191585, 0.019239", \
            "0.0190295, 0.0189002, 0.0189255, 0.0189828, 0.0190608, 0.0191426, 0.0192126", \
            "0.0210958, 0.0200437, 0.0198033, 0.0196112, 0.0194806, 0.0194093, 0.0193842", \
            "0.0267614, 0.0241481, 0.0232596, 0.022378, 0.0215767, 0.0209167, 0.0204178", \
            "0.0389822, 0.0348118, 0.0329758, 0.030826, 0.0285463, 0.0263802, 0.0244913", \
            "0.064018, 0.0583094, 0.0554939, 0.0518258, 0.0473154, 0.04231, 0.0373349" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00198599, -0.00159997, -0.0015393, -0.00149831, -0.00144679, -0.00142054, -0.00140996", \
            "-0.00225284, -0.00197599, -0.00186083, -0.00175004, -0.0016542, -0.00157876, -0.00152106", \
            "-0.00168581, -0.00183605, -0.00179686, -0.00173323, -0.00165989, -0.00159105, -0.00153458", \
            "0.000420172, -0.000726149, -0.000964917, -0.00114599, -0.00126572, -0.00133443, -0.00137107", \
            "0.00596552, 0.00317667, 0.00227592, 0.00140865, 0.000647113, 3.64074e-05, -0.000423059", \
            "0.0180525, 0.0134785, 0.011535, 0.00932655, 0.00706174, 0.00498924, 0.00323682", \
            "0.0429661, 0.0366233, 0.0335306, 0.0295721, 0.0248369, 0.0197636, 0.0149194" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00609328;
      rise_capacitance : 0.00614928;
      rise_capacitance_range (0.00546992, 0.00682864);
      fall_capacitance : 0.00603729;
      fall_capacitance_range (0.00534146, 0.00673311);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00519003, -0.00529304, -0.00531829, -0.00534106, -0.00536018, -0.00537633, -0.00539031");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00529609, 0.00530982, 0.00532839, 0.00534603, 0.00536379, 0.00538027, 0.00539396");
        }
      }
    }
    pin (EN) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00321784;
      rise_capacitance : 0.00328439;
      rise_capacitance_range (0.00235404, 0.00421475);
      fall_capacitance : 0.00315129;
      fall_capacitance_range (0.00262537, 0.00367721);
      internal_power () {
        rise_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0017836, 0.00178246, 0.00201798, 0.00254079, 0.00360443, 0.00586054, 0.0106876");
        }
        fall_power (hb_energy_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00348728, 0.00350084, 0.00364015, 0.00404943, 0.00506184, 0.00727932, 0.0119235");
        }
      }
    }
  }
}
