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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021236, 0.0699332, 0.102335, 0.155397, 0.24383, 0.390918, 0.635857", \
            "0.0348956, 0.0942583, 0.126486, 0.179711, 0.26845, 0.415865, 0.661111", \
            "0.0418768, 0.117673, 0.152441, 0.205167, 0.293639, 0.440967, 0.686229", \
            "0.0513851, 0.14941, 0.195511, 0.257379, 0.345774, 0.49243, 0.737287", \
            "0.0634133, 0.191256, 0.251887, 0.334555, 0.44649, 0.598331, 0.841712", \
            "0.077348, 0.246009, 0.325392, 0.434109, 0.583852, 0.785843, 1.05518", \
            "0.0917669, 0.315346, 0.420405, 0.563527, 0.760486, 1.02974, 1.39418" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141402, 0.0795942, 0.124783, 0.19935, 0.324094, 0.531955, 0.878366", \
            "0.0288133, 0.0837344, 0.1253, 0.199282, 0.32409, 0.53195, 0.878371", \
            "0.0381876, 0.0996798, 0.135682, 0.202288, 0.324031, 0.531951, 0.878364", \
            "0.054292, 0.131805, 0.169932, 0.227241, 0.334693, 0.532276, 0.878369", \
            "0.0814021, 0.180089, 0.228546, 0.295678, 0.39225, 0.56434, 0.883528", \
            "0.127698, 0.256528, 0.318094, 0.404167, 0.524492, 0.691543, 0.967668", \
            "0.21005, 0.380598, 0.460892, 0.571097, 0.725519, 0.94049, 1.23706" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184505, 0.0526329, 0.075288, 0.112466, 0.17448, 0.277641, 0.449429", \
            "0.0326897, 0.0809048, 0.103524, 0.140872, 0.203129, 0.306533, 0.47857", \
            "0.0400619, 0.103744, 0.131739, 0.16969, 0.231817, 0.335202, 0.507264", \
            "0.0499257, 0.135258, 0.173503, 0.223771, 0.290339, 0.393347, 0.565191", \
            "0.062275, 0.177666, 0.2297, 0.298992, 0.390904, 0.510965, 0.682556", \
            "0.0765859, 0.233279, 0.304176, 0.39875, 0.525556, 0.692887, 0.911016", \
            "0.091569, 0.303499, 0.400414, 0.529792, 0.703289, 0.933768, 1.23817" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00912836, 0.0529422, 0.083658, 0.134337, 0.219035, 0.36008, 0.595096", \
            "0.0228164, 0.0591164, 0.0856505, 0.134176, 0.218988, 0.360076, 0.595103", \
            "0.0326498, 0.0765665, 0.0986684, 0.140606, 0.219513, 0.360051, 0.59509", \
            "0.0492183, 0.106875, 0.133521, 0.170631, 0.237198, 0.363966, 0.595082", \
            "0.0769384, 0.155235, 0.190389, 0.238074, 0.303861, 0.409035, 0.611295", \
            "0.1241, 0.233418, 0.280676, 0.344097, 0.430637, 0.548062, 0.719176", \
            "0.207708, 0.360851, 0.426955, 0.513466, 0.629185, 0.785331, 0.996121" \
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
            "0.0647754, 0.113924, 0.146021, 0.198765, 0.286956, 0.433896, 0.678752", \
            "0.0960573, 0.145423, 0.177531, 0.230285, 0.318492, 0.465475, 0.710422", \
            "0.119339, 0.170586, 0.202756, 0.255525, 0.343741, 0.490731, 0.735696", \
            "0.150347, 0.206333, 0.238932, 0.291857, 0.380095, 0.52709, 0.772056", \
            "0.187672, 0.252926, 0.286843, 0.340214, 0.42859, 0.575684, 0.820655", \
            "0.226814, 0.308021, 0.345605, 0.40097, 0.489842, 0.637032, 0.882127", \
            "0.256276, 0.362766, 0.407894, 0.469611, 0.561411, 0.709615, 0.955178" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0191895, 0.0812211, 0.125593, 0.199644, 0.324145, 0.531958, 0.87837", \
            "0.0196527, 0.08129, 0.125621, 0.199647, 0.324146, 0.531954, 0.87837", \
            "0.0222478, 0.0820258, 0.125917, 0.199722, 0.324156, 0.531955, 0.878368", \
            "0.0272853, 0.0846856, 0.127407, 0.200304, 0.3243, 0.531967, 0.878372", \
            "0.035795, 0.091011, 0.131431, 0.202208, 0.324881, 0.532146, 0.878455", \
            "0.0492808, 0.104501, 0.141784, 0.208337, 0.327226, 0.532698, 0.878663", \
            "0.069986, 0.129075, 0.16446, 0.225233, 0.33687, 0.536388, 0.879964" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.102584, 0.139934, 0.162763, 0.199895, 0.261806, 0.364903, 0.536687", \
            "0.134072, 0.171443, 0.194277, 0.231418, 0.293349, 0.396501, 0.568403", \
            "0.15989, 0.197387, 0.220229, 0.257378, 0.319313, 0.422475, 0.594393", \
            "0.196402, 0.234317, 0.257199, 0.29436, 0.356298, 0.459455, 0.631367", \
            "0.243729, 0.282618, 0.305595, 0.342796, 0.40474, 0.507894, 0.679794", \
            "0.299625, 0.340561, 0.363767, 0.401067, 0.463042, 0.566201, 0.73809", \
            "0.356609, 0.401089, 0.424785, 0.46235, 0.524434, 0.62763, 0.799528" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147452, 0.055834, 0.0853053, 0.135012, 0.219189, 0.360095, 0.595101", \
            "0.0147774, 0.0558422, 0.0853094, 0.135014, 0.219195, 0.360093, 0.595104", \
            "0.0149513, 0.0559005, 0.0853363, 0.135024, 0.2192, 0.360095, 0.595105", \
            "0.0154888, 0.0561131, 0.0854586, 0.135077, 0.219215, 0.360096, 0.595095", \
            "0.0166394, 0.056612, 0.0857607, 0.135218, 0.219248, 0.360098, 0.595108", \
            "0.0188806, 0.0578034, 0.0865025, 0.135583, 0.219393, 0.360126, 0.595114", \
            "0.022401, 0.0600576, 0.0880465, 0.136439, 0.219739, 0.360263, 0.595149" \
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
            "0.107645, 0.136162, 0.154214, 0.183922, 0.233568, 0.316219, 0.453865", \
            "0.139957, 0.168458, 0.186509, 0.216226, 0.265905, 0.348632, 0.486483", \
            "0.171295, 0.19967, 0.217675, 0.247362, 0.29703, 0.379763, 0.517612", \
            "0.219143, 0.247399, 0.26527, 0.29482, 0.344395, 0.427071, 0.564869", \
            "0.284778, 0.312734, 0.330462, 0.359758, 0.409129, 0.491669, 0.62939", \
            "0.374676, 0.401924, 0.419763, 0.448695, 0.497701, 0.579972, 0.717519", \
            "0.500639, 0.526929, 0.544936, 0.573689, 0.622073, 0.703884, 0.841035" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107645, 0.136162, 0.154214, 0.183922, 0.233568, 0.316219, 0.453865", \
            "0.139957, 0.168458, 0.186509, 0.216226, 0.265905, 0.348632, 0.486483", \
            "0.171295, 0.19967, 0.217675, 0.247362, 0.29703, 0.379763, 0.517612", \
            "0.219143, 0.247399, 0.26527, 0.29482, 0.344395, 0.427071, 0.564869", \
            "0.284778, 0.312734, 0.330462, 0.359758, 0.409129, 0.491669, 0.62939", \
            "0.374676, 0.401924, 0.419763, 0.448695, 0.497701, 0.579972, 0.717519", \
            "0.500639, 0.526929, 0.544936, 0.573689, 0.622073, 0.703884, 0.841035" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0691559, 0.1015, 0.1215, 0.153685, 0.206353, 0.293711, 0.439202", \
            "0.100514, 0.131664, 0.151446, 0.183505, 0.236098, 0.323446, 0.469032", \
            "0.125909, 0.156701, 0.176217, 0.207956, 0.260265, 0.347352, 0.492775", \
            "0.161319, 0.192673, 0.211729, 0.243092, 0.295156, 0.381616, 0.526562", \
            "0.209317, 0.243109, 0.261992, 0.292125, 0.343618, 0.429121, 0.572981", \
            "0.274796, 0.312156, 0.332442, 0.362567, 0.411563, 0.496047, 0.637774", \
            "0.365759, 0.407364, 0.430144, 0.46296, 0.512111, 0.592686, 0.731605" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0691559, 0.1015, 0.1215, 0.153685, 0.206353, 0.293711, 0.439202", \
            "0.100514, 0.131664, 0.151446, 0.183505, 0.236098, 0.323446, 0.469032", \
            "0.125909, 0.156701, 0.176217, 0.207956, 0.260265, 0.347352, 0.492775", \
            "0.161319, 0.192673, 0.211729, 0.243092, 0.295156, 0.381616, 0.526562", \
            "0.209317, 0.243109, 0.261992, 0.292125, 0.343618, 0.429121, 0.572981", \
            "0.274796, 0.312156, 0.332442, 0.362567, 0.411563, 0.496047, 0.637774", \
            "0.365759, 0.407364, 0.430144, 0.46296, 0.512111, 0.592686, 0.731605" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0116291, 0.0130671, 0.013303, 0.0134677, 0.013567, 0.0136303, 0.0136316", \
            "0.0123427, 0.0124145, 0.0126361, 0.0129042, 0.0131617, 0.013369, 0.0135115", \
            "0.0136132, 0.0128473, 0.0128243, 0.0129138, 0.0130838, 0.0132739, 0.0134363", \
            "0.016484, 0.0145811, 0.0141354, 0.0137863, 0.0135841, 0.013526, 0.0135538", \
            "0.0226367, 0.0191956, 0.0181207, 0.0170255, 0.0160103, 0.0151958, 0.0146309", \
            "0.0353804, 0.029985, 0.0279699, 0.0257242, 0.0233363, 0.0209999, 0.0189275", \
            "0.0613558, 0.0537021, 0.0503969, 0.0464125, 0.0418612, 0.0369626, 0.0320008" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00423337, -0.00264903, -0.0024259, -0.00227307, -0.00216728, -0.00211772, -0.00208792", \
            "-0.00383057, -0.00339326, -0.00308499, -0.00277345, -0.00250611, -0.00230523, -0.00216558", \
            "-0.00266203, -0.00317321, -0.00305994, -0.00285583, -0.00261821, -0.00240309, -0.00223632", \
            "0.000127971, -0.00175424, -0.00207579, -0.00225761, -0.00229766, -0.0022445, -0.00215898", \
            "0.00622087, 0.00248874, 0.00143298, 0.000458421, -0.000347557, -0.000926363, -0.00130017", \
            "0.0189225, 0.0129517, 0.0107405, 0.00839678, 0.00609416, 0.00401677, 0.00229782", \
            "0.044873, 0.0364266, 0.0327293, 0.0282842, 0.0233627, 0.0184128, 0.0137543" \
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211332, 0.0461825, 0.0628247, 0.0898856, 0.134739, 0.209061, 0.332562", \
            "0.0344258, 0.0701181, 0.0874631, 0.11416, 0.159071, 0.233704, 0.357609", \
            "0.0411674, 0.0864031, 0.109155, 0.140175, 0.184724, 0.258996, 0.382775", \
            "0.0503556, 0.108436, 0.138075, 0.179031, 0.235019, 0.311443, 0.434448", \
            "0.0619445, 0.137833, 0.176353, 0.229942, 0.304459, 0.405544, 0.540864", \
            "0.075286, 0.175624, 0.226316, 0.296527, 0.394195, 0.528585, 0.711125", \
            "0.0889294, 0.221645, 0.289048, 0.382111, 0.510886, 0.68746, 0.92924" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133799, 0.046297, 0.0692534, 0.107113, 0.170258, 0.275207, 0.449878", \
            "0.0281237, 0.0566948, 0.0748477, 0.108511, 0.170024, 0.275138, 0.44986", \
            "0.0373582, 0.0737401, 0.0922534, 0.121049, 0.175397, 0.275106, 0.449845", \
            "0.0532608, 0.0984714, 0.122327, 0.1559, 0.204099, 0.291065, 0.452206", \
            "0.0800821, 0.138042, 0.168083, 0.210724, 0.270872, 0.354741, 0.494015", \
            "0.125973, 0.20247, 0.241238, 0.295424, 0.372261, 0.479851, 0.628965", \
            "0.2079, 0.30896, 0.360484, 0.431561, 0.530392, 0.667897, 0.860127" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184273, 0.0362343, 0.047849, 0.0667383, 0.0981587, 0.150387, 0.237286", \
            "0.0323458, 0.0618469, 0.0759039, 0.095096, 0.126618, 0.179096, 0.26632", \
            "0.0395162, 0.0781827, 0.0969705, 0.122086, 0.155649, 0.207884, 0.295052", \
            "0.0490954, 0.100668, 0.125948, 0.160188, 0.206105, 0.266494, 0.353356", \
            "0.0610682, 0.130741, 0.164925, 0.211368, 0.27439, 0.358142, 0.467793", \
            "0.0748834, 0.169253, 0.215796, 0.279052, 0.364917, 0.479901, 0.632489", \
            "0.0892901, 0.216172, 0.279553, 0.365943, 0.483351, 0.640547, 0.849862" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0087015, 0.0304952, 0.0460149, 0.0717546, 0.114854, 0.18653, 0.305694", \
            "0.0223475, 0.0427804, 0.0537105, 0.0749677, 0.114967, 0.186385, 0.305653", \
            "0.0320431, 0.058229, 0.0714004, 0.0898863, 0.123767, 0.188235, 0.305524", \
            "0.0483981, 0.0831506, 0.100306, 0.123962, 0.156994, 0.210414, 0.313327", \
            "0.0757956, 0.123704, 0.146536, 0.17781, 0.22096, 0.280017, 0.366696", \
            "0.122533, 0.189884, 0.221523, 0.263835, 0.321271, 0.399407, 0.505406", \
            "0.205643, 0.299167, 0.344006, 0.40349, 0.482511, 0.587349, 0.728557" \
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
            "0.0824366, 0.111727, 0.129143, 0.156618, 0.20155, 0.275741, 0.399062", \
            "0.114745, 0.144123, 0.161551, 0.189042, 0.233994, 0.308237, 0.431696", \
            "0.143335, 0.173851, 0.191454, 0.219032, 0.26402, 0.33827, 0.461725", \
            "0.183704, 0.219071, 0.23785, 0.266253, 0.311609, 0.38595, 0.509436", \
            "0.234287, 0.278044, 0.299561, 0.330287, 0.37712, 0.452006, 0.575633", \
            "0.291379, 0.348362, 0.374512, 0.410102, 0.460927, 0.537801, 0.661858", \
            "0.344972, 0.421431, 0.455094, 0.499047, 0.558403, 0.641811, 0.768422" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227253, 0.0532514, 0.0745861, 0.110567, 0.172014, 0.275859, 0.450028", \
            "0.0228532, 0.0533025, 0.0746244, 0.110585, 0.172019, 0.275861, 0.450021", \
            "0.0250195, 0.0542579, 0.0752213, 0.110905, 0.172148, 0.2759, 0.450026", \
            "0.0314415, 0.0595505, 0.0793983, 0.113608, 0.173459, 0.276309, 0.450096", \
            "0.0421299, 0.0699454, 0.0887683, 0.12091, 0.177982, 0.278341, 0.450658", \
            "0.0588109, 0.0875917, 0.105957, 0.136215, 0.189187, 0.284529, 0.452903", \
            "0.0842554, 0.115403, 0.134421, 0.164388, 0.21396, 0.301777, 0.461648" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.150196, 0.175511, 0.189177, 0.209833, 0.242418, 0.295119, 0.382101", \
            "0.182493, 0.207816, 0.221491, 0.242158, 0.274768, 0.327528, 0.414642", \
            "0.212967, 0.238327, 0.25201, 0.272683, 0.305293, 0.35806, 0.445176", \
            "0.261643, 0.287358, 0.301101, 0.321829, 0.354475, 0.407255, 0.494373", \
            "0.327525, 0.354187, 0.368143, 0.389034, 0.421791, 0.474619, 0.561752", \
            "0.409842, 0.438493, 0.452953, 0.474264, 0.507288, 0.560239, 0.647382", \
            "0.502913, 0.535266, 0.550758, 0.572964, 0.606635, 0.659921, 0.747196" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198618, 0.04064, 0.054755, 0.0784352, 0.119063, 0.188535, 0.306329", \
            "0.0198726, 0.0406417, 0.0547585, 0.0784378, 0.119064, 0.188527, 0.30632", \
            "0.019936, 0.0406758, 0.05479, 0.0784465, 0.119077, 0.188538, 0.306312", \
            "0.020479, 0.0410102, 0.0550477, 0.0786377, 0.119181, 0.188589, 0.306344", \
            "0.0218534, 0.0419665, 0.0558157, 0.0791813, 0.119508, 0.188752, 0.30638", \
            "0.0246867, 0.0441307, 0.0576027, 0.0804927, 0.120353, 0.189143, 0.306518", \
            "0.0294446, 0.0483761, 0.0613384, 0.0834526, 0.122318, 0.190207, 0.306967" \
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
            "0.177586, 0.204668, 0.222006, 0.250453, 0.298042, 0.377286, 0.509209", \
            "0.209933, 0.237019, 0.25436, 0.282814, 0.330428, 0.409737, 0.541808", \
            "0.242647, 0.269732, 0.287061, 0.315508, 0.363116, 0.442428, 0.574532", \
            "0.30428, 0.331247, 0.348465, 0.376747, 0.424215, 0.503428, 0.635461", \
            "0.394242, 0.421199, 0.438225, 0.466165, 0.513212, 0.592098, 0.723907", \
            "0.516095, 0.54267, 0.559673, 0.587141, 0.633583, 0.711865, 0.843212", \
            "0.68365, 0.708613, 0.725959, 0.753237, 0.798815, 0.876205, 1.00675" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177586, 0.204668, 0.222006, 0.250453, 0.298042, 0.377286, 0.509209", \
            "0.209933, 0.237019, 0.25436, 0.282814, 0.330428, 0.409737, 0.541808", \
            "0.242647, 0.269732, 0.287061, 0.315508, 0.363116, 0.442428, 0.574532", \
            "0.30428, 0.331247, 0.348465, 0.376747, 0.424215, 0.503428, 0.635461", \
            "0.394242, 0.421199, 0.438225, 0.466165, 0.513212, 0.592098, 0.723907", \
            "0.516095, 0.54267, 0.559673, 0.587141, 0.633583, 0.711865, 0.843212", \
            "0.68365, 0.708613, 0.725959, 0.753237, 0.798815, 0.876205, 1.00675" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116347, 0.145472, 0.164755, 0.195459, 0.245501, 0.327255, 0.462897", \
            "0.14868, 0.177404, 0.196472, 0.226963, 0.276863, 0.358564, 0.494279", \
            "0.180915, 0.208616, 0.227211, 0.257168, 0.306597, 0.387904, 0.52334", \
            "0.235271, 0.261517, 0.279378, 0.308493, 0.356857, 0.43702, 0.571453", \
            "0.311166, 0.337132, 0.353697, 0.381399, 0.428601, 0.507367, 0.639757", \
            "0.41477, 0.442166, 0.458758, 0.484834, 0.529066, 0.606018, 0.735433", \
            "0.558798, 0.588417, 0.606159, 0.633014, 0.675248, 0.747013, 0.873097" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116347, 0.145472, 0.164755, 0.195459, 0.245501, 0.327255, 0.462897", \
            "0.14868, 0.177404, 0.196472, 0.226963, 0.276863, 0.358564, 0.494279", \
            "0.180915, 0.208616, 0.227211, 0.257168, 0.306597, 0.387904, 0.52334", \
            "0.235271, 0.261517, 0.279378, 0.308493, 0.356857, 0.43702, 0.571453", \
            "0.311166, 0.337132, 0.353697, 0.381399, 0.428601, 0.507367, 0.639757", \
            "0.41477, 0.442166, 0.458758, 0.484834, 0.529066, 0.606018, 0.735433", \
            "0.558798, 0.588417, 0.606159, 0.633014, 0.675248, 0.747013, 0.873097" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024285, 0.0265456, 0.0271899, 0.02772, 0.0280936, 0.0283404, 0.0284262", \
            "0.0257924, 0.0256458, 0.0258692, 0.0262812, 0.026829, 0.0273874, 0.0278494", \
            "0.0283582, 0.0271174, 0.0268694, 0.0267788, 0.0269135, 0.0272408, 0.0276434", \
            "0.0341195, 0.0314425, 0.0305496, 0.0296604, 0.0289067, 0.0284288, 0.0282559", \
            "0.0464182, 0.0418887, 0.0400805, 0.0380345, 0.0358618, 0.0337801, 0.0320324", \
            "0.0718418, 0.065137, 0.0620723, 0.0583255, 0.0539986, 0.0493258, 0.0446186", \
            "0.123613, 0.114498, 0.109941, 0.103959, 0.0964722, 0.0877694, 0.0782298" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00870692, -0.00611803, -0.0054729, -0.00496274, -0.00459332, -0.00437628, -0.00424665", \
            "-0.00782301, -0.0075073, -0.0070663, -0.00646169, -0.00579636, -0.00519681, -0.00472745", \
            "-0.00545202, -0.00646284, -0.00650587, -0.00633265, -0.00594447, -0.00544577, -0.00496338", \
            "0.000151466, -0.00262712, -0.00342908, -0.00411102, -0.00454931, -0.00468558, -0.00459365", \
            "0.012331, 0.00737109, 0.00543592, 0.00337331, 0.00137334, -0.000339466, -0.00161476", \
            "0.0376713, 0.030284, 0.0268767, 0.0227373, 0.0181298, 0.0134985, 0.0092026", \
            "0.0893932, 0.0793922, 0.0743325, 0.0676534, 0.0592838, 0.0497368, 0.0398544" \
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
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0203038, 0.0330497, 0.0415648, 0.0553141, 0.0779421, 0.115365, 0.17757", \
            "0.0328046, 0.0536817, 0.0648751, 0.080464, 0.102676, 0.140004, 0.202458", \
            "0.0391571, 0.0653803, 0.0797106, 0.0998721, 0.127825, 0.166132, 0.228058", \
            "0.0477824, 0.081458, 0.0998606, 0.126004, 0.162853, 0.213283, 0.281176", \
            "0.0585773, 0.102717, 0.12672, 0.160724, 0.208775, 0.275548, 0.366757", \
            "0.0708508, 0.129224, 0.160979, 0.205818, 0.26888, 0.356297, 0.476811", \
            "0.0831434, 0.159944, 0.202149, 0.261807, 0.345537, 0.46104, 0.619475" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0122343, 0.028433, 0.0398518, 0.0588506, 0.0908049, 0.144048, 0.232554", \
            "0.0267195, 0.0438714, 0.0522292, 0.0664649, 0.093656, 0.143825, 0.23236", \
            "0.0357403, 0.0564591, 0.0680941, 0.0848599, 0.108376, 0.152167, 0.233525", \
            "0.0512733, 0.0770883, 0.0915639, 0.112511, 0.142486, 0.184312, 0.25449", \
            "0.0775279, 0.111071, 0.129454, 0.15581, 0.193807, 0.247497, 0.322522", \
            "0.122668, 0.167129, 0.191334, 0.225579, 0.274058, 0.342332, 0.438451", \
            "0.203727, 0.261838, 0.294174, 0.339806, 0.403759, 0.492197, 0.614819" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179069, 0.0271658, 0.0332082, 0.0428713, 0.0586927, 0.0848349, 0.128377", \
            "0.0310693, 0.0485835, 0.0577704, 0.0703427, 0.0872867, 0.113519, 0.157331", \
            "0.0378512, 0.0606601, 0.0727728, 0.0895576, 0.112416, 0.142784, 0.18642", \
            "0.0468727, 0.0772778, 0.0934406, 0.115949, 0.147017, 0.188741, 0.243719", \
            "0.05808, 0.0991066, 0.120965, 0.151408, 0.193481, 0.250501, 0.326706", \
            "0.0708834, 0.126249, 0.155949, 0.197389, 0.254692, 0.332345, 0.436573", \
            "0.0840614, 0.157958, 0.198139, 0.254479, 0.332661, 0.438806, 0.581283" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00814608, 0.0186863, 0.0263827, 0.0391755, 0.0607579, 0.09694, 0.157411", \
            "0.0214548, 0.0333508, 0.039833, 0.0487739, 0.0656285, 0.097923, 0.157224", \
            "0.0308955, 0.0462291, 0.0544715, 0.0660912, 0.0824479, 0.109231, 0.161284", \
            "0.0468244, 0.0674466, 0.0782694, 0.0934785, 0.114816, 0.144344, 0.187984", \
            "0.073588, 0.102355, 0.117146, 0.137523, 0.165763, 0.204627, 0.257754", \
            "0.119472, 0.159835, 0.180688, 0.20911, 0.247657, 0.299559, 0.370091", \
            "0.201626, 0.256764, 0.286137, 0.326406, 0.380812, 0.452825, 0.548064" \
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
            "0.113935, 0.134718, 0.146345, 0.163443, 0.189251, 0.229024, 0.292432", \
            "0.146527, 0.167331, 0.178956, 0.196053, 0.2219, 0.261725, 0.325264", \
            "0.178355, 0.199374, 0.211052, 0.228243, 0.254109, 0.293963, 0.357524", \
            "0.231607, 0.255761, 0.268467, 0.286646, 0.313205, 0.353467, 0.417214", \
            "0.301659, 0.332859, 0.348534, 0.369942, 0.400032, 0.443089, 0.508427", \
            "0.385585, 0.42725, 0.447572, 0.474646, 0.510809, 0.560125, 0.63017", \
            "0.475213, 0.531966, 0.559153, 0.594667, 0.640784, 0.700684, 0.781009" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0299258, 0.0459797, 0.0566892, 0.0740827, 0.1032, 0.152684, 0.23733", \
            "0.0299409, 0.045991, 0.0566911, 0.0740807, 0.10321, 0.15267, 0.237354", \
            "0.0304461, 0.0462801, 0.0569099, 0.0742476, 0.103318, 0.152739, 0.237381", \
            "0.0372744, 0.0517111, 0.0615219, 0.0778419, 0.105729, 0.154107, 0.238009", \
            "0.0509251, 0.06539, 0.0750249, 0.0906513, 0.116962, 0.162421, 0.2428", \
            "0.0722263, 0.0871811, 0.097104, 0.112745, 0.138069, 0.180848, 0.25598", \
            "0.104698, 0.120268, 0.130932, 0.147446, 0.173256, 0.214668, 0.284639" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.240083, 0.260811, 0.271453, 0.286371, 0.307785, 0.338943, 0.386296", \
            "0.272608, 0.293345, 0.303992, 0.31892, 0.340351, 0.371577, 0.419062", \
            "0.304917, 0.325655, 0.336308, 0.351247, 0.372657, 0.403902, 0.451404", \
            "0.365672, 0.386484, 0.397181, 0.41218, 0.433595, 0.46484, 0.512354", \
            "0.458759, 0.480263, 0.491181, 0.506402, 0.528012, 0.559447, 0.607074", \
            "0.58106, 0.604324, 0.615853, 0.63165, 0.653823, 0.685701, 0.733654", \
            "0.730236, 0.756646, 0.769449, 0.786583, 0.810054, 0.843042, 0.891786" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0298297, 0.0412056, 0.0485877, 0.0604329, 0.0799758, 0.11275, 0.1686", \
            "0.0298349, 0.0412155, 0.0485938, 0.0604305, 0.0800006, 0.112756, 0.168575", \
            "0.0298484, 0.0412149, 0.0486111, 0.060451, 0.0800051, 0.112759, 0.168608", \
            "0.0300396, 0.0413695, 0.0487307, 0.060543, 0.080087, 0.112825, 0.168625", \
            "0.0315092, 0.0425405, 0.0497946, 0.0614568, 0.0807902, 0.113325, 0.168962", \
            "0.0349304, 0.0454713, 0.0525127, 0.0638464, 0.0827523, 0.11478, 0.169861", \
            "0.0413586, 0.0513396, 0.0581221, 0.069009, 0.0871422, 0.118271, 0.172292" \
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
            "0.316527, 0.342835, 0.359882, 0.387552, 0.433779, 0.511108, 0.640239", \
            "0.348982, 0.375299, 0.392352, 0.420032, 0.466287, 0.543684, 0.672954", \
            "0.381679, 0.407996, 0.425049, 0.45273, 0.498987, 0.576389, 0.705677", \
            "0.447689, 0.474009, 0.491048, 0.51871, 0.564958, 0.642347, 0.771629", \
            "0.569443, 0.595715, 0.612659, 0.640105, 0.686031, 0.763045, 0.891942", \
            "0.743255, 0.76966, 0.786539, 0.81363, 0.858821, 0.93493, 1.06297", \
            "0.977438, 1.00358, 1.02067, 1.04757, 1.09192, 1.16676, 1.29339" \
          );
        }
        rise_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.316527, 0.342835, 0.359882, 0.387552, 0.433779, 0.511108, 0.640239", \
            "0.348982, 0.375299, 0.392352, 0.420032, 0.466287, 0.543684, 0.672954", \
            "0.381679, 0.407996, 0.425049, 0.45273, 0.498987, 0.576389, 0.705677", \
            "0.447689, 0.474009, 0.491048, 0.51871, 0.564958, 0.642347, 0.771629", \
            "0.569443, 0.595715, 0.612659, 0.640105, 0.686031, 0.763045, 0.891942", \
            "0.743255, 0.76966, 0.786539, 0.81363, 0.858821, 0.93493, 1.06297", \
            "0.977438, 1.00358, 1.02067, 1.04757, 1.09192, 1.16676, 1.29339" \
          );
        }
        cell_fall (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.212256, 0.238295, 0.256463, 0.286158, 0.334898, 0.414831, 0.546281", \
            "0.244707, 0.270758, 0.288911, 0.318562, 0.367225, 0.447095, 0.578566", \
            "0.277426, 0.303437, 0.321525, 0.351029, 0.399423, 0.478943, 0.610074", \
            "0.343361, 0.368841, 0.38651, 0.415351, 0.462759, 0.541065, 0.670916", \
            "0.456986, 0.480544, 0.49701, 0.524539, 0.57029, 0.646172, 0.772935", \
            "0.61588, 0.638536, 0.653573, 0.678515, 0.72171, 0.795354, 0.918801", \
            "0.834403, 0.857762, 0.872773, 0.896569, 0.935941, 1.00451, 1.12434" \
          );
        }
        fall_transition (hb_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.212256, 0.238295, 0.256463, 0.286158, 0.334898, 0.414831, 0.546281", \
            "0.244707, 0.270758, 0.288911, 0.318562, 0.367225, 0.447095, 0.578566", \
            "0.277426, 0.303437, 0.321525, 0.351029, 0.399423, 0.478943, 0.610074", \
            "0.343361, 0.368841, 0.38651, 0.415351, 0.462759, 0.541065, 0.670916", \
            "0.456986, 0.480544, 0.49701, 0.524539, 0.57029, 0.646172, 0.772935", \
            "0.61588, 0.638536, 0.653573, 0.678515, 0.72171, 0.795354, 0.918801", \
            "0.834403, 0.857762, 0.872773, 0.896569, 0.935941, 1.00451, 1.12434" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0468773, 0.049767, 0.0510262, 0.0523156, 0.0534204, 0.0542322, 0.0546572", \
            "0.050217, 0.0496919, 0.0497273, 0.0500254, 0.0506959, 0.051682, 0.0527617", \
            "0.0554721, 0.0536139, 0.05298, 0.052408, 0.0520687, 0.0521479, 0.0526495", \
            "0.0671257, 0.0635522, 0.062028, 0.0602804, 0.0584483, 0.0567877, 0.0555905", \
            "0.0918121, 0.0861795, 0.0834478, 0.0800422, 0.0760544, 0.0717341, 0.0674467", \
            "0.142654, 0.134715, 0.130533, 0.124945, 0.117856, 0.109536, 0.100374", \
            "0.245998, 0.235553, 0.229743, 0.221627, 0.210647, 0.196672, 0.180045" \
          );
        }
        fall_power (hb_energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0174174, -0.013929, -0.0125622, -0.0112318, -0.0101212, -0.00934124, -0.00885247", \
            "-0.0152814, -0.0153359, -0.014982, -0.0142699, -0.0131795, -0.0118863, -0.0106431", \
            "-0.01038, -0.0120938, -0.0125327, -0.0127639, -0.0126068, -0.0119936, -0.0110711", \
            "0.000974172, -0.00281601, -0.00436194, -0.0060037, -0.00751782, -0.00861679, -0.00912137", \
            "0.0254272, 0.0192816, 0.0162908, 0.012607, 0.0084782, 0.00435493, 0.000667302", \
            "0.0761051, 0.0674117, 0.0627909, 0.056591, 0.0487368, 0.039723, 0.030384", \
            "0.179354, 0.167955, 0.16156, 0.152574, 0.140346, 0.124727, 0.106304" \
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
