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
            "0.00158132, 0.00164483, 0.00172971, 0.00184095, 0.0019506, 0.00205339, 0.00210463, 0.0021288", \
            "0.00157038, 0.00159756, 0.00164506, 0.00172959, 0.00184356, 0.00198465, 0.00206987, 0.002112", \
            "0.00169971, 0.0016871, 0.00168457, 0.00170583, 0.00176912, 0.00190314, 0.00201809, 0.00208658", \
            "0.00210226, 0.00204005, 0.00197403, 0.00190562, 0.0018614, 0.00188493, 0.00197491, 0.00205832", \
            "0.00307798, 0.00294544, 0.00278811, 0.00258867, 0.00237481, 0.0021467, 0.00206032, 0.00207308", \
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
      capacitance : 0.0295051;
      rise_capacitance : 0.0295051;
      fall_capacitance : 0.0295051;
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
            "0.541404, 0.545797, 0.552113, 0.562823, 0.581291, 0.631808, 0.746487, 1.03968", \
            "0.543288, 0.54768, 0.553998, 0.564707, 0.583173, 0.633695, 0.748373, 1.04157", \
            "0.548382, 0.55277, 0.55909, 0.569799, 0.588267, 0.638785, 0.753462, 1.04666", \
            "0.562682, 0.567073, 0.573393, 0.584101, 0.602569, 0.653089, 0.767766, 1.06096", \
            "0.602191, 0.606586, 0.612905, 0.623617, 0.642084, 0.692606, 0.807282, 1.10048", \
            "0.699406, 0.703843, 0.710209, 0.720974, 0.73948, 0.789992, 0.904657, 1.19786", \
            "0.857444, 0.862328, 0.869263, 0.880713, 0.89975, 0.950407, 1.06496, 1.35811", \
            "1.04184, 1.04758, 1.05567, 1.0687, 1.08928, 1.14068, 1.25504, 1.54788" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0297093, 0.0325123, 0.0371554, 0.0466403, 0.0669954, 0.133488, 0.295212, 0.714192", \
            "0.0297148, 0.0325139, 0.0371346, 0.0466352, 0.0669784, 0.133491, 0.29521, 0.714192", \
            "0.0297193, 0.0325147, 0.0371367, 0.0466537, 0.0669905, 0.133491, 0.295211, 0.714193", \
            "0.0297126, 0.032521, 0.0371306, 0.046648, 0.0669777, 0.13349, 0.295208, 0.714193", \
            "0.0297306, 0.0325403, 0.0371648, 0.0466358, 0.0669909, 0.133488, 0.295212, 0.714193", \
            "0.0301999, 0.0330131, 0.0376115, 0.047007, 0.067239, 0.133575, 0.295228, 0.714194", \
            "0.0350295, 0.0377458, 0.0420824, 0.0508785, 0.07, 0.134662, 0.295469, 0.714212", \
            "0.0438279, 0.0466174, 0.0509545, 0.0592022, 0.0765288, 0.137666, 0.296301, 0.714296" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.542665, 0.546912, 0.553047, 0.563373, 0.580551, 0.624034, 0.717746, 0.955039", \
            "0.544041, 0.548284, 0.554422, 0.564746, 0.581923, 0.625408, 0.719119, 0.956411", \
            "0.548038, 0.552283, 0.55842, 0.568745, 0.585923, 0.629406, 0.723118, 0.960411", \
            "0.560123, 0.564369, 0.570505, 0.58083, 0.598008, 0.641492, 0.735204, 0.972497", \
            "0.596169, 0.600419, 0.606553, 0.61688, 0.634065, 0.677545, 0.771257, 1.00855", \
            "0.690183, 0.694454, 0.700624, 0.71099, 0.728215, 0.771738, 0.865465, 1.10277", \
            "0.84403, 0.848636, 0.855231, 0.866147, 0.883956, 0.928054, 1.0219, 1.25917", \
            "1.02599, 1.03129, 1.03881, 1.05103, 1.0703, 1.11592, 1.21026, 1.44727" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0288799, 0.0314784, 0.0356219, 0.0435571, 0.0593485, 0.108425, 0.22882, 0.544827", \
            "0.0289047, 0.0315003, 0.0356148, 0.0435686, 0.0593463, 0.108435, 0.228818, 0.544828", \
            "0.028889, 0.0314917, 0.0356209, 0.0435568, 0.0593454, 0.108429, 0.228819, 0.544827", \
            "0.0288837, 0.0314888, 0.0356229, 0.0435562, 0.0593468, 0.108428, 0.22882, 0.544827", \
            "0.0289358, 0.0315155, 0.0356154, 0.0435926, 0.0593733, 0.108436, 0.228817, 0.544828", \
            "0.029331, 0.0319115, 0.0360058, 0.0439009, 0.0596184, 0.108566, 0.228848, 0.544829", \
            "0.0336916, 0.036159, 0.040086, 0.0475785, 0.0626157, 0.110232, 0.229349, 0.544862", \
            "0.042204, 0.0446964, 0.0484841, 0.0556033, 0.0695648, 0.114711, 0.231127, 0.545067" \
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
            "0.0184438, 0.0184976, 0.0185812, 0.0187234, 0.0189349, 0.0192862, 0.0195938, 0.0197884", \
            "0.0184154, 0.0184693, 0.0185526, 0.0186946, 0.0189059, 0.0192571, 0.0195648, 0.0197593", \
            "0.0183854, 0.0184388, 0.0185218, 0.0186635, 0.0188745, 0.0192254, 0.019533, 0.0197278", \
            "0.018374, 0.0184271, 0.0185098, 0.018651, 0.0188617, 0.0192123, 0.0195201, 0.0197153", \
            "0.0184763, 0.0185291, 0.0186114, 0.0187519, 0.0189621, 0.0193115, 0.0196201, 0.0198158", \
            "0.0189749, 0.0190246, 0.0191029, 0.0192377, 0.0194413, 0.0197865, 0.0200943, 0.0202994", \
            "0.0205, 0.0205305, 0.0205845, 0.0206875, 0.0208558, 0.0211733, 0.0214929, 0.0217373", \
            "0.0241556, 0.0241588, 0.0241799, 0.0242408, 0.0243605, 0.0246326, 0.0249545, 0.0252367" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0178537, 0.0179171, 0.018019, 0.0181964, 0.0184568, 0.0188504, 0.0191421, 0.0193062", \
            "0.0178302, 0.0178933, 0.0179951, 0.0181723, 0.0184327, 0.0188262, 0.0191177, 0.0192816", \
            "0.0178033, 0.0178664, 0.0179681, 0.0181452, 0.0184055, 0.0187987, 0.0190907, 0.0192543", \
            "0.0177927, 0.0178558, 0.0179573, 0.0181341, 0.0183943, 0.0187877, 0.0190793, 0.0192434", \
            "0.0179006, 0.0179635, 0.0180646, 0.0182411, 0.0185008, 0.0188935, 0.0191853, 0.0193502", \
            "0.0184753, 0.0185342, 0.0186302, 0.0187992, 0.0190512, 0.0194433, 0.0197402, 0.019916", \
            "0.0202523, 0.0202869, 0.020352, 0.0204808, 0.0206928, 0.0210709, 0.0214024, 0.0216215", \
            "0.0245232, 0.0245227, 0.0245469, 0.0246222, 0.0247772, 0.0251135, 0.0254677, 0.0257348" \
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
      rise_capacitance_range (0.0046113, 0.00511472);
      fall_capacitance : 0.00492201;
      fall_capacitance_range (0.00463076, 0.00523746);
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
            "0.157886, 0.168262, 0.18422, 0.197358, 0.20907, 0.230152, 0.24948, 0.28556", \
            "0.167045, 0.177423, 0.193388, 0.206533, 0.21825, 0.239341, 0.258674, 0.29476", \
            "0.184113, 0.194514, 0.21051, 0.223675, 0.235405, 0.256512, 0.275855, 0.311953", \
            "0.217891, 0.228374, 0.244475, 0.257695, 0.26946, 0.290609, 0.309976, 0.346096", \
            "0.282461, 0.29355, 0.310288, 0.323849, 0.335824, 0.357222, 0.376723, 0.412968", \
            "0.374644, 0.389396, 0.410605, 0.426949, 0.440858, 0.46482, 0.485965, 0.52408", \
            "0.484698, 0.505512, 0.534801, 0.556596, 0.57454, 0.604078, 0.628866, 0.671518", \
            "0.592011, 0.620682, 0.661714, 0.692005, 0.716686, 0.756431, 0.788629, 0.841066" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0132324, 0.0167016, 0.0225783, 0.0278367, 0.0328229, 0.0424591, 0.0519782, 0.0712012", \
            "0.0132434, 0.0167172, 0.0225984, 0.0278581, 0.0328425, 0.0424767, 0.0519937, 0.0712138", \
            "0.0132716, 0.0167528, 0.0226364, 0.0278946, 0.0328768, 0.0425047, 0.0520181, 0.0712318", \
            "0.0133737, 0.0168507, 0.0227266, 0.0279727, 0.032944, 0.0425552, 0.0520563, 0.0712552", \
            "0.0146368, 0.0178431, 0.0234737, 0.0285795, 0.0334543, 0.0429305, 0.0523332, 0.0714092", \
            "0.0212065, 0.0243255, 0.0296197, 0.03432, 0.0388096, 0.0476275, 0.0564306, 0.0743888", \
            "0.0335468, 0.0367088, 0.0420384, 0.0465488, 0.0506362, 0.0583549, 0.0660871, 0.0823432", \
            "0.0542481, 0.0572496, 0.0629493, 0.0677992, 0.0721149, 0.0796695, 0.0865492, 0.0999521" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.177998, 0.188477, 0.204213, 0.216854, 0.227887, 0.247197, 0.264305, 0.294886", \
            "0.186223, 0.196685, 0.212408, 0.225046, 0.236076, 0.255383, 0.272491, 0.303069", \
            "0.201949, 0.212403, 0.228119, 0.240759, 0.251787, 0.271093, 0.2882, 0.318778", \
            "0.233636, 0.24411, 0.259861, 0.272511, 0.283546, 0.302854, 0.31996, 0.350533", \
            "0.295469, 0.306276, 0.322416, 0.335266, 0.346422, 0.365867, 0.383042, 0.413685", \
            "0.383829, 0.397901, 0.417968, 0.433339, 0.44629, 0.468207, 0.487062, 0.519887", \
            "0.484384, 0.503955, 0.531169, 0.551279, 0.567794, 0.59482, 0.617232, 0.654813", \
            "0.575468, 0.602136, 0.639656, 0.667055, 0.689273, 0.724877, 0.753647, 0.80018" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0150766, 0.0187311, 0.024758, 0.0298968, 0.0345541, 0.0430735, 0.0510159, 0.0661354", \
            "0.0150554, 0.0187197, 0.0247566, 0.0298953, 0.0345524, 0.043074, 0.0510169, 0.0661371", \
            "0.0150396, 0.0187129, 0.0247559, 0.0298948, 0.0345515, 0.0430712, 0.0510143, 0.0661359", \
            "0.015056, 0.018728, 0.0247669, 0.0298964, 0.034545, 0.0430549, 0.0509931, 0.066113", \
            "0.0158558, 0.0193566, 0.0252309, 0.0302603, 0.0348351, 0.0432503, 0.0511304, 0.0661819", \
            "0.0223745, 0.0257215, 0.0313495, 0.0361516, 0.0404997, 0.0485034, 0.0560303, 0.070476", \
            "0.0342952, 0.0376487, 0.0432633, 0.0479846, 0.0521803, 0.0597214, 0.0667192, 0.0801587", \
            "0.0532608, 0.0566004, 0.0626054, 0.0675998, 0.0719976, 0.0796554, 0.0864289, 0.0988058" \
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
            "0.111042, 0.124575, 0.150147, 0.17349, 0.194479, 0.230245, 0.25926, 0.303975", \
            "0.110999, 0.124533, 0.15011, 0.173444, 0.194454, 0.230156, 0.259124, 0.304499", \
            "0.110945, 0.124484, 0.150067, 0.173386, 0.194396, 0.230213, 0.259382, 0.304328", \
            "0.11091, 0.12446, 0.150078, 0.173437, 0.194449, 0.230314, 0.259495, 0.304434", \
            "0.110978, 0.124552, 0.150213, 0.173586, 0.194639, 0.230368, 0.259552, 0.304075", \
            "0.109864, 0.124006, 0.150128, 0.173678, 0.194791, 0.230663, 0.259797, 0.304635", \
            "0.106392, 0.120558, 0.147357, 0.171367, 0.192819, 0.229214, 0.259023, 0.305058", \
            "0.106318, 0.118805, 0.143908, 0.167667, 0.189279, 0.22617, 0.256388, 0.302711" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.100996, 0.116178, 0.145635, 0.173504, 0.199379, 0.244767, 0.282279, 0.339697", \
            "0.101015, 0.116196, 0.145651, 0.173518, 0.199411, 0.244769, 0.282237, 0.340083", \
            "0.101058, 0.116238, 0.145677, 0.173532, 0.199447, 0.244798, 0.282388, 0.340018", \
            "0.101218, 0.116404, 0.145876, 0.173764, 0.199631, 0.245133, 0.282697, 0.341029", \
            "0.101693, 0.116891, 0.146448, 0.17435, 0.200359, 0.245858, 0.283619, 0.34149", \
            "0.101669, 0.117139, 0.146928, 0.174969, 0.200992, 0.246638, 0.284458, 0.34266", \
            "0.0999393, 0.115072, 0.144869, 0.172887, 0.198784, 0.244177, 0.282074, 0.341414", \
            "0.101479, 0.115445, 0.143336, 0.170225, 0.195427, 0.24004, 0.277672, 0.336772" \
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
      capacitance : 0.00267496;
      rise_capacitance : 0.00271693;
      rise_capacitance_range (0.00265361, 0.00281733);
      fall_capacitance : 0.00263298;
      fall_capacitance_range (0.00257359, 0.00272867);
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
            "0.358369, 0.448018, 0.619274, 0.786314, 0.951489, 1.27913, 1.60497, 2.2542", \
            "0.368248, 0.457897, 0.629141, 0.796186, 0.961359, 1.289, 1.61485, 2.26407", \
            "0.386737, 0.476375, 0.647671, 0.814707, 0.979892, 1.30754, 1.63339, 2.28261", \
            "0.423546, 0.513172, 0.684471, 0.851559, 1.01675, 1.34443, 1.67033, 2.31956", \
            "0.495467, 0.584732, 0.755825, 0.922872, 1.08806, 1.41577, 1.74167, 2.39094", \
            "0.62155, 0.707744, 0.876592, 1.04283, 1.2076, 1.53495, 1.86067, 2.50977", \
            "0.804152, 0.888558, 1.05288, 1.21726, 1.38097, 1.70726, 2.03252, 2.68118", \
            "1.02475, 1.1234, 1.28947, 1.4503, 1.61194, 1.93623, 2.26071, 2.90838" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.154691, 0.242825, 0.417408, 0.588736, 0.757631, 1.09179, 1.42531, 2.0915", \
            "0.154683, 0.242807, 0.417397, 0.588735, 0.757636, 1.0918, 1.42532, 2.0915", \
            "0.15467, 0.242841, 0.417409, 0.588708, 0.757626, 1.0918, 1.42531, 2.09151", \
            "0.154609, 0.242781, 0.417396, 0.588702, 0.757609, 1.09177, 1.42531, 2.0915", \
            "0.154854, 0.242829, 0.417411, 0.588709, 0.757609, 1.09176, 1.42529, 2.0915", \
            "0.157248, 0.243381, 0.417424, 0.588699, 0.757606, 1.09176, 1.42529, 2.09149", \
            "0.180357, 0.25175, 0.418947, 0.589131, 0.757717, 1.09176, 1.42529, 2.09148", \
            "0.23612, 0.291674, 0.430369, 0.592009, 0.758584, 1.0922, 1.42555, 2.0916" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.338994, 0.406744, 0.534115, 0.657939, 0.780411, 1.02352, 1.26531, 1.74701", \
            "0.348528, 0.416275, 0.543694, 0.6675, 0.789981, 1.03308, 1.27487, 1.75657", \
            "0.366503, 0.434282, 0.561669, 0.685509, 0.807986, 1.05111, 1.29291, 1.77461", \
            "0.402386, 0.470316, 0.597799, 0.721623, 0.844146, 1.08729, 1.32913, 1.81087", \
            "0.473324, 0.541231, 0.668751, 0.79262, 0.915204, 1.15841, 1.40031, 1.8821", \
            "0.597876, 0.664578, 0.79079, 0.914031, 1.03623, 1.27913, 1.52086, 2.00253", \
            "0.766827, 0.838201, 0.965108, 1.08724, 1.20855, 1.45021, 1.69135, 2.17246", \
            "0.961791, 1.04424, 1.18247, 1.3063, 1.42675, 1.66658, 1.90669, 2.38691" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.130585, 0.194827, 0.328194, 0.462475, 0.596069, 0.860848, 1.12396, 1.65003", \
            "0.130559, 0.194795, 0.328186, 0.462456, 0.596062, 0.860852, 1.12396, 1.65003", \
            "0.130578, 0.19482, 0.328188, 0.462472, 0.59607, 0.860848, 1.12397, 1.65003", \
            "0.130631, 0.194869, 0.328176, 0.462424, 0.596018, 0.860843, 1.12395, 1.65003", \
            "0.131151, 0.195151, 0.328249, 0.462459, 0.596023, 0.860836, 1.12395, 1.65003", \
            "0.137593, 0.198223, 0.329128, 0.462719, 0.59614, 0.860857, 1.12395, 1.65002", \
            "0.167647, 0.218471, 0.337387, 0.466108, 0.597587, 0.861113, 1.12399, 1.65001", \
            "0.210626, 0.261042, 0.364433, 0.480409, 0.604877, 0.86357, 1.12509, 1.65047" \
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
            "0.0182678, 0.0162168, 0.0119602, 0.0076493, 0.00332174, -0.0053567, -0.0140853, -0.0313435", \
            "0.0182537, 0.0162008, 0.0119426, 0.00763177, 0.00330407, -0.00536879, -0.0141138, -0.0313", \
            "0.0182221, 0.0161746, 0.0119191, 0.00760843, 0.00328061, -0.00539428, -0.0140591, -0.0313253", \
            "0.0181174, 0.0160922, 0.0118543, 0.00755078, 0.00322693, -0.00541855, -0.0140773, -0.0316511", \
            "0.0177585, 0.015797, 0.0116209, 0.00734398, 0.00303566, -0.00566677, -0.0143713, -0.0317748", \
            "0.0171726, 0.0153021, 0.0112294, 0.00700866, 0.0027316, -0.00589793, -0.0145632, -0.0319212", \
            "0.0169538, 0.0151058, 0.011104, 0.00693496, 0.00269343, -0.00587848, -0.0145232, -0.031859", \
            "0.0179575, 0.015952, 0.0118702, 0.00769065, 0.00345338, -0.00510499, -0.0137317, -0.0310487" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0185975, 0.0168838, 0.0132376, 0.00951398, 0.00576161, -0.00176935, -0.00937077, -0.0244901", \
            "0.0185457, 0.016832, 0.0131872, 0.00946086, 0.00570645, -0.00182895, -0.00942645, -0.0244069", \
            "0.0184523, 0.0167444, 0.0131024, 0.00937662, 0.00562321, -0.00192019, -0.00946375, -0.0245072", \
            "0.0182513, 0.0165642, 0.0129392, 0.00922118, 0.00547201, -0.00203557, -0.00956326, -0.024765", \
            "0.0177374, 0.0161115, 0.0125467, 0.0088567, 0.00512449, -0.00241165, -0.00996856, -0.025129", \
            "0.0167901, 0.0152499, 0.0117936, 0.00816337, 0.00446553, -0.00302191, -0.0105515, -0.0256488", \
            "0.0158559, 0.0143319, 0.0109494, 0.00737587, 0.00371873, -0.00370388, -0.0112064, -0.0262772", \
            "0.0155288, 0.0138554, 0.0104065, 0.00683334, 0.00318802, -0.00420909, -0.0116853, -0.0267233" \
          );
        }
      }
    }
  }
}
