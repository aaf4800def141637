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
            "0.310464, 0.313253, 0.317277, 0.324118, 0.335924, 0.368147, 0.441118, 0.627514", \
            "0.312813, 0.315602, 0.319626, 0.326467, 0.33828, 0.370502, 0.443474, 0.62987", \
            "0.319276, 0.322063, 0.326089, 0.33293, 0.344736, 0.376959, 0.449929, 0.636324", \
            "0.337683, 0.340471, 0.344496, 0.351339, 0.363144, 0.395368, 0.468338, 0.654734", \
            "0.384521, 0.387326, 0.391367, 0.398228, 0.410043, 0.442265, 0.515231, 0.701633", \
            "0.466203, 0.469201, 0.473485, 0.480634, 0.492665, 0.52493, 0.597854, 0.784252", \
            "0.566318, 0.569748, 0.57461, 0.582533, 0.595286, 0.627857, 0.700689, 0.886966", \
            "0.685201, 0.68921, 0.694918, 0.704123, 0.718361, 0.751924, 0.82466, 1.01068" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0188037, 0.0206522, 0.023684, 0.029877, 0.0430619, 0.0860061, 0.190378, 0.460796", \
            "0.0188018, 0.0206559, 0.0236795, 0.0298753, 0.0430612, 0.086006, 0.190378, 0.460796", \
            "0.0187977, 0.0206387, 0.0236902, 0.0298733, 0.0430569, 0.0860093, 0.190378, 0.460795", \
            "0.0187996, 0.0206621, 0.0236938, 0.0298765, 0.0430655, 0.0860103, 0.190379, 0.460796", \
            "0.0189849, 0.0208427, 0.0238502, 0.0300103, 0.043153, 0.0860412, 0.190385, 0.460796", \
            "0.0211493, 0.022965, 0.0258634, 0.0317401, 0.0443596, 0.0865135, 0.19049, 0.460804", \
            "0.025655, 0.0275286, 0.0304195, 0.03595, 0.0475851, 0.0879385, 0.190885, 0.460843", \
            "0.0321523, 0.0342627, 0.0373429, 0.0428904, 0.0535935, 0.0910417, 0.191817, 0.461036" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.310867, 0.313532, 0.31738, 0.323842, 0.334528, 0.361187, 0.417771, 0.560376", \
            "0.31269, 0.315358, 0.319204, 0.325666, 0.336361, 0.363021, 0.419604, 0.562209", \
            "0.31816, 0.320826, 0.324673, 0.331136, 0.341821, 0.36848, 0.425064, 0.56767", \
            "0.33497, 0.337637, 0.341484, 0.347947, 0.358633, 0.385294, 0.441878, 0.584483", \
            "0.380509, 0.38318, 0.38704, 0.393514, 0.404212, 0.430887, 0.487479, 0.630089", \
            "0.461099, 0.463908, 0.467938, 0.474635, 0.485575, 0.51251, 0.569188, 0.711801", \
            "0.561609, 0.564765, 0.569244, 0.576562, 0.588208, 0.615931, 0.672917, 0.815441", \
            "0.683049, 0.68668, 0.691867, 0.700234, 0.713165, 0.742366, 0.800036, 0.942498" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0180607, 0.0197094, 0.0223027, 0.027232, 0.0369285, 0.0666446, 0.139276, 0.330533", \
            "0.0180773, 0.0197045, 0.0222903, 0.0272429, 0.0369366, 0.0666347, 0.139279, 0.330534", \
            "0.0180844, 0.0197171, 0.0222898, 0.0272488, 0.036935, 0.0666394, 0.139279, 0.330534", \
            "0.0180788, 0.0197039, 0.0223014, 0.0272441, 0.03694, 0.0666358, 0.139279, 0.330534", \
            "0.0182202, 0.0198573, 0.0224302, 0.0273547, 0.0370237, 0.0666879, 0.139291, 0.330534", \
            "0.0200771, 0.0216589, 0.0241513, 0.0289166, 0.0383033, 0.067427, 0.139517, 0.330554", \
            "0.0243537, 0.0259178, 0.028351, 0.032878, 0.0417446, 0.0696719, 0.14044, 0.330652", \
            "0.0307525, 0.0324561, 0.0349599, 0.0394396, 0.0477856, 0.0739899, 0.142609, 0.331208" \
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
            "0.0228568, 0.0229132, 0.0230074, 0.0231783, 0.0234473, 0.0239137, 0.0243233, 0.0245833", \
            "0.0227894, 0.0228459, 0.0229402, 0.0231113, 0.0233805, 0.0238458, 0.0242554, 0.0245159", \
            "0.0227159, 0.0227727, 0.0228667, 0.0230376, 0.023307, 0.0237724, 0.0241814, 0.0244419", \
            "0.0227074, 0.0227638, 0.0228577, 0.0230287, 0.0232975, 0.0237635, 0.0241719, 0.0244348", \
            "0.023055, 0.0231091, 0.0231994, 0.0233654, 0.0236278, 0.0240878, 0.0244986, 0.0247681", \
            "0.0243877, 0.0244191, 0.0244816, 0.024608, 0.0248272, 0.0252488, 0.0256745, 0.0259819", \
            "0.0279757, 0.0279704, 0.0279886, 0.0280579, 0.0282123, 0.0285679, 0.0289901, 0.0293406", \
            "0.0357804, 0.0357259, 0.0356901, 0.0356875, 0.0357608, 0.0360222, 0.0364072, 0.0367907" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0225655, 0.0226394, 0.0227649, 0.0229922, 0.0233341, 0.0238542, 0.02423, 0.0244427", \
            "0.0225802, 0.0226539, 0.0227797, 0.0230073, 0.0233497, 0.0238688, 0.0242434, 0.0244573", \
            "0.0226522, 0.022727, 0.0228524, 0.0230794, 0.0234213, 0.0239404, 0.0243156, 0.0245289", \
            "0.0229279, 0.0230016, 0.023127, 0.0233539, 0.023696, 0.0242155, 0.0245902, 0.0248053", \
            "0.0238826, 0.0239529, 0.0240741, 0.0242952, 0.0246298, 0.0251481, 0.0255306, 0.0257528", \
            "0.0265011, 0.0265434, 0.0266299, 0.0268047, 0.0270913, 0.0275952, 0.0280197, 0.028281", \
            "0.0327448, 0.0327427, 0.032774, 0.032878, 0.0330967, 0.0335497, 0.0340047, 0.0343212", \
            "0.045655, 0.0455893, 0.0455624, 0.0455722, 0.0456968, 0.0460622, 0.0465094, 0.0468763" \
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
      fall_capacitance : 0.00516395;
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
            "0.100981, 0.107551, 0.117635, 0.125957, 0.133391, 0.146782, 0.159049, 0.181896", \
            "0.109873, 0.116454, 0.126549, 0.134877, 0.142314, 0.155711, 0.167983, 0.190836", \
            "0.126344, 0.132968, 0.143105, 0.151457, 0.158907, 0.172318, 0.184598, 0.207455", \
            "0.158477, 0.165281, 0.175622, 0.184078, 0.191593, 0.205079, 0.217396, 0.240295", \
            "0.207985, 0.216458, 0.228801, 0.23845, 0.246785, 0.26134, 0.274316, 0.297834", \
            "0.268128, 0.279635, 0.296013, 0.308339, 0.318599, 0.335771, 0.350487, 0.376316", \
            "0.331058, 0.346757, 0.369347, 0.38618, 0.399955, 0.422298, 0.440624, 0.471014", \
            "0.376573, 0.397028, 0.427538, 0.450576, 0.469448, 0.499881, 0.524426, 0.563882" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.00772994, 0.00966186, 0.0130253, 0.0160838, 0.0189811, 0.0245507, 0.030017, 0.0409903", \
            "0.00774317, 0.00967749, 0.0130392, 0.0160959, 0.0189924, 0.024561, 0.0300263, 0.0409979", \
            "0.00778338, 0.009717, 0.0130688, 0.016118, 0.0190115, 0.0245753, 0.0300378, 0.0410057", \
            "0.00807349, 0.00995598, 0.0132448, 0.016258, 0.0191269, 0.0246582, 0.030098, 0.0410384", \
            "0.0109483, 0.0126663, 0.0156784, 0.0184585, 0.0211474, 0.0263794, 0.0314919, 0.0418656", \
            "0.0167135, 0.018395, 0.0212914, 0.0238431, 0.0262359, 0.030933, 0.0356938, 0.0454915", \
            "0.0269125, 0.0284577, 0.0314321, 0.0340512, 0.0363894, 0.0406267, 0.0446478, 0.0528748", \
            "0.0433989, 0.0445653, 0.0475271, 0.0503505, 0.0529365, 0.0575025, 0.0615274, 0.0688544" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.116058, 0.122786, 0.132901, 0.141023, 0.148109, 0.160497, 0.171446, 0.190937", \
            "0.123932, 0.130655, 0.140762, 0.148878, 0.15596, 0.16834, 0.179287, 0.198778", \
            "0.138887, 0.145619, 0.155733, 0.163853, 0.170931, 0.183304, 0.194243, 0.213722", \
            "0.168757, 0.175588, 0.185804, 0.193966, 0.201066, 0.213457, 0.224397, 0.243872", \
            "0.216067, 0.224337, 0.23628, 0.245493, 0.253329, 0.266706, 0.27828, 0.29842", \
            "0.270798, 0.28183, 0.297383, 0.308993, 0.318597, 0.334471, 0.34779, 0.370407", \
            "0.324393, 0.339205, 0.360216, 0.375733, 0.388354, 0.40874, 0.425344, 0.452485", \
            "0.358491, 0.377638, 0.405587, 0.426378, 0.443272, 0.470355, 0.492091, 0.526862" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.00877447, 0.0107804, 0.014133, 0.017009, 0.0196168, 0.0243677, 0.028766, 0.0370666", \
            "0.00876178, 0.0107704, 0.0141226, 0.0169984, 0.019605, 0.0243565, 0.0287567, 0.0370594", \
            "0.0087626, 0.0107671, 0.0141114, 0.0169801, 0.0195831, 0.0243322, 0.0287325, 0.0370379", \
            "0.00891517, 0.0108754, 0.0141682, 0.0170045, 0.0195864, 0.0243119, 0.0287023, 0.0370001", \
            "0.0116351, 0.0134186, 0.0164802, 0.0191451, 0.0215915, 0.026088, 0.0302111, 0.0380531", \
            "0.017206, 0.0189061, 0.021842, 0.0243892, 0.0266902, 0.0309054, 0.0348726, 0.0425181", \
            "0.026477, 0.0280754, 0.0310636, 0.0336518, 0.0359672, 0.0400693, 0.0437743, 0.050713", \
            "0.040617, 0.0420133, 0.0450399, 0.0478028, 0.050289, 0.0546904, 0.0585269, 0.0653475" \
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
            "0.140714, 0.156837, 0.186776, 0.213569, 0.237214, 0.276341, 0.307092, 0.352278", \
            "0.14065, 0.156776, 0.186712, 0.213498, 0.237143, 0.276251, 0.307, 0.352658", \
            "0.140609, 0.156751, 0.186714, 0.213517, 0.237165, 0.276354, 0.307223, 0.352728", \
            "0.140689, 0.156869, 0.186878, 0.213709, 0.2374, 0.276588, 0.307445, 0.352753", \
            "0.140094, 0.156702, 0.187068, 0.21403, 0.237764, 0.277014, 0.307845, 0.353206", \
            "0.135294, 0.15262, 0.184272, 0.212017, 0.236299, 0.276492, 0.308215, 0.354678", \
            "0.132746, 0.148572, 0.179417, 0.207379, 0.232053, 0.272811, 0.304929, 0.352079", \
            "0.138594, 0.151255, 0.177085, 0.202022, 0.225315, 0.266117, 0.299585, 0.34941" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.125275, 0.143696, 0.179265, 0.212732, 0.243612, 0.297103, 0.340747, 0.406499", \
            "0.125332, 0.143751, 0.179316, 0.212809, 0.243673, 0.297144, 0.340778, 0.406795", \
            "0.125504, 0.143934, 0.179517, 0.213012, 0.243878, 0.297448, 0.34118, 0.40714", \
            "0.126021, 0.144491, 0.180134, 0.213702, 0.244654, 0.298373, 0.342235, 0.408596", \
            "0.126865, 0.145457, 0.181287, 0.214922, 0.245938, 0.299813, 0.343757, 0.410264", \
            "0.125375, 0.143793, 0.179848, 0.213646, 0.244714, 0.298723, 0.343287, 0.410907", \
            "0.126963, 0.144094, 0.178175, 0.210704, 0.240952, 0.293911, 0.337721, 0.405175", \
            "0.132909, 0.14846, 0.179241, 0.208689, 0.236334, 0.286031, 0.328654, 0.396923" \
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
      capacitance : 0.00281451;
      rise_capacitance : 0.00285241;
      rise_capacitance_range (0.00276618, 0.00298138);
      fall_capacitance : 0.0027766;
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
            "0.20636, 0.251406, 0.337313, 0.42112, 0.504011, 0.66845, 0.831984, 1.1578", \
            "0.215945, 0.260974, 0.346902, 0.430707, 0.5136, 0.678044, 0.841583, 1.1674", \
            "0.233782, 0.278857, 0.364814, 0.44864, 0.531539, 0.696004, 0.859556, 1.18539", \
            "0.268947, 0.313952, 0.399947, 0.483811, 0.566744, 0.731248, 0.894822, 1.2207", \
            "0.332502, 0.3766, 0.461814, 0.545412, 0.628245, 0.792659, 0.956201, 1.28204", \
            "0.425946, 0.469788, 0.553405, 0.636116, 0.718443, 0.882435, 1.04578, 1.37145", \
            "0.543473, 0.594092, 0.679401, 0.760887, 0.842303, 1.00535, 1.16838, 1.49362", \
            "0.687234, 0.740865, 0.837903, 0.922441, 1.00336, 1.16466, 1.32661, 1.65103" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0697924, 0.107406, 0.183461, 0.258713, 0.333099, 0.48016, 0.626149, 0.917754", \
            "0.0698058, 0.1074, 0.183457, 0.2587, 0.333106, 0.480154, 0.626151, 0.917753", \
            "0.0698044, 0.107404, 0.183456, 0.258699, 0.333081, 0.480154, 0.62615, 0.917753", \
            "0.0699435, 0.107441, 0.183453, 0.258693, 0.333083, 0.480144, 0.62614, 0.917753", \
            "0.0710868, 0.107808, 0.183498, 0.258705, 0.333071, 0.480138, 0.626139, 0.917746", \
            "0.0814946, 0.112192, 0.184435, 0.258966, 0.333104, 0.480139, 0.626133, 0.917752", \
            "0.105843, 0.130597, 0.190308, 0.260629, 0.333713, 0.480409, 0.626308, 0.917765", \
            "0.120518, 0.156073, 0.212802, 0.272251, 0.338765, 0.481223, 0.62651, 0.918009" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.203864, 0.240564, 0.308719, 0.374483, 0.439499, 0.568655, 0.69724, 0.953549", \
            "0.212899, 0.249642, 0.317788, 0.383554, 0.448575, 0.577736, 0.706325, 0.962631", \
            "0.229939, 0.266683, 0.33486, 0.400651, 0.465678, 0.594854, 0.723457, 0.979781", \
            "0.263788, 0.3006, 0.368865, 0.43472, 0.499791, 0.629019, 0.757651, 1.01402", \
            "0.32587, 0.362564, 0.430642, 0.496368, 0.561383, 0.690555, 0.819171, 1.07553", \
            "0.412606, 0.45168, 0.520774, 0.586407, 0.651015, 0.779635, 0.907964, 1.16407", \
            "0.517379, 0.56088, 0.635839, 0.703007, 0.767741, 0.895772, 1.02362, 1.27931", \
            "0.641099, 0.685383, 0.76667, 0.839719, 0.907287, 1.03622, 1.16342, 1.41796" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0655943, 0.0948367, 0.155557, 0.21749, 0.279615, 0.403324, 0.526242, 0.771462", \
            "0.0655881, 0.0948323, 0.155571, 0.217492, 0.279609, 0.40333, 0.526246, 0.771461", \
            "0.0656249, 0.0948498, 0.155539, 0.217482, 0.279606, 0.403318, 0.526242, 0.77146", \
            "0.065836, 0.0949697, 0.155584, 0.217492, 0.279613, 0.403319, 0.526235, 0.771459", \
            "0.0679714, 0.0962466, 0.156085, 0.217676, 0.279685, 0.403334, 0.526237, 0.771455", \
            "0.0806153, 0.105427, 0.16046, 0.21966, 0.280588, 0.40347, 0.526255, 0.771452", \
            "0.0966139, 0.123184, 0.173437, 0.227243, 0.28474, 0.405016, 0.526927, 0.771691", \
            "0.111023, 0.140438, 0.195396, 0.246275, 0.298519, 0.410611, 0.529051, 0.772141" \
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
            "0.0233375, 0.0208227, 0.015566, 0.0102234, 0.00485242, -0.00592886, -0.0167539, -0.0383696", \
            "0.0232768, 0.0207651, 0.0155108, 0.0101707, 0.00479712, -0.00598128, -0.0168019, -0.0382916", \
            "0.023131, 0.0206428, 0.0154054, 0.0100699, 0.00470366, -0.00605873, -0.0168329, -0.0383743", \
            "0.0226753, 0.0202598, 0.0150924, 0.00979072, 0.00444431, -0.00632371, -0.0171174, -0.0388175", \
            "0.0217417, 0.0194459, 0.0144163, 0.00918353, 0.00387571, -0.00683341, -0.0175962, -0.0391672", \
            "0.020992, 0.0187445, 0.0138292, 0.00867528, 0.00342014, -0.00722242, -0.0179444, -0.0394808", \
            "0.0214349, 0.0190051, 0.014012, 0.00886386, 0.0036273, -0.00697758, -0.0176733, -0.0391705", \
            "0.0244423, 0.0215806, 0.0161995, 0.0108962, 0.00558729, -0.00507817, -0.0157936, -0.0373075" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0236696, 0.0216058, 0.0171411, 0.0125426, 0.00789423, -0.00145047, -0.0108461, -0.0297474", \
            "0.0235812, 0.0215234, 0.0170629, 0.0124629, 0.0078141, -0.00153756, -0.0109274, -0.0297219", \
            "0.02341, 0.0213726, 0.0169291, 0.0123357, 0.00769043, -0.00165624, -0.0110442, -0.0297905", \
            "0.0229811, 0.021005, 0.0166273, 0.0120667, 0.00744227, -0.00187285, -0.0112361, -0.0301168", \
            "0.0220682, 0.0201917, 0.0159434, 0.0114531, 0.00687087, -0.00241124, -0.0117619, -0.0305334", \
            "0.0213123, 0.0194375, 0.015274, 0.010855, 0.00632257, -0.00289415, -0.0122018, -0.0309236", \
            "0.0216652, 0.0195714, 0.0152909, 0.0108622, 0.00634273, -0.00283978, -0.0121227, -0.0308105", \
            "0.0242932, 0.0217787, 0.0171052, 0.0125149, 0.0079185, -0.00132871, -0.0106331, -0.0293339" \
          );
        }
      }
    }
  }
}
