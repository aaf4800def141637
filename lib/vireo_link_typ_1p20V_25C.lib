/* vireo-link standard cells, typ_1p20V_25C (mos_tt, 1.20 V, 25 C): NLDM tables from ngspice on the
   extracted layouts (scripts/characterize.tcl, scripts/liberty.tcl). Input slews 20-80 %, delays 50-50 %.
   Energies: mean of VDD and VSS charge times VDD, less leakage and half the load's C*V^2.
   Pin capacitance (the kit's definition): the charge into the input from the start of its edge to
   its 50 % crossing, over VDD/2; rise and fall each averaged over the table, with their ranges.
   Time step at most 1/30 of the input ramp and 1/10 of a row's fastest output edge.
   Current-mode cells (docs/cms-liberty.md): a line pin swings a little either side of its
   receiver's Vm, not rail to rail.  Its delay point is Vm, its slew the 20-80 % time of the line
   swing S about Vm (from Vm - 0.3 S to Vm + 0.3 S); a receiver's input is characterized swinging
   S, from Vm - S/2 to Vm + S/2, a driver into a lumped C (the line's) with its receiver across it.
   Such slews agree only between our line pins; a line net's STA delay is not the link's
   (docs/reports/link.md).  leakage_power is the cell's static bias current times VDD (line held
   at the state's level), not leakage; internal energy is what STA must add to it (negative where
   the line current builds up over the edge).  A line input's capacitance: small-signal, at Vm.
   vl_rx_1: receiver, line pin A, receiver vl_rx_1, S = 0.08 V, Vm = 0.6060 V.
   vl_wdrv_1: driver, line pin Y, receiver vl_rx_1, S = 0.08 V, Vm = 0.6060 V.
*/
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
      capacitance : 0.0033664;
      rise_capacitance : 0.00340993;
      rise_capacitance_range (0.00305602, 0.0037931);
      fall_capacitance : 0.00332287;
      fall_capacitance_range (0.00304823, 0.00378138);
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
            "0.0218345, 0.0263346, 0.0336248, 0.0478205, 0.0756972, 0.158548, 0.351324, 0.846757", \
            "0.0304508, 0.0352997, 0.0424773, 0.0566731, 0.0846577, 0.167683, 0.360567, 0.856035", \
            "0.0410047, 0.0485966, 0.0585948, 0.0737556, 0.101693, 0.184838, 0.377859, 0.873414", \
            "0.0543026, 0.0656759, 0.0807788, 0.103599, 0.136337, 0.219431, 0.41255, 0.90822", \
            "0.0703254, 0.0867971, 0.109079, 0.143333, 0.192744, 0.289135, 0.482195, 0.977914", \
            "0.0888605, 0.112002, 0.14372, 0.193558, 0.267264, 0.411193, 0.622087, 1.11763", \
            "0.10864, 0.140359, 0.184311, 0.254613, 0.361097, 0.575644, 0.881925, 1.39784", \
            "0.125106, 0.167554, 0.227059, 0.323108, 0.470977, 0.778068, 1.23101, 1.92705" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0134055, 0.0193852, 0.0293762, 0.0493542, 0.0893143, 0.209195, 0.488936, 1.20827", \
            "0.0174197, 0.0217005, 0.0301505, 0.0493582, 0.0893153, 0.2092, 0.488935, 1.20827", \
            "0.0272681, 0.0319279, 0.0381488, 0.0533119, 0.0896262, 0.209204, 0.488932, 1.20826", \
            "0.0419261, 0.0488404, 0.0579211, 0.0719981, 0.100334, 0.209367, 0.488943, 1.20826", \
            "0.0639459, 0.0744766, 0.0883062, 0.109121, 0.139487, 0.226739, 0.48894, 1.20826", \
            "0.0978713, 0.113316, 0.133922, 0.16567, 0.210743, 0.299664, 0.514582, 1.20828", \
            "0.15237, 0.174241, 0.204106, 0.250725, 0.319023, 0.450892, 0.64676, 1.23552", \
            "0.241012, 0.270325, 0.3121, 0.377862, 0.476798, 0.673594, 0.95037, 1.44589" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0200537, 0.0236905, 0.0295201, 0.0408167, 0.062982, 0.128898, 0.282329, 0.676681", \
            "0.0286496, 0.0330199, 0.0388495, 0.0501966, 0.0724758, 0.138529, 0.292036, 0.686425", \
            "0.0395965, 0.0462672, 0.0550244, 0.068157, 0.0904331, 0.156601, 0.310204, 0.704649", \
            "0.0541798, 0.0643241, 0.0776908, 0.0978098, 0.126463, 0.192953, 0.346615, 0.741123", \
            "0.07309, 0.0881106, 0.108231, 0.138827, 0.182527, 0.266236, 0.419699, 0.814171", \
            "0.0973199, 0.118916, 0.14824, 0.19367, 0.259887, 0.387289, 0.566658, 0.960623", \
            "0.128188, 0.158406, 0.199925, 0.265518, 0.363129, 0.555898, 0.826463, 1.25468", \
            "0.165794, 0.206759, 0.263854, 0.355092, 0.493514, 0.77489, 1.18047, 1.79339" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00986606, 0.0142961, 0.021721, 0.0365567, 0.0662343, 0.155269, 0.363034, 0.897284", \
            "0.0139798, 0.0168656, 0.0228045, 0.0365615, 0.0662374, 0.155271, 0.363033, 0.897283", \
            "0.0226136, 0.0262401, 0.0310938, 0.0412982, 0.067067, 0.155278, 0.36303, 0.897281", \
            "0.0364314, 0.0418892, 0.0490521, 0.0600303, 0.0791447, 0.156249, 0.363042, 0.897279", \
            "0.0577661, 0.0664648, 0.0776616, 0.0941188, 0.117645, 0.177021, 0.363573, 0.897278", \
            "0.0915734, 0.104726, 0.122035, 0.147791, 0.183821, 0.252526, 0.397166, 0.897302", \
            "0.146377, 0.165839, 0.191828, 0.231365, 0.287382, 0.391937, 0.539017, 0.939729", \
            "0.235208, 0.262734, 0.300301, 0.358161, 0.442664, 0.603109, 0.821321, 1.17187" \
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
            "0.00208706, 0.00219348, 0.00230919, 0.00243008, 0.00252723, 0.00260492, 0.00264058, 0.00265664", \
            "0.0019802, 0.00205098, 0.00214705, 0.00227761, 0.00241247, 0.00254414, 0.00261191, 0.00264118", \
            "0.00198075, 0.0020076, 0.00205766, 0.00215008, 0.00228118, 0.00245477, 0.00256471, 0.00262043", \
            "0.00214155, 0.0021229, 0.00211454, 0.00213036, 0.00219617, 0.00235069, 0.002495, 0.00258691", \
            "0.00262086, 0.00254153, 0.00245832, 0.00237097, 0.0023078, 0.0023243, 0.00243149, 0.00254363", \
            "0.00378223, 0.00361329, 0.00341583, 0.00317026, 0.00290921, 0.0026254, 0.00251567, 0.00254202", \
            "0.00637633, 0.00608077, 0.00571225, 0.00521264, 0.00461927, 0.00380676, 0.00317045, 0.00280685", \
            "0.0116517, 0.0112138, 0.0106297, 0.00977013, 0.00865206, 0.00694678, 0.00532788, 0.00398947" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0020867, 0.00220846, 0.00233009, 0.00244605, 0.00253183, 0.00259656, 0.00262491, 0.00263785", \
            "0.00193297, 0.00202913, 0.00214915, 0.00229487, 0.002428, 0.00254499, 0.00260134, 0.00262797", \
            "0.00189514, 0.00194095, 0.00201619, 0.00214325, 0.00229593, 0.00246675, 0.00256274, 0.00261093", \
            "0.00202377, 0.00201705, 0.00202772, 0.0020735, 0.00218095, 0.00236511, 0.00250291, 0.00258287", \
            "0.0024765, 0.00240304, 0.0023301, 0.00226374, 0.0022364, 0.00231341, 0.00244404, 0.00254826", \
            "0.00361253, 0.00344469, 0.00324867, 0.00301177, 0.00277272, 0.00254863, 0.00250338, 0.00255061", \
            "0.00618771, 0.00589216, 0.00551081, 0.00500432, 0.00440887, 0.00363382, 0.00307766, 0.00279203", \
            "0.0114462, 0.011009, 0.0103953, 0.00951164, 0.00836591, 0.00664416, 0.00508694, 0.00387291" \
          );
        }
      }
    }
  }
  cell (vl_rx_1) {
    area : 48.3840;
    cell_leakage_power : 5.97247e+07;
    leakage_power () {
      when : "!A";
      value : 6.8981e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 5.04683e+07;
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
      capacitance : 0.0444386;
      rise_capacitance : 0.0444386;
      fall_capacitance : 0.0444386;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.310543, 0.313331, 0.317355, 0.324195, 0.336001, 0.368222, 0.441198, 0.627594", \
            "0.312862, 0.315648, 0.319673, 0.326515, 0.33832, 0.370542, 0.443513, 0.629909", \
            "0.319331, 0.322119, 0.326143, 0.332986, 0.344791, 0.377014, 0.449983, 0.636379", \
            "0.337742, 0.340529, 0.344555, 0.351398, 0.363204, 0.395427, 0.468394, 0.654791", \
            "0.384551, 0.387353, 0.391396, 0.398257, 0.410074, 0.442293, 0.515259, 0.70166", \
            "0.466232, 0.46923, 0.473516, 0.480666, 0.492699, 0.524962, 0.597882, 0.784282", \
            "0.566338, 0.569769, 0.574623, 0.58255, 0.595304, 0.627874, 0.7007, 0.88698", \
            "0.685236, 0.689224, 0.694927, 0.704135, 0.71837, 0.751935, 0.824666, 1.01068" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0187511, 0.0206197, 0.0236566, 0.0298526, 0.0430325, 0.0859943, 0.190384, 0.460799", \
            "0.0188083, 0.0206617, 0.0237084, 0.029884, 0.0430615, 0.0859876, 0.190377, 0.460794", \
            "0.0187951, 0.0206415, 0.0236895, 0.0298871, 0.0430667, 0.0859886, 0.190373, 0.460795", \
            "0.018814, 0.0206732, 0.0237175, 0.029885, 0.0430678, 0.0859912, 0.190375, 0.460794", \
            "0.0189994, 0.0208433, 0.0238792, 0.0300233, 0.0431514, 0.0860243, 0.190383, 0.460796", \
            "0.0211486, 0.0229848, 0.0258997, 0.0317426, 0.0443597, 0.0864808, 0.19048, 0.460802", \
            "0.0256682, 0.0275266, 0.0304349, 0.0359643, 0.0476009, 0.0879031, 0.190859, 0.460839", \
            "0.0321734, 0.0342751, 0.037389, 0.0429091, 0.0535881, 0.0910408, 0.191781, 0.461027" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.31091, 0.313574, 0.317421, 0.32388, 0.334565, 0.361223, 0.417807, 0.560412", \
            "0.31274, 0.315408, 0.319256, 0.325716, 0.336402, 0.363061, 0.419646, 0.56225", \
            "0.318205, 0.320871, 0.324719, 0.33118, 0.341867, 0.368526, 0.42511, 0.567714", \
            "0.335029, 0.337697, 0.341545, 0.348006, 0.358692, 0.385353, 0.441937, 0.584541", \
            "0.380523, 0.383193, 0.387051, 0.393527, 0.404225, 0.4309, 0.487493, 0.630102", \
            "0.461192, 0.463997, 0.468022, 0.474717, 0.485656, 0.51259, 0.569267, 0.711881", \
            "0.561722, 0.56487, 0.569344, 0.576655, 0.588305, 0.616028, 0.673013, 0.815537", \
            "0.683183, 0.686806, 0.691976, 0.700343, 0.713281, 0.742476, 0.800146, 0.942606" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0180518, 0.0196913, 0.022274, 0.0272196, 0.036918, 0.066633, 0.139283, 0.330536", \
            "0.0180841, 0.0197149, 0.0222908, 0.0272291, 0.0369371, 0.066644, 0.139277, 0.330532", \
            "0.0180633, 0.0197084, 0.022312, 0.0272535, 0.0369383, 0.0666476, 0.139278, 0.330532", \
            "0.0180858, 0.0197106, 0.022319, 0.0272612, 0.0369521, 0.0666565, 0.139274, 0.330532", \
            "0.0182293, 0.0198635, 0.0224393, 0.0273738, 0.0370258, 0.0666903, 0.139288, 0.330534", \
            "0.0201073, 0.0216696, 0.0241904, 0.0289516, 0.0383189, 0.0674195, 0.139514, 0.330552", \
            "0.0243482, 0.0259354, 0.0283536, 0.032881, 0.0417485, 0.069671, 0.140414, 0.330649", \
            "0.0307303, 0.0324417, 0.0349488, 0.039433, 0.0477684, 0.0740002, 0.142585, 0.331194" \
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
            "0.0228575, 0.0229139, 0.0230081, 0.0231779, 0.0234425, 0.0239111, 0.0243257, 0.0245861", \
            "0.0227902, 0.0228466, 0.0229408, 0.0231112, 0.02338, 0.023842, 0.0242572, 0.0245176", \
            "0.0227167, 0.0227731, 0.0228673, 0.0230377, 0.0233059, 0.0237679, 0.0241831, 0.0244442", \
            "0.0227091, 0.0227649, 0.0228591, 0.0230295, 0.0232971, 0.0237585, 0.0241731, 0.0244347", \
            "0.023055, 0.023109, 0.0231996, 0.0233652, 0.0236268, 0.0240822, 0.0244986, 0.0247686", \
            "0.0243875, 0.0244193, 0.0244811, 0.0246071, 0.0248249, 0.0252413, 0.0256733, 0.0259901", \
            "0.0279736, 0.0279682, 0.0279874, 0.0280558, 0.0282094, 0.0285586, 0.028987, 0.0293531", \
            "0.0357838, 0.0357274, 0.035689, 0.0356854, 0.0357586, 0.0360184, 0.0364042, 0.0368026" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0225666, 0.0226398, 0.0227646, 0.0229908, 0.0233322, 0.0238494, 0.0242298, 0.024441", \
            "0.0225794, 0.0226532, 0.0227786, 0.023006, 0.0233468, 0.0238664, 0.0242432, 0.0244557", \
            "0.022651, 0.0227254, 0.0228502, 0.0230782, 0.023419, 0.0239386, 0.0243154, 0.0245278", \
            "0.022928, 0.0230012, 0.0231272, 0.023354, 0.0236948, 0.0242144, 0.02459, 0.0248036", \
            "0.0238798, 0.02395, 0.0240712, 0.024292, 0.0246268, 0.0251428, 0.0255268, 0.0257476", \
            "0.0264985, 0.0265417, 0.0266281, 0.0268021, 0.0270895, 0.0275923, 0.0280159, 0.0282859", \
            "0.0327493, 0.0327463, 0.0327775, 0.0328813, 0.0330991, 0.0335534, 0.034007, 0.0343358", \
            "0.045668, 0.0456032, 0.0455612, 0.0455756, 0.045698, 0.0460622, 0.0465116, 0.0468914" \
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
  cell (vl_wdrv_1) {
    area : 36.2880;
    cell_leakage_power : 2.20684e+07;
    leakage_power () {
      when : "!A";
      value : 293.546;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 4.41365e+07;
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
      capacitance : 0.00281737;
      rise_capacitance : 0.00285168;
      rise_capacitance_range (0.00276598, 0.00298125);
      fall_capacitance : 0.00278305;
      fall_capacitance_range (0.00270232, 0.00290293);
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.60119;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.20635, 0.251403, 0.337304, 0.4211, 0.503989, 0.668433, 0.831973, 1.15779", \
            "0.215892, 0.260987, 0.346893, 0.430705, 0.51359, 0.678032, 0.841574, 1.1674", \
            "0.233793, 0.27889, 0.364838, 0.448667, 0.531567, 0.696029, 0.859581, 1.18541", \
            "0.26892, 0.313956, 0.399928, 0.483811, 0.566747, 0.731249, 0.894824, 1.22069", \
            "0.332501, 0.376603, 0.461803, 0.545422, 0.628242, 0.792652, 0.956194, 1.28203", \
            "0.425962, 0.469796, 0.553388, 0.636118, 0.718462, 0.882432, 1.04578, 1.37145", \
            "0.543465, 0.594071, 0.679436, 0.760893, 0.842296, 1.00534, 1.16836, 1.4936", \
            "0.687261, 0.741022, 0.837987, 0.922531, 1.00343, 1.16473, 1.32668, 1.6511" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0697824, 0.107419, 0.183457, 0.25869, 0.333083, 0.480146, 0.626142, 0.917746", \
            "0.0698112, 0.107414, 0.18346, 0.258702, 0.333079, 0.480145, 0.62614, 0.917749", \
            "0.0697953, 0.107412, 0.183454, 0.258696, 0.333085, 0.480146, 0.626137, 0.917748", \
            "0.0699582, 0.107433, 0.183459, 0.258701, 0.333085, 0.480143, 0.62614, 0.917745", \
            "0.0711435, 0.107814, 0.183493, 0.258695, 0.333077, 0.480148, 0.626139, 0.917747", \
            "0.0815236, 0.112162, 0.184415, 0.258972, 0.333096, 0.480132, 0.626133, 0.917749", \
            "0.105839, 0.130574, 0.190301, 0.260612, 0.333694, 0.480403, 0.62629, 0.917751", \
            "0.120526, 0.156087, 0.212833, 0.272245, 0.338768, 0.481229, 0.626517, 0.918004" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.203834, 0.240575, 0.308699, 0.374474, 0.43948, 0.568638, 0.697229, 0.953531", \
            "0.212927, 0.249673, 0.31781, 0.383577, 0.448595, 0.577755, 0.706342, 0.962649", \
            "0.229879, 0.266639, 0.334815, 0.4006, 0.465637, 0.594811, 0.723413, 0.97973", \
            "0.263827, 0.300624, 0.368905, 0.434757, 0.499824, 0.629056, 0.757694, 1.01405", \
            "0.325845, 0.362547, 0.430609, 0.496339, 0.561336, 0.690512, 0.819131, 1.07549", \
            "0.412636, 0.451761, 0.520824, 0.586443, 0.651048, 0.779664, 0.908, 1.16411", \
            "0.517388, 0.560835, 0.635835, 0.702968, 0.767745, 0.895737, 1.02359, 1.27928", \
            "0.64113, 0.685384, 0.766688, 0.839741, 0.907308, 1.03623, 1.16344, 1.41799" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0655812, 0.0948484, 0.155559, 0.21749, 0.279608, 0.403322, 0.526237, 0.771458", \
            "0.0655923, 0.0948277, 0.155556, 0.217487, 0.279609, 0.403317, 0.526237, 0.771457", \
            "0.0656392, 0.0948488, 0.155564, 0.217488, 0.279614, 0.403325, 0.526238, 0.77146", \
            "0.065818, 0.0949971, 0.155592, 0.217491, 0.279619, 0.403317, 0.526235, 0.77146", \
            "0.0679597, 0.0962157, 0.156063, 0.217677, 0.279685, 0.403322, 0.526244, 0.771455", \
            "0.0806464, 0.105417, 0.160482, 0.219647, 0.280586, 0.403464, 0.526262, 0.771449", \
            "0.0966253, 0.123139, 0.173413, 0.227198, 0.28474, 0.405012, 0.526925, 0.771687", \
            "0.111002, 0.140401, 0.195381, 0.246269, 0.298532, 0.410628, 0.529052, 0.772109" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0233378, 0.0208205, 0.0155634, 0.0102204, 0.00484797, -0.00593102, -0.0167294, -0.038348", \
            "0.0232774, 0.0207646, 0.0155096, 0.0101669, 0.00479511, -0.00598381, -0.0167828, -0.0384007", \
            "0.023134, 0.0206453, 0.0154082, 0.0100736, 0.00470544, -0.00606923, -0.0168655, -0.0384818", \
            "0.0226739, 0.0202577, 0.0150892, 0.0097863, 0.00443625, -0.00631838, -0.017104, -0.0387083", \
            "0.0217375, 0.0194431, 0.0144156, 0.00918679, 0.00388102, -0.00682249, -0.0175798, -0.0391546", \
            "0.0209909, 0.0187439, 0.013828, 0.00867459, 0.00342059, -0.00722016, -0.017941, -0.0394744", \
            "0.0214326, 0.0190035, 0.0140095, 0.0088611, 0.00362577, -0.0069794, -0.0176733, -0.0391726", \
            "0.0244426, 0.0215816, 0.0162003, 0.0108983, 0.00558962, -0.00507579, -0.0157912, -0.0373014" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0236701, 0.0216076, 0.0171445, 0.0125433, 0.00789377, -0.0014622, -0.0108505, -0.0296619", \
            "0.0235817, 0.0215237, 0.0170628, 0.0124625, 0.00781378, -0.00154207, -0.0109303, -0.029741", \
            "0.0234105, 0.0213719, 0.0169289, 0.0123361, 0.00769143, -0.0016595, -0.0110449, -0.0298534", \
            "0.0229825, 0.0210061, 0.0166262, 0.0120647, 0.00743823, -0.00189254, -0.0112669, -0.0300642", \
            "0.0220653, 0.0201901, 0.0159446, 0.011457, 0.00687709, -0.0024001, -0.0117444, -0.0305082", \
            "0.0213128, 0.0194385, 0.0152743, 0.0108558, 0.00632477, -0.00288918, -0.0121957, -0.0309164", \
            "0.0216653, 0.0195723, 0.0152912, 0.0108626, 0.00634355, -0.00283992, -0.0121216, -0.0308081", \
            "0.0242929, 0.0217799, 0.017106, 0.0125168, 0.00792032, -0.00132669, -0.0106309, -0.0293292" \
          );
        }
      }
    }
  }
}
