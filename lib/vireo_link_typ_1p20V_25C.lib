/* vireo-link standard cells, typ_1p20V_25C (mos_tt, 1.20 V, 25 C): NLDM tables from ngspice on the
   extracted layouts (scripts/characterize.tcl, scripts/liberty.tcl). Input slews 20-80 %, delays 50-50 %.
   Energies: mean of VDD and VSS charge times VDD, less leakage and half the load's C*V^2. */
library (vireo_link_typ_1p20V_25C) {
  technology (cmos);
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  default_max_transition : 2.5074;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDD, 1.20);
  voltage_map (VSS, 0);
  operating_conditions (vireo_link_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : vireo_link_typ_1p20V_25C;
  lu_table_template (delay_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
  }
  power_lut_template (energy_8x8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
    index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
  }
  cell (vl_fill_1) {
    area : 2.4192;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (vl_inv_1) {
    area : 7.2576;
    cell_leakage_power : 60.0937;
    leakage_power () {
      when : "!A";
      value : 40.6588;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 79.5287;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00448033;
      rise_capacitance : 0.00447655;
      rise_capacitance_range (0.00440682, 0.00453513);
      fall_capacitance : 0.00448411;
      fall_capacitance_range (0.00440956, 0.00455359);
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.021836, 0.0263294, 0.0336207, 0.0478185, 0.0756948, 0.158545, 0.351321, 0.846753", \
            "0.0304499, 0.0353025, 0.0424813, 0.0566641, 0.0846512, 0.167672, 0.360557, 0.856023", \
            "0.0409737, 0.048593, 0.0585844, 0.0737561, 0.101696, 0.184823, 0.377843, 0.873395", \
            "0.0541568, 0.0656108, 0.080676, 0.103566, 0.136327, 0.219409, 0.412509, 0.908176", \
            "0.0699597, 0.0864923, 0.108787, 0.143091, 0.192607, 0.28914, 0.482155, 0.977836", \
            "0.0888297, 0.111145, 0.142926, 0.193305, 0.267146, 0.411092, 0.621982, 1.11747", \
            "0.106389, 0.140099, 0.18248, 0.252997, 0.360368, 0.575057, 0.88142, 1.39773", \
            "0.122141, 0.163415, 0.225918, 0.32032, 0.46906, 0.776992, 1.22943, 1.92639" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0133979, 0.0193896, 0.0293773, 0.0493524, 0.0893137, 0.209195, 0.488935, 1.20827", \
            "0.0174369, 0.0217816, 0.0301992, 0.0493669, 0.0893223, 0.209203, 0.488933, 1.20826", \
            "0.0275014, 0.0322156, 0.0383278, 0.0534198, 0.0896817, 0.209205, 0.488946, 1.20826", \
            "0.042429, 0.049485, 0.0583991, 0.0722945, 0.100621, 0.209454, 0.488968, 1.20828", \
            "0.0655056, 0.0756653, 0.0893915, 0.110239, 0.140039, 0.227328, 0.489075, 1.20832", \
            "0.103294, 0.116328, 0.137784, 0.167707, 0.213485, 0.301158, 0.515423, 1.20846", \
            "0.165852, 0.185601, 0.20758, 0.259089, 0.325178, 0.454762, 0.649882, 1.23634", \
            "0.27656, 0.301467, 0.333417, 0.389886, 0.491083, 0.685408, 0.960961, 1.4504" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.020052, 0.0236885, 0.0295179, 0.0408142, 0.0629792, 0.128894, 0.282325, 0.676677", \
            "0.028633, 0.0330173, 0.0388425, 0.0501906, 0.0724688, 0.138521, 0.292027, 0.686416", \
            "0.0395286, 0.0462385, 0.0549968, 0.0681493, 0.0904237, 0.156584, 0.310184, 0.704626", \
            "0.0539731, 0.0641645, 0.0775864, 0.097685, 0.12639, 0.192927, 0.346578, 0.741076", \
            "0.0725658, 0.0876522, 0.107808, 0.138521, 0.1823, 0.266178, 0.419625, 0.814082", \
            "0.096536, 0.118123, 0.147228, 0.193301, 0.259319, 0.386788, 0.56659, 0.960484", \
            "0.125707, 0.156471, 0.197639, 0.263592, 0.361398, 0.554522, 0.825739, 1.25446", \
            "0.160291, 0.20636, 0.258637, 0.353214, 0.491697, 0.773093, 1.17954, 1.79175" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00986607, 0.0142962, 0.021721, 0.0365567, 0.0662343, 0.155269, 0.363034, 0.897284", \
            "0.0140046, 0.0169183, 0.0228478, 0.0365693, 0.0662461, 0.155274, 0.363029, 0.897281", \
            "0.0229623, 0.026573, 0.0311575, 0.041415, 0.0671073, 0.155292, 0.363042, 0.897276", \
            "0.0371739, 0.042289, 0.0495511, 0.0606117, 0.0793258, 0.156388, 0.363072, 0.897288", \
            "0.0591464, 0.0677676, 0.0788214, 0.0953779, 0.118464, 0.177676, 0.363848, 0.897329", \
            "0.0974369, 0.1077, 0.125835, 0.150879, 0.185513, 0.254852, 0.397806, 0.897566", \
            "0.159769, 0.174697, 0.20061, 0.238525, 0.294378, 0.396134, 0.541211, 0.9407", \
            "0.272312, 0.277186, 0.324362, 0.381741, 0.458115, 0.612949, 0.831936, 1.17717" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00208647, 0.00219302, 0.00230883, 0.00242989, 0.00252703, 0.00260468, 0.00263993, 0.00265659", \
            "0.00197829, 0.00204931, 0.0021456, 0.00227632, 0.00241124, 0.00254297, 0.00261082, 0.0026401", \
            "0.00198617, 0.00201071, 0.00205475, 0.00214743, 0.00227867, 0.00245216, 0.00256198, 0.00261773", \
            "0.00214504, 0.00212776, 0.00212695, 0.00212635, 0.00218909, 0.00234422, 0.00248869, 0.00257976", \
            "0.00264262, 0.00254629, 0.00246721, 0.00238463, 0.00230958, 0.00230996, 0.00241781, 0.0025289", \
            "0.00380193, 0.00358298, 0.00346576, 0.00316104, 0.00292831, 0.00260283, 0.00248688, 0.00251302", \
            "0.00651129, 0.00616098, 0.00563354, 0.00532036, 0.00459639, 0.00384363, 0.00314479, 0.00275496", \
            "0.0115635, 0.0111316, 0.0107697, 0.00995459, 0.00861176, 0.00693044, 0.00551656, 0.00385107" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00208629, 0.00220807, 0.00232971, 0.00244566, 0.00253141, 0.00259609, 0.00262444, 0.00263738", \
            "0.00192913, 0.00202726, 0.00214793, 0.00229373, 0.00242684, 0.00254383, 0.00260013, 0.00262618", \
            "0.00190264, 0.00195073, 0.00200797, 0.0021392, 0.00229256, 0.00246322, 0.00255875, 0.00260702", \
            "0.0020225, 0.00202598, 0.00204363, 0.0020735, 0.00216971, 0.00235691, 0.00249459, 0.00257384", \
            "0.00251301, 0.00240996, 0.00233477, 0.00225345, 0.00226404, 0.00229247, 0.00242607, 0.00252938", \
            "0.00361781, 0.0033816, 0.00334079, 0.00294959, 0.00277843, 0.00253321, 0.00246472, 0.00251347", \
            "0.00630243, 0.00607414, 0.005429, 0.00505331, 0.00430811, 0.00360425, 0.00293282, 0.00271334", \
            "0.0113412, 0.0109661, 0.0106888, 0.00962988, 0.00827014, 0.00644318, 0.00531624, 0.00358362" \
          );
        }
      }
    }
  }
  cell (vl_tap) {
    area : 4.8384;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}
