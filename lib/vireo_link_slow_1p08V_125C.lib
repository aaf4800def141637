/* vireo-link standard cells, slow_1p08V_125C (mos_ss, 1.08 V, 125 C): NLDM tables from ngspice on the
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
   vl_rx_1: receiver, line pin A, receiver vl_rx_1, S = 0.08 V, Vm = 0.5481 V.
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
      capacitance : 0.00318141;
      rise_capacitance : 0.00323234;
      rise_capacitance_range (0.00287889, 0.0035413);
      fall_capacitance : 0.00313048;
      fall_capacitance_range (0.0028527, 0.00347372);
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
            "0.0304757, 0.0375426, 0.0488888, 0.0709704, 0.114473, 0.244133, 0.546139, 1.32246", \
            "0.0396543, 0.0466026, 0.0579617, 0.080182, 0.123882, 0.25375, 0.555863, 1.33224", \
            "0.0554916, 0.0642316, 0.0756953, 0.0978561, 0.141664, 0.271767, 0.574041, 1.3505", \
            "0.0763731, 0.0899477, 0.107641, 0.134074, 0.177775, 0.307999, 0.610474, 1.38707", \
            "0.102741, 0.123621, 0.151001, 0.19189, 0.2497, 0.380933, 0.683488, 1.46024", \
            "0.134408, 0.165294, 0.206772, 0.269557, 0.358788, 0.527574, 0.830118, 1.60684", \
            "0.170234, 0.214321, 0.274442, 0.368094, 0.504193, 0.764098, 1.12423, 1.90054", \
            "0.205772, 0.266309, 0.35012, 0.482935, 0.681701, 1.07317, 1.61707, 2.46538" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.020947, 0.0302103, 0.0456504, 0.0765307, 0.138295, 0.323586, 0.755948, 1.86773", \
            "0.0217756, 0.0302194, 0.045659, 0.0765292, 0.138296, 0.323589, 0.755946, 1.86773", \
            "0.030908, 0.0366794, 0.0486997, 0.076772, 0.138303, 0.323592, 0.755944, 1.86773", \
            "0.0493689, 0.0569058, 0.0669111, 0.0878115, 0.140655, 0.323595, 0.755951, 1.86773", \
            "0.0782679, 0.0897494, 0.104782, 0.127759, 0.167327, 0.326329, 0.755964, 1.86772", \
            "0.122302, 0.140744, 0.16429, 0.199058, 0.248422, 0.372098, 0.757684, 1.86774", \
            "0.19086, 0.218524, 0.25538, 0.310193, 0.386341, 0.530832, 0.832101, 1.86777", \
            "0.297479, 0.336669, 0.390931, 0.473886, 0.592334, 0.811086, 1.11642, 1.9571" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.028238, 0.0342799, 0.0439274, 0.0626739, 0.099613, 0.20976, 0.46636, 1.12599", \
            "0.0375839, 0.0435798, 0.0532956, 0.0722107, 0.109334, 0.219652, 0.476336, 1.13601", \
            "0.0532524, 0.0611947, 0.0715092, 0.0904104, 0.127665, 0.23819, 0.494999, 1.15473", \
            "0.0747243, 0.0870694, 0.103174, 0.127251, 0.164799, 0.275424, 0.532383, 1.19221", \
            "0.103382, 0.122445, 0.147467, 0.184742, 0.237363, 0.350398, 0.607331, 1.26723", \
            "0.140538, 0.169129, 0.207266, 0.264805, 0.346247, 0.499989, 0.757896, 1.41753", \
            "0.187733, 0.229154, 0.285422, 0.372073, 0.497199, 0.734679, 1.06102, 1.71904", \
            "0.244967, 0.302701, 0.38216, 0.506961, 0.691883, 1.0517, 1.54842, 2.3002" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0165155, 0.0238938, 0.0361958, 0.0608103, 0.110039, 0.257727, 0.602341, 1.48849", \
            "0.0175369, 0.0240595, 0.0362017, 0.060819, 0.110042, 0.257725, 0.60234, 1.48849", \
            "0.0265195, 0.030775, 0.0397566, 0.0613871, 0.110042, 0.257732, 0.602337, 1.48849", \
            "0.0434632, 0.0497173, 0.0581004, 0.0733364, 0.113493, 0.257745, 0.602341, 1.48848", \
            "0.0711018, 0.0809373, 0.0935073, 0.112439, 0.142053, 0.262446, 0.602357, 1.48848", \
            "0.114505, 0.130583, 0.1508, 0.18001, 0.220802, 0.312757, 0.606986, 1.48848", \
            "0.182974, 0.208251, 0.24045, 0.287753, 0.351915, 0.471027, 0.691926, 1.48926", \
            "0.289977, 0.327146, 0.37636, 0.450173, 0.55257, 0.736492, 0.986151, 1.60245" \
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
            "0.0017897, 0.00187378, 0.00195169, 0.00202189, 0.00207209, 0.00210922, 0.0021257, 0.00213222", \
            "0.00167115, 0.00174563, 0.00183145, 0.00192757, 0.00200994, 0.00207918, 0.0021116, 0.00212666", \
            "0.00160418, 0.00165354, 0.00172168, 0.0018179, 0.00192275, 0.00203088, 0.00208864, 0.00211656", \
            "0.00161032, 0.00162806, 0.00166091, 0.00172522, 0.00182094, 0.00195693, 0.0020485, 0.00209854", \
            "0.0017397, 0.00172341, 0.00171432, 0.00172035, 0.00176245, 0.00187449, 0.00198941, 0.00206852", \
            "0.00212497, 0.00206013, 0.00199216, 0.00192017, 0.00186414, 0.00186253, 0.00193877, 0.00203034", \
            "0.00306768, 0.00292683, 0.00276399, 0.00256381, 0.00235257, 0.00211811, 0.00201534, 0.00202823", \
            "0.00510596, 0.00485272, 0.00454607, 0.0041388, 0.0036651, 0.00302794, 0.00252819, 0.00223641" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00181473, 0.00190278, 0.0019801, 0.00204601, 0.00209105, 0.00212345, 0.00213743, 0.00214317", \
            "0.00167341, 0.00176138, 0.00185677, 0.00195572, 0.00203444, 0.00209701, 0.00212545, 0.0021378", \
            "0.00157923, 0.00164381, 0.0017293, 0.00184064, 0.00195047, 0.00205334, 0.00210474, 0.00212886", \
            "0.00157079, 0.00159743, 0.00164225, 0.00172868, 0.00184307, 0.00198437, 0.00206972, 0.00211339", \
            "0.00170039, 0.00168765, 0.00168499, 0.0017039, 0.0017672, 0.00190248, 0.00201763, 0.00208822", \
            "0.00210301, 0.00204063, 0.0019745, 0.00190602, 0.00186012, 0.00188319, 0.00197346, 0.00205876", \
            "0.00307648, 0.00294629, 0.00278853, 0.0025891, 0.0023752, 0.00214485, 0.00205731, 0.00207154", \
            "0.00515676, 0.00493366, 0.00464322, 0.00425278, 0.00377619, 0.00311941, 0.00260567, 0.0023111" \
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
            "0.541473, 0.545868, 0.552187, 0.562894, 0.581359, 0.631876, 0.746562, 1.03976", \
            "0.543389, 0.547781, 0.554098, 0.564807, 0.583274, 0.633793, 0.748471, 1.04167", \
            "0.548478, 0.552873, 0.559191, 0.5699, 0.588367, 0.638887, 0.75356, 1.04676", \
            "0.562776, 0.567171, 0.57349, 0.584199, 0.602665, 0.653183, 0.76786, 1.06106", \
            "0.602277, 0.606675, 0.612995, 0.623707, 0.642177, 0.692692, 0.807368, 1.10056", \
            "0.699461, 0.703892, 0.710261, 0.721028, 0.739529, 0.790039, 0.904703, 1.19791", \
            "0.8575, 0.862391, 0.869324, 0.880774, 0.899813, 0.950469, 1.06501, 1.35817", \
            "1.0419, 1.04765, 1.05574, 1.06877, 1.08935, 1.14076, 1.25511, 1.54796" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0296169, 0.0324306, 0.0370684, 0.0465723, 0.0669243, 0.133468, 0.295226, 0.714199", \
            "0.0296799, 0.0324918, 0.0371181, 0.046604, 0.0669819, 0.133456, 0.295213, 0.714194", \
            "0.0297451, 0.032551, 0.0371789, 0.0466211, 0.0670064, 0.133454, 0.295208, 0.714191", \
            "0.0297575, 0.0325586, 0.0371745, 0.0466431, 0.0669919, 0.133449, 0.295202, 0.71419", \
            "0.0297856, 0.032581, 0.0371796, 0.0466894, 0.0670212, 0.133456, 0.295206, 0.71419", \
            "0.0302177, 0.0330005, 0.0376036, 0.0470402, 0.0672248, 0.13354, 0.295222, 0.714192", \
            "0.0350506, 0.0377676, 0.0420983, 0.0508919, 0.0699962, 0.13462, 0.295459, 0.714207", \
            "0.0438291, 0.0466575, 0.0509826, 0.059252, 0.0765717, 0.137658, 0.29626, 0.714287" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.542726, 0.546972, 0.553104, 0.563424, 0.580595, 0.624072, 0.717783, 0.955069", \
            "0.544119, 0.548366, 0.554503, 0.564825, 0.582002, 0.625486, 0.719199, 0.956488", \
            "0.548135, 0.552382, 0.558519, 0.568842, 0.58602, 0.629504, 0.723217, 0.960505", \
            "0.560224, 0.564478, 0.570611, 0.580933, 0.598112, 0.641595, 0.735308, 0.972598", \
            "0.596255, 0.600507, 0.606643, 0.616966, 0.634147, 0.677632, 0.771344, 1.00864", \
            "0.690244, 0.694514, 0.700681, 0.71105, 0.728265, 0.771788, 0.865516, 1.10282", \
            "0.844163, 0.848768, 0.855362, 0.866276, 0.884085, 0.928182, 1.02203, 1.2593", \
            "1.02617, 1.03148, 1.03899, 1.05121, 1.07049, 1.1161, 1.21044, 1.44745" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0288509, 0.0314373, 0.0355595, 0.0435237, 0.0593146, 0.108415, 0.228831, 0.544834", \
            "0.0288957, 0.0314561, 0.0355948, 0.0435596, 0.0593428, 0.108414, 0.228823, 0.54483", \
            "0.0288856, 0.0314728, 0.0356264, 0.0435789, 0.0593664, 0.108425, 0.228813, 0.544826", \
            "0.0289341, 0.0315029, 0.0356083, 0.0435709, 0.0593758, 0.108435, 0.228816, 0.544826", \
            "0.0289411, 0.0314986, 0.0356369, 0.0436053, 0.059382, 0.108444, 0.228817, 0.544826", \
            "0.0293558, 0.0319288, 0.0360079, 0.0439261, 0.0596157, 0.108556, 0.228851, 0.544829", \
            "0.0337266, 0.0361798, 0.0400738, 0.0475688, 0.0626094, 0.110228, 0.229333, 0.544861", \
            "0.0422183, 0.0446898, 0.0484997, 0.0556223, 0.0695757, 0.114715, 0.231089, 0.545062" \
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
            "0.0184477, 0.0185006, 0.0185825, 0.0187198, 0.0189293, 0.0192847, 0.0195936, 0.0197879", \
            "0.0184213, 0.0184736, 0.0185558, 0.0186967, 0.0189062, 0.0192556, 0.0195656, 0.0197607", \
            "0.0183895, 0.0184423, 0.0185245, 0.0186649, 0.0188753, 0.0192231, 0.0195331, 0.0197288", \
            "0.0183771, 0.0184293, 0.0185114, 0.0186527, 0.0188622, 0.01921, 0.0195199, 0.0197154", \
            "0.0184773, 0.01853, 0.0186123, 0.0187527, 0.0189622, 0.0193105, 0.0196205, 0.0198164", \
            "0.0189755, 0.0190246, 0.0191035, 0.0192385, 0.0194415, 0.0197828, 0.0200949, 0.0203004", \
            "0.0204999, 0.0205302, 0.0205847, 0.0206873, 0.0208553, 0.0211679, 0.0214936, 0.0217409", \
            "0.0241542, 0.0241569, 0.0241785, 0.024239, 0.02436, 0.0246295, 0.0249492, 0.0252338" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0178584, 0.017921, 0.0180216, 0.0181969, 0.0184536, 0.0188499, 0.0191415, 0.0193134", \
            "0.0178309, 0.0178936, 0.0179951, 0.018172, 0.0184321, 0.0188242, 0.0191174, 0.0192901", \
            "0.0178047, 0.0178681, 0.017969, 0.0181458, 0.0184059, 0.0188001, 0.0190906, 0.0192628", \
            "0.0177941, 0.0178568, 0.0179582, 0.0181345, 0.0183945, 0.0187893, 0.0190793, 0.0192512", \
            "0.0179009, 0.0179636, 0.018065, 0.018241, 0.0185003, 0.0188955, 0.019185, 0.0193559", \
            "0.0184736, 0.018532, 0.0186281, 0.0187971, 0.0190487, 0.0194403, 0.0197384, 0.0199166", \
            "0.0202531, 0.0202877, 0.0203535, 0.0204826, 0.0206937, 0.0210718, 0.0214044, 0.0216258", \
            "0.0245225, 0.0245225, 0.0245462, 0.0246218, 0.0247763, 0.0251127, 0.0254643, 0.0257327" \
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
      capacitance : 0.00267854;
      rise_capacitance : 0.00271619;
      rise_capacitance_range (0.00265365, 0.00281691);
      fall_capacitance : 0.00264088;
      fall_capacitance_range (0.00258265, 0.0027283);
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
            "0.358312, 0.447914, 0.619203, 0.786236, 0.951396, 1.27905, 1.60491, 2.25414", \
            "0.368189, 0.457786, 0.629085, 0.796115, 0.961273, 1.28892, 1.61478, 2.264", \
            "0.386684, 0.476313, 0.647628, 0.814673, 0.979841, 1.3075, 1.63336, 2.28259", \
            "0.423498, 0.513111, 0.684497, 0.85156, 1.01676, 1.34444, 1.67032, 2.31956", \
            "0.495414, 0.584705, 0.755838, 0.922891, 1.08807, 1.41577, 1.74166, 2.39093", \
            "0.621449, 0.707691, 0.876579, 1.0428, 1.20759, 1.53491, 1.86061, 2.50972", \
            "0.80419, 0.888621, 1.05285, 1.21727, 1.38096, 1.70727, 2.0325, 2.68117", \
            "1.02478, 1.1234, 1.28946, 1.45029, 1.61195, 1.93626, 2.26069, 2.90837" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.154736, 0.242862, 0.417465, 0.58873, 0.757617, 1.09178, 1.4253, 2.0915", \
            "0.154734, 0.242868, 0.417459, 0.588734, 0.757617, 1.09178, 1.4253, 2.0915", \
            "0.154732, 0.24285, 0.417447, 0.588724, 0.757614, 1.09178, 1.4253, 2.0915", \
            "0.154697, 0.242797, 0.41743, 0.588711, 0.757604, 1.09177, 1.42529, 2.09149", \
            "0.154824, 0.242838, 0.417411, 0.588693, 0.757593, 1.09176, 1.42529, 2.09149", \
            "0.157085, 0.2433, 0.417449, 0.588722, 0.757602, 1.09178, 1.4253, 2.09149", \
            "0.180343, 0.251732, 0.418877, 0.589092, 0.757717, 1.09177, 1.42528, 2.09148", \
            "0.236169, 0.29164, 0.430348, 0.591938, 0.758586, 1.09221, 1.42553, 2.09158" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.338861, 0.406686, 0.534093, 0.65789, 0.780361, 1.02347, 1.26528, 1.74697", \
            "0.348436, 0.416263, 0.543684, 0.667478, 0.789955, 1.03306, 1.27486, 1.75656", \
            "0.36633, 0.434173, 0.56161, 0.685419, 0.807901, 1.05102, 1.29283, 1.77453", \
            "0.402452, 0.470302, 0.597801, 0.721648, 0.844154, 1.08731, 1.32915, 1.81087", \
            "0.473402, 0.541237, 0.668715, 0.792629, 0.915157, 1.15841, 1.40027, 1.88207", \
            "0.597895, 0.66458, 0.7908, 0.914028, 1.03622, 1.27913, 1.52086, 2.00252", \
            "0.766807, 0.83818, 0.965066, 1.08723, 1.20852, 1.4502, 1.69133, 2.17243", \
            "0.961955, 1.04428, 1.18253, 1.30627, 1.42674, 1.66658, 1.90666, 2.38691" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.130684, 0.194927, 0.328225, 0.462477, 0.596053, 0.860842, 1.12396, 1.65004", \
            "0.130681, 0.194931, 0.32822, 0.462476, 0.59605, 0.860841, 1.12395, 1.65004", \
            "0.130671, 0.194922, 0.328214, 0.462475, 0.59605, 0.860841, 1.12396, 1.65004", \
            "0.13064, 0.194895, 0.328199, 0.462458, 0.59604, 0.860836, 1.12395, 1.65004", \
            "0.131133, 0.195123, 0.328239, 0.462436, 0.59606, 0.860813, 1.12394, 1.65003", \
            "0.137529, 0.198219, 0.32911, 0.462754, 0.596131, 0.860836, 1.12394, 1.65003", \
            "0.167642, 0.21843, 0.337433, 0.466096, 0.597593, 0.861107, 1.12397, 1.65001", \
            "0.210552, 0.261093, 0.364464, 0.480395, 0.604804, 0.863491, 1.12505, 1.65045" \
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
            "0.0182655, 0.0162134, 0.0119568, 0.00764534, 0.00331575, -0.00536397, -0.0140555, -0.0314509", \
            "0.0182512, 0.0161986, 0.0119407, 0.00762824, 0.00329844, -0.00538204, -0.0140737, -0.0314692", \
            "0.0182223, 0.0161747, 0.0119195, 0.00760795, 0.00327825, -0.00540157, -0.0140932, -0.0314887", \
            "0.0181177, 0.0160924, 0.0118554, 0.00755126, 0.00322605, -0.00544984, -0.0141394, -0.0315324", \
            "0.017755, 0.0157935, 0.0116158, 0.00733956, 0.00302979, -0.00562838, -0.0143083, -0.031692", \
            "0.0171666, 0.0152952, 0.0112234, 0.00700195, 0.00272556, -0.00589471, -0.0145539, -0.0319147", \
            "0.0169539, 0.0151044, 0.0111035, 0.00693274, 0.00269118, -0.0058867, -0.0145207, -0.0318538", \
            "0.0179573, 0.0159513, 0.011869, 0.00768921, 0.00345256, -0.00510966, -0.0137306, -0.0310457" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.0667161, 0.133432, 0.266864, 0.400296, 0.533728, 0.800593, 1.06746, 1.60119");
          values ( \
            "0.0185981, 0.0168855, 0.013241, 0.00951383, 0.00575983, -0.00178097, -0.00933874, -0.0244738", \
            "0.018546, 0.0168333, 0.013188, 0.00946058, 0.00570593, -0.00183444, -0.0093928, -0.0245285", \
            "0.0184518, 0.0167439, 0.0131019, 0.00937559, 0.0056217, -0.00191851, -0.00947676, -0.0246112", \
            "0.0182514, 0.0165639, 0.0129398, 0.00922117, 0.00547105, -0.00206419, -0.0096199, -0.0247524", \
            "0.0177398, 0.0161131, 0.0125477, 0.0088575, 0.00512424, -0.00239297, -0.00993912, -0.0250615", \
            "0.0167858, 0.0152462, 0.0117904, 0.00815923, 0.00446247, -0.00301365, -0.0105359, -0.0256334", \
            "0.0158555, 0.0143307, 0.0109504, 0.00737623, 0.00371824, -0.0037082, -0.0112015, -0.0262659", \
            "0.0155289, 0.0138544, 0.010405, 0.00683265, 0.0031881, -0.00421068, -0.0116836, -0.0267212" \
          );
        }
      }
    }
  }
}
