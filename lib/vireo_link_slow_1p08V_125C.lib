/* vireo-link standard cells, slow_1p08V_125C (mos_ss, 1.08 V, 125 C): NLDM tables from ngspice on the
   extracted layouts (scripts/characterize.tcl, scripts/liberty.tcl). Input slews 20-80 %, delays 50-50 %.
   Energies: mean of VDD and VSS charge times VDD, less leakage and half the load's C*V^2.
   Pin capacitance (the kit's definition): the charge into the input from the start of its edge to
   its 50 % crossing, over VDD/2; rise and fall each averaged over the table, with their ranges.
   Time step at most 1/30 of the input ramp and 1/10 of a row's fastest output edge. */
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
      capacitance : 0.00318132;
      rise_capacitance : 0.00323221;
      rise_capacitance_range (0.00287769, 0.00354085);
      fall_capacitance : 0.00313042;
      fall_capacitance_range (0.00285248, 0.00347313);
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
            "0.0304685, 0.0375389, 0.0488856, 0.0709666, 0.114469, 0.24413, 0.546135, 1.32246", \
            "0.0396502, 0.0465976, 0.0579575, 0.0801768, 0.123877, 0.253745, 0.555857, 1.33223", \
            "0.055493, 0.0642342, 0.0757004, 0.0978589, 0.141668, 0.27177, 0.574044, 1.3505", \
            "0.0763631, 0.0899294, 0.10763, 0.134077, 0.177775, 0.307998, 0.610472, 1.38707", \
            "0.10278, 0.123645, 0.151009, 0.1919, 0.249696, 0.380941, 0.683498, 1.46025", \
            "0.134355, 0.165299, 0.206687, 0.269529, 0.358738, 0.527546, 0.830098, 1.60682", \
            "0.170191, 0.214215, 0.27441, 0.368045, 0.504176, 0.764134, 1.12428, 1.90058", \
            "0.205778, 0.266295, 0.350058, 0.482988, 0.681657, 1.0732, 1.61708, 2.4654" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0209529, 0.0302133, 0.0456475, 0.0765303, 0.138294, 0.323586, 0.755948, 1.86773", \
            "0.0217971, 0.0302236, 0.0456565, 0.0765344, 0.138298, 0.32359, 0.755946, 1.86773", \
            "0.0309253, 0.0367091, 0.0487273, 0.0767792, 0.138298, 0.323594, 0.755944, 1.86773", \
            "0.0494805, 0.0570281, 0.0669675, 0.0878566, 0.14069, 0.3236, 0.755953, 1.86773", \
            "0.0783017, 0.0898932, 0.104932, 0.127858, 0.167373, 0.326294, 0.755966, 1.86772", \
            "0.122583, 0.140667, 0.164537, 0.199092, 0.248634, 0.372209, 0.757715, 1.86775", \
            "0.191154, 0.218602, 0.255401, 0.310419, 0.386428, 0.530983, 0.832256, 1.86775", \
            "0.297789, 0.33697, 0.391259, 0.474278, 0.592557, 0.811185, 1.11657, 1.95711" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0282352, 0.0342771, 0.0439243, 0.0626704, 0.0996093, 0.209756, 0.466355, 1.12599", \
            "0.0375835, 0.0435784, 0.0532944, 0.0722088, 0.109332, 0.219649, 0.476333, 1.136", \
            "0.0532379, 0.0611909, 0.0715111, 0.0904113, 0.127665, 0.23819, 0.494999, 1.15473", \
            "0.0747322, 0.08706, 0.103165, 0.127255, 0.164801, 0.275422, 0.532382, 1.19221", \
            "0.103409, 0.122459, 0.14744, 0.184733, 0.237371, 0.350403, 0.607335, 1.26724", \
            "0.140489, 0.169122, 0.207205, 0.264773, 0.346248, 0.499972, 0.757907, 1.41754", \
            "0.187716, 0.229127, 0.285387, 0.372019, 0.497206, 0.734676, 1.06104, 1.71905", \
            "0.244824, 0.302591, 0.38211, 0.507047, 0.691809, 1.05165, 1.54838, 2.30022" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0165155, 0.0238938, 0.0361957, 0.0608102, 0.110039, 0.257727, 0.602341, 1.48849", \
            "0.0175432, 0.0240642, 0.0361991, 0.0608177, 0.110045, 0.257725, 0.60234, 1.48849", \
            "0.0265061, 0.0307936, 0.0397637, 0.0614059, 0.110048, 0.257735, 0.602337, 1.48849", \
            "0.0435502, 0.0498077, 0.0581493, 0.0733517, 0.1135, 0.257739, 0.60234, 1.48848", \
            "0.0712379, 0.0810328, 0.0935877, 0.112514, 0.14205, 0.262464, 0.602357, 1.48847", \
            "0.114627, 0.130609, 0.150737, 0.180129, 0.220929, 0.312859, 0.607015, 1.48849", \
            "0.183254, 0.208065, 0.240655, 0.287848, 0.352213, 0.471147, 0.691926, 1.48929", \
            "0.290062, 0.327282, 0.376451, 0.450489, 0.552675, 0.736668, 0.986326, 1.60238" \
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
            "0.00178938, 0.0018736, 0.0019516, 0.00202182, 0.00207205, 0.00210918, 0.00212567, 0.00213219", \
            "0.00167076, 0.00174524, 0.00183113, 0.00192731, 0.00200967, 0.00207893, 0.00211114, 0.0021262", \
            "0.00160504, 0.00165373, 0.00172159, 0.00181772, 0.00192262, 0.00203067, 0.00208816, 0.00211662", \
            "0.0016107, 0.00162955, 0.00166229, 0.00172544, 0.00182076, 0.00195669, 0.002048, 0.00209858", \
            "0.00173977, 0.00172343, 0.00171489, 0.00172273, 0.00176282, 0.00187414, 0.00198887, 0.002068", \
            "0.00212537, 0.00206046, 0.00199238, 0.00192054, 0.0018671, 0.00186297, 0.0019383, 0.00202988", \
            "0.00306787, 0.00292651, 0.00276381, 0.00256379, 0.00235263, 0.00212045, 0.00201578, 0.00202867", \
            "0.0051033, 0.00485453, 0.00454722, 0.00413936, 0.0036654, 0.00302843, 0.00253044, 0.00223755" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00181449, 0.00190259, 0.00197992, 0.00204586, 0.00209086, 0.0021232, 0.00213702, 0.00214276", \
            "0.0016733, 0.00176119, 0.00185656, 0.00195551, 0.00203419, 0.0020967, 0.00212502, 0.00213736", \
            "0.00158082, 0.00164396, 0.00172915, 0.00184044, 0.0019502, 0.00205302, 0.00210426, 0.00212892", \
            "0.00157068, 0.00159871, 0.00164482, 0.00172876, 0.00184279, 0.0019839, 0.00206919, 0.00211286", \
            "0.00170073, 0.00168775, 0.00168512, 0.00170789, 0.00176761, 0.00190198, 0.00201661, 0.0020872", \
            "0.00210373, 0.00204105, 0.00197449, 0.00190601, 0.001863, 0.00188333, 0.00197289, 0.00205766", \
            "0.00307833, 0.00294613, 0.00278847, 0.00258925, 0.00237538, 0.00214884, 0.0020579, 0.00207212", \
            "0.00515826, 0.00493099, 0.00464622, 0.00425223, 0.00377717, 0.00311964, 0.00260902, 0.00231171" \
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
