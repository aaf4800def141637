/* vireo-link standard cells, typ_1p20V_25C (mos_tt, 1.20 V, 25 C): NLDM tables from ngspice on the
   extracted layouts (scripts/characterize.tcl, scripts/liberty.tcl). Input slews 20-80 %, delays 50-50 %.
   Energies: mean of VDD and VSS charge times VDD, less leakage and half the load's C*V^2.
   Pin capacitance (the kit's definition): the charge into the input from the start of its edge to
   its 50 % crossing, over VDD/2; rise and fall each averaged over the table, with their ranges.
   Time step at most 1/30 of the input ramp and 1/10 of a row's fastest output edge. */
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
      capacitance : 0.00336616;
      rise_capacitance : 0.00340978;
      rise_capacitance_range (0.00305523, 0.00379277);
      fall_capacitance : 0.00332254;
      fall_capacitance_range (0.00304832, 0.00377648);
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
            "0.030452, 0.0352995, 0.042476, 0.0566715, 0.0846558, 0.167681, 0.360565, 0.856032", \
            "0.0410029, 0.0485969, 0.0586008, 0.073761, 0.101699, 0.18484, 0.377862, 0.873417", \
            "0.0543013, 0.0656827, 0.0807756, 0.103597, 0.136339, 0.219434, 0.412552, 0.90822", \
            "0.0703025, 0.0867874, 0.109086, 0.143328, 0.192746, 0.289142, 0.482198, 0.977919", \
            "0.0888607, 0.111965, 0.143721, 0.19357, 0.267266, 0.411195, 0.622097, 1.11764", \
            "0.108564, 0.140282, 0.184297, 0.254632, 0.361052, 0.575653, 0.881947, 1.39786", \
            "0.125073, 0.167541, 0.227083, 0.323192, 0.471001, 0.77805, 1.23102, 1.92709" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0133979, 0.0193896, 0.0293773, 0.0493524, 0.0893137, 0.209195, 0.488935, 1.20827", \
            "0.017432, 0.0217042, 0.0301557, 0.0493579, 0.0893161, 0.2092, 0.488935, 1.20827", \
            "0.0273033, 0.0319798, 0.0381687, 0.0533217, 0.0896188, 0.209202, 0.488932, 1.20826", \
            "0.0419553, 0.0488517, 0.0579739, 0.0720303, 0.100315, 0.209379, 0.488942, 1.20826", \
            "0.0640607, 0.0745101, 0.0883841, 0.109128, 0.139509, 0.226789, 0.488949, 1.20826", \
            "0.0980663, 0.113337, 0.134011, 0.165743, 0.210868, 0.29973, 0.514583, 1.20828", \
            "0.152615, 0.174554, 0.204163, 0.25085, 0.319178, 0.450956, 0.646858, 1.23557", \
            "0.241019, 0.270779, 0.3122, 0.378039, 0.476903, 0.673491, 0.950384, 1.44593" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.020052, 0.0236885, 0.0295179, 0.0408142, 0.0629792, 0.128894, 0.282325, 0.676677", \
            "0.0286477, 0.0330221, 0.0388508, 0.0501977, 0.0724767, 0.13853, 0.292036, 0.686425", \
            "0.0395888, 0.0462607, 0.0550177, 0.0681595, 0.0904358, 0.156601, 0.310205, 0.704649", \
            "0.0541756, 0.0643066, 0.0776917, 0.0977977, 0.126458, 0.192957, 0.346617, 0.741124", \
            "0.0730842, 0.0880788, 0.108219, 0.138825, 0.182516, 0.26624, 0.419705, 0.814174", \
            "0.0973291, 0.118874, 0.148184, 0.193684, 0.259899, 0.387297, 0.566663, 0.960631", \
            "0.128184, 0.158411, 0.199937, 0.265486, 0.363143, 0.555938, 0.826502, 1.25469", \
            "0.165802, 0.20691, 0.263828, 0.355101, 0.493557, 0.774919, 1.18047, 1.79341" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00986607, 0.0142962, 0.021721, 0.0365567, 0.0662343, 0.155269, 0.363034, 0.897284", \
            "0.014, 0.0168759, 0.0228093, 0.0365625, 0.0662368, 0.15527, 0.363033, 0.897283", \
            "0.0226747, 0.0263049, 0.0310959, 0.0413053, 0.0670905, 0.15528, 0.363029, 0.897282", \
            "0.0364498, 0.0419643, 0.0491015, 0.0600879, 0.0791426, 0.156254, 0.363041, 0.897278", \
            "0.0578929, 0.0664984, 0.0777346, 0.0941579, 0.117679, 0.177035, 0.36358, 0.897276", \
            "0.0916687, 0.104801, 0.122155, 0.14797, 0.183788, 0.25258, 0.397161, 0.897305", \
            "0.146221, 0.165866, 0.191942, 0.231455, 0.287523, 0.392013, 0.539109, 0.939777", \
            "0.235533, 0.262947, 0.300094, 0.358457, 0.442532, 0.603207, 0.821398, 1.17189" \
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
            "0.00198041, 0.00205088, 0.00214686, 0.00227744, 0.00241231, 0.00254401, 0.00261197, 0.00264124", \
            "0.00198155, 0.0020092, 0.00205832, 0.00215007, 0.00228099, 0.00245446, 0.00256417, 0.00262049", \
            "0.00214163, 0.00212311, 0.00211596, 0.00213214, 0.00219637, 0.00235046, 0.00249504, 0.00258697", \
            "0.00262113, 0.00254169, 0.00245842, 0.00237185, 0.00231059, 0.00232436, 0.00243091, 0.00254306", \
            "0.00378285, 0.00361337, 0.00341595, 0.00317028, 0.0029095, 0.00262699, 0.00251604, 0.00254238", \
            "0.00637387, 0.00608161, 0.00571338, 0.00521286, 0.00461954, 0.00380789, 0.00317207, 0.00280785", \
            "0.0116522, 0.0112155, 0.0106309, 0.00977051, 0.00865251, 0.006947, 0.0053303, 0.00399145" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00208629, 0.00220807, 0.00232971, 0.00244566, 0.00253141, 0.00259609, 0.00262444, 0.00263738", \
            "0.00193349, 0.00202911, 0.00214903, 0.00229468, 0.00242784, 0.00254478, 0.00260137, 0.0026274", \
            "0.00189556, 0.00194386, 0.00201777, 0.00214338, 0.0022958, 0.00246646, 0.00256227, 0.00261046", \
            "0.00202346, 0.00201697, 0.00202846, 0.00207732, 0.00218097, 0.00236455, 0.00250231, 0.00258229", \
            "0.00247719, 0.00240336, 0.00233005, 0.00226402, 0.00224168, 0.00231324, 0.00244344, 0.00254767", \
            "0.00361478, 0.00344543, 0.00324952, 0.00301182, 0.00277306, 0.00255223, 0.002504, 0.00255121", \
            "0.00618725, 0.00588793, 0.00551285, 0.0050032, 0.00440945, 0.00363419, 0.0030803, 0.00279282", \
            "0.0114531, 0.0110017, 0.0104016, 0.00951557, 0.00836606, 0.00664441, 0.00508814, 0.0038759" \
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
