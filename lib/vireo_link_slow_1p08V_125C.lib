/* vireo-link standard cells, slow_1p08V_125C (mos_ss, 1.08 V, 125 C): NLDM tables from ngspice on the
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
   vl_rx_1: receiver, line pin A, receiver vl_rx_1, S = 0.08 V, Vm = 0.5481 V.
   vl_sdrv_1: driver, line pin Y, receiver vl_rx_1, S = 0.08 V, Vm = 0.5481 V.
   vl_wdrv_1: driver, line pin Y, receiver vl_rx_1, S = 0.08 V, Vm = 0.5481 V.
*/
library (vireo_link_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  default_max_transition : 2.5074;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (vireo_link_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : vireo_link_slow_1p08V_125C;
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
    cell_leakage_power : 304.164;
    leakage_power () {
      when : "!A";
      value : 132.957;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 475.371;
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
      capacitance : 0.00318094;
      rise_capacitance : 0.00323345;
      rise_capacitance_range (0.00287872, 0.00354204);
      fall_capacitance : 0.00312842;
      fall_capacitance_range (0.0028418, 0.00347446);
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
            "0.0304726, 0.0375441, 0.0488905, 0.07097, 0.114473, 0.244131, 0.546138, 1.32246", \
            "0.039655, 0.0465996, 0.0579561, 0.0801788, 0.123879, 0.253746, 0.55586, 1.33224", \
            "0.0554947, 0.0642352, 0.075703, 0.0978608, 0.141668, 0.271774, 0.574048, 1.35051", \
            "0.0763776, 0.0899469, 0.10764, 0.134073, 0.177769, 0.307999, 0.610474, 1.38708", \
            "0.10276, 0.123644, 0.15102, 0.191906, 0.249706, 0.380939, 0.683504, 1.46026", \
            "0.134375, 0.16529, 0.206707, 0.269527, 0.358759, 0.527534, 0.830087, 1.60682", \
            "0.170197, 0.214341, 0.274483, 0.368122, 0.504237, 0.764144, 1.12425, 1.90059", \
            "0.205881, 0.266297, 0.350056, 0.483054, 0.681741, 1.07318, 1.6171, 2.46537" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0209547, 0.0302217, 0.0456509, 0.0765345, 0.138296, 0.323582, 0.755947, 1.86773", \
            "0.0217765, 0.0302194, 0.045657, 0.0765334, 0.138297, 0.323585, 0.755946, 1.86773", \
            "0.0308767, 0.036665, 0.0486924, 0.0767632, 0.138296, 0.323593, 0.755944, 1.86773", \
            "0.0493612, 0.0568924, 0.0668984, 0.0877908, 0.140638, 0.323597, 0.755947, 1.86773", \
            "0.0782686, 0.0897268, 0.104761, 0.127717, 0.167309, 0.326307, 0.755957, 1.86772", \
            "0.122409, 0.14067, 0.164318, 0.199026, 0.248416, 0.372142, 0.757662, 1.86774", \
            "0.190695, 0.218461, 0.255293, 0.310269, 0.386387, 0.530737, 0.832095, 1.86777", \
            "0.297208, 0.336978, 0.390908, 0.473938, 0.592193, 0.811046, 1.11644, 1.95707" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0282419, 0.0342822, 0.0439284, 0.0626746, 0.0996132, 0.209759, 0.466359, 1.12599", \
            "0.0375863, 0.0435766, 0.0532966, 0.0722109, 0.109335, 0.219653, 0.476337, 1.13601", \
            "0.0532538, 0.0612014, 0.0715102, 0.0904116, 0.127666, 0.238194, 0.495004, 1.15474", \
            "0.0747238, 0.0870638, 0.103182, 0.127253, 0.164801, 0.275427, 0.532388, 1.19222", \
            "0.103411, 0.122487, 0.147467, 0.184749, 0.237367, 0.350404, 0.607342, 1.26724", \
            "0.140528, 0.16915, 0.207234, 0.26482, 0.346275, 0.499993, 0.757905, 1.41755", \
            "0.187667, 0.229157, 0.285432, 0.372098, 0.497204, 0.734708, 1.06101, 1.71905", \
            "0.244892, 0.302703, 0.382066, 0.507114, 0.691888, 1.05169, 1.54844, 2.30021" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0165294, 0.0239038, 0.0362052, 0.0608131, 0.110042, 0.257725, 0.60234, 1.48849", \
            "0.0175394, 0.024053, 0.0362072, 0.0608116, 0.110043, 0.257726, 0.60234, 1.48849", \
            "0.0265014, 0.0307351, 0.0397459, 0.0613926, 0.110047, 0.257733, 0.602338, 1.48849", \
            "0.0434327, 0.0496997, 0.0581034, 0.0733503, 0.113472, 0.25774, 0.602339, 1.48848", \
            "0.0710297, 0.0808925, 0.0934744, 0.112406, 0.142008, 0.262443, 0.602346, 1.48848", \
            "0.114491, 0.130533, 0.15074, 0.180034, 0.22078, 0.312748, 0.606939, 1.48848", \
            "0.182872, 0.208105, 0.240444, 0.287792, 0.351896, 0.470974, 0.691861, 1.48924", \
            "0.289948, 0.326882, 0.376319, 0.45028, 0.552268, 0.736376, 0.986118, 1.60238" \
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
            "0.00178923, 0.00187332, 0.00195115, 0.0020213, 0.0020715, 0.00210858, 0.00212301, 0.00213229", \
            "0.00167169, 0.00174594, 0.00183169, 0.00192778, 0.00201005, 0.0020791, 0.00210998, 0.00212496", \
            "0.00160542, 0.0016543, 0.00172207, 0.00181816, 0.00192309, 0.00203107, 0.00208708, 0.00211625", \
            "0.00161028, 0.00162882, 0.00166256, 0.00172602, 0.00182129, 0.00195699, 0.002047, 0.00209771", \
            "0.00173924, 0.00172303, 0.00171424, 0.00172225, 0.00176374, 0.00187503, 0.00198893, 0.00206745", \
            "0.00212443, 0.00205971, 0.00199179, 0.00191992, 0.00186604, 0.0018641, 0.0019388, 0.0020302", \
            "0.00306641, 0.00292535, 0.00276297, 0.00256311, 0.00235189, 0.00211977, 0.00201719, 0.00202931", \
            "0.00510281, 0.0048534, 0.00454617, 0.00413825, 0.00366449, 0.00302744, 0.00253118, 0.00223875" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0018148, 0.00190286, 0.00198015, 0.00204596, 0.00209105, 0.00212342, 0.00213702, 0.00214261", \
            "0.00167308, 0.00176145, 0.00185685, 0.00195571, 0.00203442, 0.00209698, 0.00212528, 0.00213888", \
            "0.00158132, 0.00164483, 0.00172971, 0.00184095, 0.0019506, 0.00205339, 0.00210463, 0.00212883", \
            "0.00157038, 0.00159756, 0.00164506, 0.00172959, 0.00184356, 0.00198465, 0.00206987, 0.002112", \
            "0.00169971, 0.0016871, 0.00168457, 0.00170583, 0.00176912, 0.00190314, 0.00201809, 0.00208658", \
            "0.00210226, 0.00204005, 0.00197403, 0.00190562, 0.0018614, 0.00188493, 0.00197491, 0.00205832", \
            "0.00307798, 0.00294544, 0.00278811, 0.00258867, 0.00237481, 0.0021467, 0.00206032, 0.00207309", \
            "0.0051567, 0.00493091, 0.00464511, 0.00425173, 0.0037764, 0.00311893, 0.00260952, 0.00231363" \
          );
        }
      }
    }
  }
  cell (vl_rx_1) {
    area : 48.3840;
    cell_leakage_power : 2.31256e+07;
    leakage_power () {
      when : "!A";
      value : 2.77868e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.84644e+07;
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
      capacitance : 0.0285036;
      rise_capacitance : 0.0285036;
      fall_capacitance : 0.0285036;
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
            "0.557557, 0.561967, 0.568303, 0.579035, 0.597518, 0.648039, 0.762714, 1.05591", \
            "0.559401, 0.563807, 0.570147, 0.580877, 0.59936, 0.649884, 0.764558, 1.05775", \
            "0.564365, 0.568772, 0.575109, 0.585841, 0.604325, 0.654846, 0.769521, 1.06272", \
            "0.578305, 0.58271, 0.58905, 0.59978, 0.618264, 0.668787, 0.78346, 1.07665", \
            "0.616874, 0.621285, 0.627623, 0.638356, 0.65684, 0.707362, 0.822035, 1.11523", \
            "0.71302, 0.717469, 0.723849, 0.734631, 0.75315, 0.803667, 0.918328, 1.21153", \
            "0.87278, 0.877662, 0.884595, 0.896042, 0.915076, 0.965734, 1.08028, 1.37343", \
            "1.05838, 1.06414, 1.07222, 1.08524, 1.10581, 1.15721, 1.27157, 1.56441" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.029869, 0.0326945, 0.0373157, 0.0467572, 0.0670847, 0.133533, 0.295217, 0.714193", \
            "0.0298854, 0.0326898, 0.0372921, 0.0467841, 0.0670712, 0.133529, 0.29522, 0.714193", \
            "0.0298913, 0.0326693, 0.0373099, 0.0467846, 0.0670876, 0.133535, 0.29522, 0.714192", \
            "0.0298929, 0.0326888, 0.037296, 0.0467883, 0.0670758, 0.13353, 0.29522, 0.714193", \
            "0.0299011, 0.0327087, 0.0373245, 0.0467633, 0.0670872, 0.133533, 0.295217, 0.714192", \
            "0.0303174, 0.0331253, 0.0377193, 0.0471049, 0.0673032, 0.133607, 0.295231, 0.714194", \
            "0.0349939, 0.0377033, 0.0420904, 0.0508663, 0.0699863, 0.134659, 0.295468, 0.71421", \
            "0.0437762, 0.0466156, 0.0509222, 0.0591587, 0.0765113, 0.13765, 0.296303, 0.714298" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.559372, 0.563628, 0.569777, 0.580118, 0.597313, 0.640815, 0.734531, 0.971824", \
            "0.560703, 0.564965, 0.571108, 0.58145, 0.598646, 0.642149, 0.735864, 0.973158", \
            "0.56458, 0.568839, 0.574985, 0.585327, 0.602522, 0.646025, 0.739741, 0.977034", \
            "0.576284, 0.580541, 0.586689, 0.597031, 0.614226, 0.657728, 0.751444, 0.988737", \
            "0.611251, 0.615514, 0.621659, 0.632002, 0.649202, 0.692709, 0.786425, 1.02372", \
            "0.703952, 0.708228, 0.714408, 0.724785, 0.742023, 0.785562, 0.879292, 1.1166", \
            "0.859319, 0.863937, 0.870521, 0.881439, 0.899245, 0.943342, 1.03719, 1.27446", \
            "1.04217, 1.04746, 1.05498, 1.0672, 1.08647, 1.13208, 1.22642, 1.46343" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.029063, 0.031645, 0.035734, 0.0436964, 0.0594503, 0.108494, 0.228834, 0.544828", \
            "0.029061, 0.031633, 0.0357321, 0.0436971, 0.05946, 0.108496, 0.228834, 0.544829", \
            "0.0290648, 0.0316411, 0.0357351, 0.043699, 0.0594572, 0.108496, 0.228834, 0.544829", \
            "0.0290654, 0.0316458, 0.035736, 0.0436985, 0.059453, 0.108492, 0.228834, 0.544828", \
            "0.0290719, 0.0316419, 0.0357429, 0.0437061, 0.0594684, 0.108496, 0.228835, 0.544828", \
            "0.0294286, 0.0320051, 0.0360914, 0.0439801, 0.0596852, 0.108613, 0.228861, 0.544831", \
            "0.0336703, 0.0361488, 0.0400724, 0.0475805, 0.062605, 0.110224, 0.229352, 0.544863", \
            "0.0421862, 0.0446446, 0.048485, 0.0555705, 0.0695421, 0.114696, 0.231124, 0.54507" \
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
            "0.0184098, 0.0184634, 0.0185467, 0.0186886, 0.0188994, 0.0192499, 0.0195586, 0.0197556", \
            "0.0183815, 0.018435, 0.018518, 0.0186594, 0.0188699, 0.0192203, 0.0195287, 0.0197253", \
            "0.0183508, 0.0184037, 0.0184862, 0.018627, 0.0188371, 0.0191871, 0.0194957, 0.0196927", \
            "0.018337, 0.0183895, 0.0184714, 0.0186115, 0.0188211, 0.0191707, 0.0194795, 0.0196764", \
            "0.0184309, 0.0184829, 0.0185642, 0.0187034, 0.0189124, 0.019261, 0.0195701, 0.0197678", \
            "0.0189155, 0.0189649, 0.0190426, 0.0191768, 0.0193799, 0.0197246, 0.0200333, 0.0202395", \
            "0.0204182, 0.0204487, 0.0205031, 0.0206055, 0.0207748, 0.0210923, 0.021413, 0.0216585", \
            "0.0240422, 0.0240454, 0.0240681, 0.0241258, 0.0242487, 0.0245208, 0.0248427, 0.0251222" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0181337, 0.0181964, 0.0182975, 0.0184736, 0.0187328, 0.0191265, 0.0194201, 0.0195865", \
            "0.0181101, 0.0181725, 0.0182734, 0.0184492, 0.0187083, 0.019102, 0.0193955, 0.0195618", \
            "0.0180826, 0.0181448, 0.0182455, 0.0184211, 0.01868, 0.0190734, 0.0193669, 0.0195334", \
            "0.0180697, 0.0181317, 0.0182321, 0.0184073, 0.0186659, 0.0190593, 0.0193529, 0.0195188", \
            "0.0181674, 0.0182292, 0.0183292, 0.0185039, 0.0187621, 0.0191552, 0.0194482, 0.0196154", \
            "0.0187227, 0.0187813, 0.0188767, 0.0190449, 0.0192964, 0.0196889, 0.0199864, 0.0201628", \
            "0.0204709, 0.0205053, 0.0205706, 0.0206999, 0.020911, 0.0212896, 0.0216217, 0.0218397", \
            "0.0247062, 0.0247058, 0.0247311, 0.024808, 0.0249586, 0.0252976, 0.0256513, 0.0259162" \
          );
        }
      }
    }
  }
  cell (vl_sdrv_1) {
    area : 36.2880;
    cell_leakage_power : 1.13456e+06;
    leakage_power () {
      when : "!A";
      value : 1.04774e+06;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.22138e+06;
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
      capacitance : 0.004884;
      rise_capacitance : 0.00484598;
      rise_capacitance_range (0.00461131, 0.00511472);
      fall_capacitance : 0.00492201;
      fall_capacitance_range (0.00463078, 0.00523746);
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
            "0.15795, 0.16831, 0.184255, 0.197386, 0.209094, 0.230171, 0.249497, 0.285573", \
            "0.167109, 0.177471, 0.193422, 0.206561, 0.218275, 0.239362, 0.258693, 0.294776", \
            "0.184177, 0.194562, 0.210544, 0.223701, 0.235429, 0.256533, 0.275874, 0.311969", \
            "0.217955, 0.228422, 0.244509, 0.257722, 0.269484, 0.290629, 0.309993, 0.346109", \
            "0.282528, 0.2936, 0.310323, 0.323877, 0.335851, 0.357242, 0.376742, 0.412982", \
            "0.374725, 0.389454, 0.410645, 0.426979, 0.440884, 0.464841, 0.485982, 0.524094", \
            "0.48479, 0.505579, 0.534844, 0.556631, 0.574568, 0.604096, 0.628883, 0.671531", \
            "0.59212, 0.620762, 0.661767, 0.692046, 0.71672, 0.756455, 0.788649, 0.841081" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0132451, 0.0167118, 0.0225857, 0.0278421, 0.032828, 0.042462, 0.0519797, 0.0711996", \
            "0.0132563, 0.0167276, 0.022606, 0.0278637, 0.0328466, 0.04248, 0.0519953, 0.0712122", \
            "0.0132849, 0.0167629, 0.0226442, 0.0279005, 0.0328812, 0.0425077, 0.0520194, 0.0712302", \
            "0.0133866, 0.0168608, 0.0227342, 0.0279785, 0.0329486, 0.0425584, 0.0520575, 0.0712535", \
            "0.0146474, 0.0178524, 0.0234806, 0.0285851, 0.0334588, 0.0429333, 0.0523345, 0.0714074", \
            "0.0212119, 0.0243304, 0.0296235, 0.0343226, 0.0388117, 0.0476285, 0.0564304, 0.0743861", \
            "0.0335398, 0.0366973, 0.0420343, 0.0465443, 0.0506341, 0.0583564, 0.0660861, 0.0823375", \
            "0.0542013, 0.0572201, 0.06293, 0.0677809, 0.0721004, 0.0796568, 0.086538, 0.0999413" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.17806, 0.188523, 0.204244, 0.216879, 0.227908, 0.247214, 0.264319, 0.294893", \
            "0.186285, 0.196731, 0.21244, 0.225071, 0.236098, 0.255404, 0.272509, 0.303084", \
            "0.202011, 0.212449, 0.228151, 0.240781, 0.251809, 0.271114, 0.288218, 0.318793", \
            "0.233699, 0.244156, 0.259893, 0.272537, 0.283568, 0.302872, 0.319974, 0.350544", \
            "0.295533, 0.306323, 0.322447, 0.335292, 0.346446, 0.365883, 0.383059, 0.413696", \
            "0.383905, 0.397954, 0.418004, 0.433366, 0.446313, 0.468225, 0.487077, 0.519898", \
            "0.484467, 0.50402, 0.531208, 0.55131, 0.56782, 0.59484, 0.617246, 0.654824", \
            "0.575567, 0.602209, 0.639703, 0.667089, 0.689299, 0.724897, 0.753662, 0.80019" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0150899, 0.0187416, 0.0247651, 0.0299016, 0.0345578, 0.043076, 0.0510168, 0.0661334", \
            "0.0150693, 0.0187291, 0.0247639, 0.0299005, 0.0345562, 0.0430758, 0.0510174, 0.0661354", \
            "0.0150523, 0.0187224, 0.0247632, 0.0298999, 0.0345544, 0.0430732, 0.0510149, 0.0661343", \
            "0.0150692, 0.018738, 0.0247742, 0.0299017, 0.0345482, 0.043057, 0.0509934, 0.0661113", \
            "0.0158681, 0.0193665, 0.0252375, 0.0302652, 0.0348385, 0.0432522, 0.051131, 0.0661802", \
            "0.0223811, 0.0257268, 0.0313528, 0.036154, 0.0405013, 0.0485034, 0.0560294, 0.0704732", \
            "0.0342929, 0.0376437, 0.0432563, 0.0479793, 0.0521797, 0.0597181, 0.0667158, 0.0801562", \
            "0.0532216, 0.0565729, 0.0625871, 0.067584, 0.0719832, 0.0796446, 0.0864177, 0.0987947" \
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
            "0.111093, 0.124626, 0.150194, 0.173531, 0.194514, 0.230271, 0.259292, 0.303949", \
            "0.111051, 0.124584, 0.150156, 0.173485, 0.19449, 0.230179, 0.259143, 0.304514", \
            "0.110997, 0.124534, 0.150113, 0.173428, 0.194431, 0.230239, 0.259409, 0.304339", \
            "0.110962, 0.12451, 0.150125, 0.173479, 0.194484, 0.23034, 0.259515, 0.304442", \
            "0.11103, 0.124603, 0.15026, 0.173628, 0.194667, 0.230393, 0.259572, 0.304086", \
            "0.109916, 0.124057, 0.150175, 0.173719, 0.194827, 0.230692, 0.259817, 0.304646", \
            "0.106442, 0.120608, 0.147402, 0.171406, 0.192853, 0.229239, 0.259042, 0.305071", \
            "0.106361, 0.118849, 0.143984, 0.167703, 0.18931, 0.226193, 0.256405, 0.30272" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.101055, 0.116237, 0.145691, 0.173556, 0.199425, 0.244804, 0.282298, 0.339751", \
            "0.101074, 0.116255, 0.145709, 0.173571, 0.199465, 0.244806, 0.282265, 0.340099", \
            "0.101117, 0.116297, 0.145734, 0.173584, 0.199495, 0.244834, 0.282411, 0.340035", \
            "0.101277, 0.116462, 0.145933, 0.173817, 0.199679, 0.24517, 0.282725, 0.341047", \
            "0.101753, 0.11695, 0.146505, 0.174403, 0.200401, 0.245896, 0.283647, 0.341507", \
            "0.101728, 0.117198, 0.146985, 0.175022, 0.201039, 0.246672, 0.28449, 0.342677", \
            "0.0999966, 0.11513, 0.144924, 0.172937, 0.198828, 0.244212, 0.282101, 0.34143", \
            "0.101532, 0.115499, 0.143419, 0.170271, 0.195468, 0.240071, 0.277696, 0.336786" \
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
    cell_leakage_power : 8.84654e+06;
    leakage_power () {
      when : "!A";
      value : 2364.23;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.76907e+07;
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
      capacitance : 0.00267476;
      rise_capacitance : 0.00271673;
      rise_capacitance_range (0.00265363, 0.00281735);
      fall_capacitance : 0.00263279;
      fall_capacitance_range (0.00257361, 0.00272869);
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
            "0.358578, 0.448047, 0.619189, 0.786118, 0.951209, 1.27876, 1.60457, 2.25375", \
            "0.368412, 0.457934, 0.629061, 0.795997, 0.961085, 1.28864, 1.61444, 2.26362", \
            "0.386933, 0.476398, 0.647579, 0.814499, 0.979608, 1.30717, 1.63298, 2.28216", \
            "0.423667, 0.513224, 0.684392, 0.85137, 1.01648, 1.34407, 1.66992, 2.31912", \
            "0.495696, 0.584759, 0.755766, 0.922691, 1.08782, 1.41544, 1.74129, 2.39051", \
            "0.621666, 0.707781, 0.876499, 1.04261, 1.20734, 1.53458, 1.86025, 2.50932", \
            "0.804219, 0.888569, 1.05278, 1.21706, 1.3807, 1.7069, 2.0321, 2.68072", \
            "1.02473, 1.12334, 1.28934, 1.45009, 1.61167, 1.93587, 2.2603, 2.90793" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.153812, 0.241624, 0.415898, 0.587236, 0.756312, 1.09077, 1.42418, 2.09023", \
            "0.15382, 0.241604, 0.415884, 0.587241, 0.756308, 1.09078, 1.42419, 2.09024", \
            "0.153795, 0.241608, 0.415897, 0.5872, 0.756317, 1.09078, 1.42419, 2.09023", \
            "0.1538, 0.241571, 0.415849, 0.587215, 0.75627, 1.09074, 1.42419, 2.09023", \
            "0.153998, 0.241583, 0.415903, 0.587215, 0.756321, 1.09076, 1.42419, 2.09023", \
            "0.15638, 0.242132, 0.415893, 0.587177, 0.756282, 1.09075, 1.42416, 2.09021", \
            "0.179334, 0.250498, 0.417404, 0.587632, 0.75641, 1.09073, 1.42416, 2.09021", \
            "0.234658, 0.290309, 0.428815, 0.590502, 0.757267, 1.09117, 1.42445, 2.09033" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.339111, 0.406803, 0.534048, 0.657768, 0.780184, 1.0232, 1.26496, 1.74663", \
            "0.348658, 0.416343, 0.543593, 0.66734, 0.789738, 1.03276, 1.27452, 1.75619", \
            "0.36662, 0.434337, 0.561608, 0.685332, 0.807762, 1.05078, 1.29255, 1.77422", \
            "0.402538, 0.470324, 0.597703, 0.721467, 0.843905, 1.08698, 1.32877, 1.81048", \
            "0.473534, 0.541285, 0.668662, 0.792471, 0.91499, 1.15813, 1.39997, 1.88173", \
            "0.597961, 0.664611, 0.790706, 0.913865, 1.036, 1.2788, 1.5205, 2.00213", \
            "0.766861, 0.838185, 0.965007, 1.08706, 1.20831, 1.44989, 1.69099, 2.17207", \
            "0.96177, 1.04415, 1.18233, 1.30611, 1.42651, 1.66627, 1.90633, 2.38652" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.130058, 0.194055, 0.327063, 0.461271, 0.59491, 0.859907, 1.12314, 1.64903", \
            "0.129998, 0.194022, 0.327075, 0.461288, 0.594911, 0.859907, 1.12315, 1.64903", \
            "0.130038, 0.194046, 0.32706, 0.461258, 0.594907, 0.859909, 1.12315, 1.64903", \
            "0.130048, 0.194032, 0.327075, 0.461244, 0.59487, 0.859904, 1.12315, 1.64903", \
            "0.130595, 0.194373, 0.327128, 0.461273, 0.594907, 0.859915, 1.12315, 1.64903", \
            "0.136981, 0.197409, 0.328032, 0.461511, 0.594977, 0.85991, 1.12314, 1.64902", \
            "0.166827, 0.217578, 0.336271, 0.464916, 0.596422, 0.860189, 1.12316, 1.64902", \
            "0.209384, 0.259966, 0.363317, 0.479219, 0.603721, 0.862636, 1.12428, 1.64949" \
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
            "0.0182611, 0.0162093, 0.0119527, 0.0076412, 0.00331364, -0.00536422, -0.0140929, -0.031351", \
            "0.018247, 0.0161933, 0.011935, 0.00762421, 0.00329654, -0.00537689, -0.0141214, -0.0313076", \
            "0.0182155, 0.0161671, 0.0119116, 0.00760089, 0.00327305, -0.00540232, -0.014064, -0.0313326", \
            "0.0181109, 0.0160852, 0.0118468, 0.00754276, 0.00321937, -0.00542665, -0.0140841, -0.0316594", \
            "0.0177524, 0.0157896, 0.0116134, 0.00733649, 0.00302764, -0.00567478, -0.0143787, -0.0317825", \
            "0.0171667, 0.0152948, 0.0112219, 0.00700061, 0.00272412, -0.00590589, -0.0145706, -0.0319286", \
            "0.0169482, 0.0150983, 0.0110966, 0.00692751, 0.00268595, -0.00589559, -0.0145313, -0.0318666", \
            "0.0179502, 0.0159447, 0.0118628, 0.00768317, 0.0034459, -0.00511787, -0.0137393, -0.0310568" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0185901, 0.0168752, 0.0132291, 0.0095048, 0.00575246, -0.00177794, -0.00937936, -0.0244987", \
            "0.0185383, 0.016824, 0.0131787, 0.00945222, 0.0056973, -0.00183808, -0.00943503, -0.024414", \
            "0.018445, 0.0167359, 0.0130938, 0.00936746, 0.0056146, -0.00192877, -0.00947237, -0.0245167", \
            "0.018244, 0.0165563, 0.0129306, 0.00921202, 0.00546337, -0.00204421, -0.00957323, -0.0247749", \
            "0.0177302, 0.0161036, 0.0125381, 0.00884814, 0.00511588, -0.00242037, -0.00997677, -0.0251379", \
            "0.0167837, 0.0152422, 0.0117851, 0.00815478, 0.00445638, -0.00303041, -0.0105604, -0.0256569", \
            "0.015849, 0.014324, 0.010941, 0.00736733, 0.00371015, -0.00371991, -0.0112154, -0.0262855", \
            "0.0155211, 0.0138471, 0.0103981, 0.00682476, 0.00317951, -0.00422075, -0.0116943, -0.0267369" \
          );
        }
      }
    }
  }
}
