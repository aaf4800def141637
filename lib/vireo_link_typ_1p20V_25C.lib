/* vireo-link standard cells, typ_1p20V_25C (mos_tt, 1.20 V, 25 C): NLDM tables from ngspice on the
   extracted layouts (scripts/characterize.tcl, scripts/liberty.tcl). Input slews 20-80 %, delays 50-50 %.
   Energies: mean of VDD and VSS charge times VDD, less leakage and half the load's C*V^2.
   Pin capacitance (the kit's definition): the charge into the input from the start of its edge to
   its 50 % crossing, over VDD/2; rise and fall each averaged over the table, with their ranges.
   Each point from two decks: delays and transitions at a time step of at most 1/10 of the
   row's fastest output edge, energies over the settling window at 1/1000 of it; the input
   ramp at 1/30 of its time.
   Current-mode cells (docs/cms-liberty.md): a line pin swings a little either side of its
   receiver's Vm, not rail to rail.  Its delay point is Vm, its slew the 20-80 % time of the line
   swing S about Vm (from Vm - 0.3 S to Vm + 0.3 S); a receiver's input is characterized swinging
   S, from Vm - S/2 to Vm + S/2, a driver into a lumped C (the line's) with its receiver across it.
   Such slews agree only between our line pins; a line net's STA delay is not the link's
   (docs/reports/link.md).  leakage_power is the cell's static bias current times VDD (line held
   at the state's level), not leakage; internal energy is what STA must add to it (negative where
   the line current builds up over the edge).  A line input's capacitance: small-signal, at Vm.
   vl_rx_1: receiver, line pin A, receiver vl_rx_1, S = 0.08 V, Vm = 0.6060 V.
   vl_sdrv_1: driver, line pin Y, receiver vl_rx_1, S = 0.08 V, Vm = 0.6060 V.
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
      capacitance : 0.00336611;
      rise_capacitance : 0.00341257;
      rise_capacitance_range (0.00305948, 0.00379372);
      fall_capacitance : 0.00331965;
      fall_capacitance_range (0.00304008, 0.00377765);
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
            "0.0218365, 0.0263335, 0.0336228, 0.0478197, 0.075697, 0.158546, 0.351324, 0.846756", \
            "0.0304478, 0.0352965, 0.0424766, 0.0566697, 0.0846551, 0.167679, 0.360564, 0.856053", \
            "0.0410091, 0.0486001, 0.0585984, 0.0737538, 0.101699, 0.184842, 0.377862, 0.873438", \
            "0.0543018, 0.0656743, 0.0807775, 0.103595, 0.136336, 0.21943, 0.412551, 0.908236", \
            "0.0703253, 0.0867897, 0.109083, 0.143338, 0.192742, 0.289135, 0.482198, 0.97793", \
            "0.0888754, 0.112006, 0.14372, 0.193554, 0.267274, 0.411205, 0.622089, 1.11764", \
            "0.108582, 0.140335, 0.18433, 0.254614, 0.361099, 0.57565, 0.881934, 1.39785", \
            "0.125095, 0.167592, 0.227048, 0.323123, 0.47103, 0.778041, 1.23105, 1.92708" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0134004, 0.0193872, 0.0293717, 0.0493521, 0.0893122, 0.209195, 0.488936, 1.20827", \
            "0.0174064, 0.0216948, 0.0301519, 0.0493561, 0.0893132, 0.209199, 0.488935, 1.20827", \
            "0.02727, 0.0319239, 0.0381529, 0.0533078, 0.0896195, 0.209203, 0.488931, 1.20826", \
            "0.041903, 0.0488207, 0.0579051, 0.071996, 0.100308, 0.209374, 0.488941, 1.20826", \
            "0.0639853, 0.0744475, 0.0882929, 0.109104, 0.139477, 0.226746, 0.488946, 1.20826", \
            "0.0979251, 0.113215, 0.133995, 0.165584, 0.210743, 0.299697, 0.514579, 1.20827", \
            "0.152333, 0.174227, 0.204064, 0.250714, 0.319071, 0.450886, 0.646754, 1.23551", \
            "0.241002, 0.27027, 0.312008, 0.377982, 0.476772, 0.673356, 0.950263, 1.44588" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0200553, 0.0236897, 0.0295214, 0.0408173, 0.0629819, 0.128898, 0.282329, 0.676681", \
            "0.028652, 0.033023, 0.0388483, 0.0501965, 0.072477, 0.138531, 0.292038, 0.686427", \
            "0.0395958, 0.0462671, 0.0550241, 0.0681583, 0.0904358, 0.156603, 0.310206, 0.704651", \
            "0.0541825, 0.0643282, 0.0776922, 0.0978118, 0.126465, 0.192956, 0.346621, 0.741128", \
            "0.0730918, 0.0881086, 0.108235, 0.138815, 0.182528, 0.266237, 0.419704, 0.814177", \
            "0.0973396, 0.118949, 0.148244, 0.193672, 0.259902, 0.387283, 0.566665, 0.960635", \
            "0.128247, 0.158436, 0.199992, 0.265484, 0.36314, 0.55594, 0.826488, 1.25469", \
            "0.165839, 0.206801, 0.263861, 0.355161, 0.49361, 0.774906, 1.18048, 1.79341" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00986662, 0.0143026, 0.0217179, 0.0365552, 0.0662329, 0.155269, 0.363035, 0.897284", \
            "0.0139727, 0.0168688, 0.0228102, 0.0365603, 0.066236, 0.155272, 0.363033, 0.897283", \
            "0.0226126, 0.0262391, 0.03109, 0.0412964, 0.0670686, 0.155278, 0.363031, 0.897282", \
            "0.0364117, 0.0418616, 0.0490549, 0.0600117, 0.079133, 0.156257, 0.363039, 0.897279", \
            "0.0578036, 0.066493, 0.0776727, 0.0941057, 0.117661, 0.177035, 0.363568, 0.897271", \
            "0.0915115, 0.104729, 0.122035, 0.147794, 0.183776, 0.252516, 0.397141, 0.897286", \
            "0.146204, 0.165706, 0.191784, 0.231219, 0.287371, 0.391869, 0.539034, 0.939733", \
            "0.23505, 0.262525, 0.300231, 0.358139, 0.442441, 0.60303, 0.821318, 1.1718" \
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
            "0.0020865, 0.00219288, 0.00230846, 0.00242929, 0.00252645, 0.00260416, 0.00263958, 0.00265524", \
            "0.00198062, 0.00205091, 0.00214673, 0.00227724, 0.00241186, 0.00254333, 0.00261039, 0.00264279", \
            "0.00198106, 0.00200884, 0.00205882, 0.00215061, 0.00228162, 0.00245491, 0.00256466, 0.00262187", \
            "0.00214117, 0.00212262, 0.00211494, 0.00213223, 0.002197, 0.00235075, 0.0024949, 0.00258721", \
            "0.00262042, 0.0025411, 0.0024579, 0.00237097, 0.0023103, 0.0023253, 0.00243209, 0.00254426", \
            "0.0037816, 0.00361239, 0.00341516, 0.00316964, 0.00290868, 0.00262735, 0.00251722, 0.00254342", \
            "0.00637329, 0.00608052, 0.00571209, 0.00521173, 0.00461848, 0.0038064, 0.00317356, 0.00280982", \
            "0.0116511, 0.0112136, 0.0106292, 0.00976889, 0.00865096, 0.0069456, 0.00532844, 0.00399402" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00208685, 0.00220864, 0.00233027, 0.00244613, 0.00253194, 0.00259663, 0.00262514, 0.00263811", \
            "0.00193337, 0.00202949, 0.00214941, 0.00229503, 0.00242809, 0.00254502, 0.00260164, 0.00262726", \
            "0.00189507, 0.0019421, 0.00201874, 0.00214402, 0.00229633, 0.00246686, 0.00256196, 0.00260992", \
            "0.002023, 0.00201642, 0.00202739, 0.00207667, 0.0021822, 0.00236547, 0.00250338, 0.00258188", \
            "0.00247571, 0.0024025, 0.00232974, 0.00226332, 0.00223944, 0.00231476, 0.00244487, 0.00254837", \
            "0.00361438, 0.00344488, 0.003249, 0.00301138, 0.00277243, 0.00255164, 0.00250652, 0.00255251", \
            "0.00618739, 0.00588864, 0.00551225, 0.00500246, 0.00440861, 0.00363317, 0.00308192, 0.0027952", \
            "0.0114512, 0.0110015, 0.0104002, 0.00951462, 0.00836478, 0.00664332, 0.00508676, 0.0038782" \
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
      capacitance : 0.043187;
      rise_capacitance : 0.043187;
      fall_capacitance : 0.043187;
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
            "0.319146, 0.321943, 0.325977, 0.33283, 0.344642, 0.376868, 0.449838, 0.636233", \
            "0.321434, 0.324229, 0.328264, 0.335116, 0.346936, 0.379162, 0.45213, 0.638526", \
            "0.327716, 0.330513, 0.334547, 0.341399, 0.353214, 0.385445, 0.458415, 0.644811", \
            "0.345651, 0.348449, 0.352484, 0.359337, 0.371151, 0.403375, 0.476346, 0.662741", \
            "0.391876, 0.394687, 0.398737, 0.405607, 0.417437, 0.44966, 0.522625, 0.709026", \
            "0.474239, 0.477235, 0.481519, 0.488671, 0.5007, 0.532965, 0.605891, 0.792288", \
            "0.574998, 0.578424, 0.583288, 0.591207, 0.603958, 0.636529, 0.709361, 0.895638", \
            "0.693894, 0.697902, 0.703612, 0.712813, 0.727052, 0.760618, 0.833356, 1.01937" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0188817, 0.0207473, 0.0237718, 0.029943, 0.0431108, 0.0860329, 0.190382, 0.460796", \
            "0.0188888, 0.0207367, 0.0237709, 0.0299377, 0.0431069, 0.0860321, 0.190383, 0.460796", \
            "0.0188982, 0.0207434, 0.0237703, 0.0299502, 0.0431132, 0.0860291, 0.190383, 0.460797", \
            "0.0189047, 0.0207471, 0.0237775, 0.0299556, 0.0431167, 0.0860296, 0.190383, 0.460797", \
            "0.0190658, 0.0209029, 0.0239199, 0.0300755, 0.0431967, 0.0860583, 0.190388, 0.460797", \
            "0.0211218, 0.022933, 0.0258563, 0.0317457, 0.0443616, 0.0865135, 0.19049, 0.460805", \
            "0.0256433, 0.0275171, 0.0304006, 0.0359384, 0.0475757, 0.0879338, 0.190885, 0.460844", \
            "0.0321471, 0.0342545, 0.0373397, 0.0428887, 0.0535773, 0.091044, 0.191816, 0.461034" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.319847, 0.322518, 0.326371, 0.332841, 0.343536, 0.370206, 0.426793, 0.569399", \
            "0.321609, 0.324279, 0.328133, 0.334603, 0.345306, 0.371975, 0.428563, 0.571169", \
            "0.326893, 0.329561, 0.333416, 0.339886, 0.350579, 0.377258, 0.433846, 0.576452", \
            "0.343169, 0.345837, 0.349693, 0.356163, 0.366857, 0.393527, 0.450115, 0.592721", \
            "0.387933, 0.390612, 0.394474, 0.400955, 0.411669, 0.438352, 0.494947, 0.637557", \
            "0.469114, 0.471922, 0.475953, 0.482652, 0.493592, 0.520525, 0.577204, 0.719817", \
            "0.570118, 0.573254, 0.577734, 0.585055, 0.596702, 0.624422, 0.681408, 0.823932", \
            "0.691518, 0.695153, 0.700336, 0.708702, 0.721634, 0.750839, 0.80851, 0.950969" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0181332, 0.0197657, 0.0223683, 0.0272963, 0.0369827, 0.0666675, 0.139287, 0.330534", \
            "0.018156, 0.0197885, 0.022357, 0.0273083, 0.03698, 0.0666763, 0.139286, 0.330535", \
            "0.0181538, 0.01979, 0.0223584, 0.0273065, 0.0369755, 0.066675, 0.139286, 0.330535", \
            "0.0181592, 0.0197948, 0.0223618, 0.0273105, 0.0369787, 0.0666767, 0.139287, 0.330535", \
            "0.0182847, 0.0199123, 0.0224752, 0.0274106, 0.0370589, 0.0667154, 0.139298, 0.330536", \
            "0.020073, 0.021665, 0.0241537, 0.0289288, 0.0382984, 0.0674178, 0.13952, 0.330553", \
            "0.0243331, 0.0259089, 0.0283361, 0.0328669, 0.0417375, 0.0696691, 0.140437, 0.330654", \
            "0.0307663, 0.0324571, 0.0349574, 0.0394393, 0.0477684, 0.0739914, 0.14261, 0.331209" \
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
            "0.0228032, 0.0228586, 0.0229513, 0.0231204, 0.0233872, 0.0238519, 0.0242621, 0.0245257", \
            "0.0227344, 0.0227898, 0.0228826, 0.0230516, 0.023319, 0.0237834, 0.0241936, 0.0244577", \
            "0.0226577, 0.0227134, 0.0228059, 0.0229752, 0.0232422, 0.0237064, 0.024116, 0.0243801", \
            "0.022638, 0.0226933, 0.0227858, 0.0229548, 0.0232219, 0.0236855, 0.0240963, 0.0243586", \
            "0.0229684, 0.0230216, 0.0231108, 0.0232754, 0.0235372, 0.023996, 0.024408, 0.0246775", \
            "0.0242737, 0.0243057, 0.0243676, 0.024494, 0.0247138, 0.025136, 0.0255623, 0.0258775", \
            "0.0278245, 0.0278198, 0.027838, 0.0279073, 0.0280623, 0.0284185, 0.0288437, 0.029199", \
            "0.0356058, 0.0355489, 0.0355083, 0.0355063, 0.035579, 0.0358428, 0.0362308, 0.0366215" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0229049, 0.0229775, 0.0231014, 0.0233264, 0.0236661, 0.024186, 0.0245636, 0.0247793", \
            "0.0229183, 0.0229907, 0.0231146, 0.0233396, 0.0236797, 0.0241994, 0.024577, 0.0247927", \
            "0.0229881, 0.0230613, 0.023185, 0.0234103, 0.0237493, 0.0242692, 0.0246456, 0.0248625", \
            "0.0232525, 0.0233249, 0.0234486, 0.0236738, 0.0240128, 0.0245329, 0.0249106, 0.0251263", \
            "0.0241852, 0.024255, 0.0243751, 0.0245946, 0.0249286, 0.0254463, 0.02583, 0.0260522", \
            "0.0267723, 0.0268158, 0.0269023, 0.0270735, 0.0273661, 0.0278682, 0.0282921, 0.0285546", \
            "0.0329782, 0.0329761, 0.0330062, 0.0331108, 0.0333313, 0.0337837, 0.0342393, 0.0345564", \
            "0.0458752, 0.0458107, 0.0457592, 0.0457792, 0.0459008, 0.0462686, 0.0467164, 0.0470905" \
          );
        }
      }
    }
  }
  cell (vl_sdrv_1) {
    area : 36.2880;
    cell_leakage_power : 3.01691e+06;
    leakage_power () {
      when : "!A";
      value : 2.82888e+06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 3.20495e+06;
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
      capacitance : 0.00510957;
      rise_capacitance : 0.0050552;
      rise_capacitance_range (0.00478405, 0.00539028);
      fall_capacitance : 0.00516394;
      fall_capacitance_range (0.00483783, 0.00555485);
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
            "0.10102, 0.10758, 0.117655, 0.125974, 0.133405, 0.146793, 0.159059, 0.181904", \
            "0.109912, 0.116482, 0.126569, 0.134893, 0.142328, 0.155723, 0.167993, 0.190843", \
            "0.126383, 0.132998, 0.143125, 0.151473, 0.158921, 0.17233, 0.184608, 0.207462", \
            "0.158517, 0.165312, 0.175643, 0.184095, 0.191607, 0.20509, 0.217406, 0.240302", \
            "0.20803, 0.21649, 0.228824, 0.238468, 0.2468, 0.261352, 0.274326, 0.297842", \
            "0.268181, 0.279674, 0.296038, 0.308359, 0.318615, 0.335783, 0.350498, 0.376324", \
            "0.331114, 0.346801, 0.369376, 0.386201, 0.399973, 0.422311, 0.440635, 0.471021", \
            "0.376613, 0.397067, 0.427566, 0.450597, 0.469466, 0.499893, 0.524433, 0.563887" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.007736, 0.00966678, 0.0130289, 0.0160863, 0.0189828, 0.0245511, 0.0300165, 0.0409878", \
            "0.0077492, 0.00968237, 0.0130428, 0.0160983, 0.0189942, 0.0245615, 0.0300258, 0.0409953", \
            "0.00778936, 0.00972184, 0.0130719, 0.0161206, 0.0190132, 0.0245759, 0.0300373, 0.0410031", \
            "0.00807922, 0.00996059, 0.0132481, 0.0162604, 0.0191286, 0.0246587, 0.0300974, 0.0410359", \
            "0.010951, 0.0126685, 0.01568, 0.0184597, 0.0211481, 0.0263791, 0.0314907, 0.0418627", \
            "0.0167087, 0.0183919, 0.0212895, 0.023841, 0.0262337, 0.0309306, 0.035691, 0.0454873", \
            "0.0268891, 0.0284422, 0.0314215, 0.0340425, 0.0363807, 0.0406198, 0.0446414, 0.052868", \
            "0.0433311, 0.0445192, 0.0474972, 0.0503271, 0.0529146, 0.0574839, 0.0615123, 0.0688416" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.116095, 0.122813, 0.13292, 0.141038, 0.148122, 0.160505, 0.171454, 0.190946", \
            "0.123969, 0.130682, 0.140781, 0.148893, 0.155972, 0.168352, 0.179297, 0.198782", \
            "0.138925, 0.145648, 0.155751, 0.163868, 0.170944, 0.183314, 0.194251, 0.213728", \
            "0.168795, 0.175617, 0.185823, 0.193981, 0.201079, 0.213467, 0.224405, 0.243878", \
            "0.21611, 0.224368, 0.236301, 0.245509, 0.253342, 0.266717, 0.278288, 0.298427", \
            "0.270848, 0.281866, 0.297406, 0.309011, 0.318611, 0.334482, 0.347799, 0.370413", \
            "0.324446, 0.339244, 0.360242, 0.375752, 0.388369, 0.408751, 0.425353, 0.452491", \
            "0.358535, 0.377673, 0.40561, 0.426397, 0.443287, 0.470363, 0.492099, 0.526863" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0087806, 0.0107853, 0.0141359, 0.0170107, 0.0196179, 0.0243677, 0.0287655, 0.0370646", \
            "0.00876756, 0.0107748, 0.0141253, 0.0170006, 0.0196065, 0.0243565, 0.0287559, 0.0370573", \
            "0.00876853, 0.0107717, 0.0141142, 0.0169824, 0.0195843, 0.0243321, 0.0287317, 0.0370358", \
            "0.00892099, 0.0108799, 0.014171, 0.0170063, 0.0195875, 0.0243121, 0.0287017, 0.0369981", \
            "0.0116383, 0.0134208, 0.0164815, 0.0191457, 0.0215917, 0.0260872, 0.0302097, 0.0380507", \
            "0.0172003, 0.0189031, 0.0218401, 0.0243871, 0.0266878, 0.0309027, 0.0348695, 0.0425144", \
            "0.0264552, 0.0280621, 0.0310539, 0.0336432, 0.0359594, 0.0400622, 0.0437673, 0.0507061", \
            "0.0405573, 0.041975, 0.0450125, 0.0477795, 0.0502726, 0.0546739, 0.0585131, 0.0653347" \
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
            "0.140774, 0.156896, 0.18683, 0.213615, 0.237253, 0.276367, 0.30711, 0.352286", \
            "0.14071, 0.156835, 0.186766, 0.213544, 0.237182, 0.276278, 0.307018, 0.352665", \
            "0.14067, 0.15681, 0.186768, 0.213563, 0.237204, 0.276381, 0.307242, 0.352736", \
            "0.140749, 0.156928, 0.186932, 0.213755, 0.237438, 0.276615, 0.307463, 0.35276", \
            "0.140155, 0.156761, 0.187122, 0.214076, 0.237803, 0.277041, 0.307864, 0.353213", \
            "0.135353, 0.152678, 0.184324, 0.212061, 0.236336, 0.276518, 0.308232, 0.354686", \
            "0.132798, 0.148624, 0.179464, 0.20742, 0.232087, 0.272835, 0.304945, 0.352085", \
            "0.138634, 0.151294, 0.177119, 0.202052, 0.22534, 0.266135, 0.299598, 0.349414" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.125347, 0.143767, 0.179333, 0.212795, 0.243668, 0.297146, 0.340778, 0.406515", \
            "0.125404, 0.143822, 0.179384, 0.212872, 0.243728, 0.297186, 0.34081, 0.406811", \
            "0.125576, 0.144005, 0.179585, 0.213074, 0.243933, 0.29749, 0.341211, 0.407156", \
            "0.126093, 0.144562, 0.180203, 0.213764, 0.244711, 0.298415, 0.342267, 0.408613", \
            "0.126937, 0.145529, 0.181356, 0.214985, 0.245994, 0.299856, 0.343788, 0.41028", \
            "0.125445, 0.143864, 0.179915, 0.213707, 0.244768, 0.298763, 0.343318, 0.410923", \
            "0.127029, 0.14416, 0.178237, 0.210761, 0.241002, 0.293948, 0.337749, 0.40519", \
            "0.132964, 0.148514, 0.17929, 0.208732, 0.236372, 0.28606, 0.328675, 0.396934" \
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
      value : 293.548;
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
      capacitance : 0.00281453;
      rise_capacitance : 0.00285243;
      rise_capacitance_range (0.0027662, 0.00298138);
      fall_capacitance : 0.00277662;
      fall_capacitance_range (0.00269328, 0.00290292);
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
            "0.206452, 0.251416, 0.337271, 0.421029, 0.503875, 0.668272, 0.831787, 1.15758", \
            "0.216022, 0.261018, 0.346851, 0.430619, 0.513475, 0.67787, 0.84138, 1.16718", \
            "0.23387, 0.278873, 0.364771, 0.448541, 0.531403, 0.695825, 0.859358, 1.18517", \
            "0.269019, 0.31399, 0.399901, 0.483712, 0.566609, 0.731072, 0.894626, 1.22048", \
            "0.332577, 0.376625, 0.461767, 0.545328, 0.628112, 0.792482, 0.956003, 1.28182", \
            "0.42599, 0.469802, 0.553361, 0.636024, 0.718323, 0.882259, 1.04559, 1.37124", \
            "0.543467, 0.594072, 0.679347, 0.760793, 0.842175, 1.00518, 1.16818, 1.49339", \
            "0.687221, 0.7408, 0.837808, 0.922333, 1.00323, 1.16448, 1.32641, 1.65081" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0694687, 0.106913, 0.182806, 0.258009, 0.332429, 0.479606, 0.625671, 0.91729", \
            "0.06948, 0.106942, 0.182797, 0.258009, 0.332417, 0.479612, 0.625665, 0.917291", \
            "0.0694791, 0.10691, 0.182797, 0.257985, 0.332408, 0.479603, 0.62567, 0.91729", \
            "0.0696131, 0.106959, 0.182798, 0.257981, 0.332407, 0.479589, 0.625658, 0.917291", \
            "0.0707505, 0.107326, 0.182841, 0.257997, 0.332405, 0.479595, 0.625656, 0.917282", \
            "0.081084, 0.111676, 0.18378, 0.258268, 0.332429, 0.47959, 0.625661, 0.917283", \
            "0.105214, 0.130014, 0.189644, 0.259928, 0.333039, 0.479863, 0.625817, 0.917296", \
            "0.119614, 0.155297, 0.21211, 0.271553, 0.338091, 0.480677, 0.626033, 0.917539" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.203898, 0.240597, 0.308672, 0.374396, 0.439374, 0.568492, 0.697057, 0.953349", \
            "0.212946, 0.249669, 0.317736, 0.383472, 0.44846, 0.577576, 0.706137, 0.962434", \
            "0.229984, 0.266682, 0.33482, 0.400565, 0.46556, 0.594696, 0.723278, 0.97958", \
            "0.263838, 0.300605, 0.368825, 0.434635, 0.499674, 0.628863, 0.757471, 1.01382", \
            "0.325923, 0.362581, 0.430604, 0.496293, 0.561262, 0.690396, 0.818992, 1.07533", \
            "0.41263, 0.451673, 0.520726, 0.586321, 0.650898, 0.779479, 0.90779, 1.16387", \
            "0.517371, 0.560848, 0.635771, 0.702909, 0.767623, 0.895612, 1.02343, 1.2791", \
            "0.641062, 0.685325, 0.766566, 0.839596, 0.90715, 1.03606, 1.16324, 1.41777" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0652972, 0.0944511, 0.155054, 0.216926, 0.279032, 0.402824, 0.52582, 0.771033", \
            "0.0652902, 0.0944462, 0.155043, 0.216914, 0.27904, 0.402821, 0.525816, 0.771031", \
            "0.0653289, 0.0944653, 0.155039, 0.216908, 0.279013, 0.40281, 0.525822, 0.771034", \
            "0.0655453, 0.0945863, 0.155064, 0.21692, 0.279026, 0.402803, 0.525809, 0.771035", \
            "0.0676596, 0.095861, 0.15557, 0.217106, 0.279096, 0.402824, 0.525813, 0.77103", \
            "0.0802131, 0.104997, 0.159937, 0.219081, 0.280003, 0.40296, 0.525833, 0.771032", \
            "0.0960254, 0.122647, 0.172891, 0.226669, 0.284161, 0.404506, 0.526503, 0.77127", \
            "0.110295, 0.139748, 0.194777, 0.245683, 0.297946, 0.410105, 0.528628, 0.771713" \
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
            "0.02333, 0.0208138, 0.015557, 0.0102143, 0.00484342, -0.00593846, -0.0167629, -0.0383756", \
            "0.0232693, 0.0207562, 0.0155018, 0.0101618, 0.00478752, -0.00599088, -0.0168115, -0.0382976", \
            "0.0231236, 0.020634, 0.0153964, 0.0100609, 0.00469406, -0.00606773, -0.0168425, -0.0383863", \
            "0.0226681, 0.0202511, 0.0150835, 0.00978118, 0.00443537, -0.00633337, -0.017127, -0.0388235", \
            "0.0217348, 0.0194374, 0.0144075, 0.00917465, 0.00386617, -0.00684241, -0.0176058, -0.0391792", \
            "0.0209853, 0.0187367, 0.0138205, 0.00866646, 0.00341126, -0.00723142, -0.0179534, -0.0394867", \
            "0.0214265, 0.0189972, 0.0140033, 0.0088545, 0.00361836, -0.00698652, -0.0176823, -0.0391825", \
            "0.0244321, 0.021571, 0.0161899, 0.0108872, 0.00557829, -0.00508717, -0.0158032, -0.0373135" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0236617, 0.0215964, 0.0171311, 0.0125318, 0.00788409, -0.00146067, -0.0108569, -0.0297534", \
            "0.0235727, 0.0215134, 0.0170527, 0.0124527, 0.00780336, -0.0015477, -0.0109381, -0.0297279", \
            "0.0234014, 0.0213626, 0.016919, 0.0123257, 0.00767963, -0.00166644, -0.0110544, -0.0298025", \
            "0.0229734, 0.0209952, 0.0166172, 0.0120565, 0.00743207, -0.00188305, -0.0112464, -0.0301228", \
            "0.0220607, 0.0201825, 0.0159334, 0.011443, 0.00686067, -0.00242144, -0.0117721, -0.0305394", \
            "0.0213042, 0.0194284, 0.0152647, 0.010845, 0.00631243, -0.00290429, -0.0122125, -0.0309356", \
            "0.0216556, 0.0195616, 0.015281, 0.0108522, 0.00633265, -0.00284992, -0.0121335, -0.0308225", \
            "0.0242818, 0.0217679, 0.017095, 0.0125047, 0.0079083, -0.00133891, -0.0106427, -0.0293459" \
          );
        }
      }
    }
  }
}
