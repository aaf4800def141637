/* vireo-link standard cells, slow_1p08V_125C (mos_ss, 1.08 V, 125 C): NLDM tables from ngspice on the
   extracted layouts (scripts/characterize.tcl, scripts/liberty.tcl). Input slews 20-80 %, delays 50-50 %.
   Energies: mean of VDD and VSS charge times VDD, less leakage and half the load's C*V^2. */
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
      capacitance : 0.00428741;
      rise_capacitance : 0.00428558;
      rise_capacitance_range (0.00426499, 0.00434058);
      fall_capacitance : 0.00428925;
      fall_capacitance_range (0.00426005, 0.00432495);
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
            "0.0396577, 0.0466033, 0.0579554, 0.0801749, 0.123873, 0.253739, 0.555852, 1.33223", \
            "0.0554758, 0.0642219, 0.075712, 0.0978564, 0.141656, 0.271752, 0.574024, 1.35048", \
            "0.07633, 0.0898421, 0.107563, 0.134061, 0.177769, 0.307959, 0.610426, 1.38702", \
            "0.102505, 0.123322, 0.150948, 0.191751, 0.249581, 0.380871, 0.683402, 1.46015", \
            "0.133723, 0.164882, 0.206108, 0.269288, 0.358283, 0.527443, 0.829964, 1.60664", \
            "0.169135, 0.21234, 0.272896, 0.36658, 0.502869, 0.763478, 1.12414, 1.90029", \
            "0.20543, 0.262401, 0.349523, 0.481829, 0.6787, 1.07144, 1.6163, 2.46519" \
          );
        }
        rise_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0209529, 0.0302133, 0.0456475, 0.0765303, 0.138294, 0.323586, 0.755948, 1.86773", \
            "0.0218147, 0.030237, 0.045665, 0.0765357, 0.1383, 0.323592, 0.755945, 1.86773", \
            "0.0309757, 0.0368033, 0.0488229, 0.0768261, 0.138302, 0.323596, 0.75595, 1.86773", \
            "0.0498861, 0.057459, 0.0672492, 0.0881725, 0.140878, 0.323625, 0.75597, 1.86773", \
            "0.0797606, 0.0912442, 0.106164, 0.128927, 0.167795, 0.326565, 0.755973, 1.86776", \
            "0.125473, 0.142841, 0.167693, 0.201538, 0.250822, 0.373162, 0.758269, 1.86788", \
            "0.198548, 0.22502, 0.260504, 0.315909, 0.3908, 0.534644, 0.834803, 1.86806", \
            "0.313866, 0.351892, 0.410859, 0.48505, 0.602501, 0.819584, 1.12226, 1.96063" \
          );
        }
        cell_fall (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0282352, 0.0342771, 0.0439243, 0.0626704, 0.0996093, 0.209756, 0.466355, 1.12599", \
            "0.0375884, 0.0435733, 0.053293, 0.072202, 0.109327, 0.219644, 0.476326, 1.136", \
            "0.0531967, 0.0611661, 0.0715044, 0.090398, 0.12765, 0.23817, 0.494978, 1.15471", \
            "0.0746422, 0.0869474, 0.103122, 0.127181, 0.164764, 0.275388, 0.532337, 1.19216", \
            "0.103064, 0.122107, 0.14719, 0.184588, 0.237225, 0.350342, 0.607249, 1.26713", \
            "0.139545, 0.168435, 0.206495, 0.264469, 0.345778, 0.499558, 0.757753, 1.41734", \
            "0.186194, 0.227587, 0.283351, 0.370775, 0.495553, 0.734082, 1.06064, 1.71873", \
            "0.241562, 0.29834, 0.378665, 0.504478, 0.688064, 1.05013, 1.54623, 2.29953" \
          );
        }
        fall_transition (delay_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.0165155, 0.0238938, 0.0361957, 0.0608102, 0.110039, 0.257727, 0.602341, 1.48849", \
            "0.0176223, 0.0240554, 0.0362209, 0.060819, 0.110048, 0.25773, 0.602338, 1.48849", \
            "0.026647, 0.0309797, 0.0397763, 0.0614936, 0.110074, 0.257745, 0.602341, 1.48848", \
            "0.0437787, 0.050148, 0.0584782, 0.0737147, 0.113586, 0.257778, 0.602358, 1.48848", \
            "0.0716215, 0.082364, 0.0944441, 0.113463, 0.142907, 0.262745, 0.602383, 1.48852", \
            "0.117703, 0.132352, 0.153093, 0.181353, 0.222696, 0.314381, 0.607226, 1.48857", \
            "0.194289, 0.213395, 0.246876, 0.294343, 0.35698, 0.474179, 0.693861, 1.48974", \
            "0.311377, 0.343999, 0.396594, 0.464343, 0.563547, 0.743799, 0.99473, 1.60663" \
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
            "0.00167021, 0.00174477, 0.00183071, 0.0019269, 0.00200932, 0.00207857, 0.00211089, 0.00212596", \
            "0.00160281, 0.00165156, 0.00172012, 0.00181652, 0.0019215, 0.00202963, 0.00208729, 0.00211524", \
            "0.00161421, 0.00163444, 0.00165739, 0.00172098, 0.00181732, 0.00195339, 0.00204486, 0.00209492", \
            "0.00173787, 0.00173033, 0.00172272, 0.00172347, 0.00175255, 0.00186674, 0.00198152, 0.00206058", \
            "0.00213961, 0.00207605, 0.00199121, 0.00192603, 0.00188449, 0.00184392, 0.00192284, 0.0020137", \
            "0.00310326, 0.00288846, 0.00280388, 0.00254618, 0.00237322, 0.00212163, 0.00197952, 0.00199555", \
            "0.00512109, 0.00498203, 0.00457145, 0.00412611, 0.00366381, 0.00305119, 0.00246533, 0.00216925" \
          );
        }
        fall_power (energy_8x8) {
          index_1 ("0.0186, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.5074");
          index_2 ("0.001, 0.0025, 0.005, 0.01, 0.02, 0.05, 0.12, 0.3");
          values ( \
            "0.00181449, 0.00190259, 0.00197992, 0.00204586, 0.00209086, 0.0021232, 0.00213702, 0.00214276", \
            "0.00167279, 0.00176084, 0.00185627, 0.00195525, 0.00203398, 0.00209646, 0.00212445, 0.00213735", \
            "0.00157759, 0.00164048, 0.00172758, 0.00183911, 0.00194889, 0.00205171, 0.00210306, 0.0021272", \
            "0.00156905, 0.00161298, 0.00163794, 0.00172317, 0.00183911, 0.00198035, 0.00206552, 0.00210926", \
            "0.0016889, 0.0017058, 0.00168327, 0.00171865, 0.00175128, 0.00189342, 0.00200832, 0.00207879", \
            "0.00212438, 0.00206646, 0.00195771, 0.00190059, 0.00191479, 0.00185751, 0.00195442, 0.00203891", \
            "0.00307666, 0.0028889, 0.00286546, 0.00252499, 0.00241038, 0.00218198, 0.00201245, 0.00203247", \
            "0.00523466, 0.00508837, 0.00460121, 0.00424987, 0.00372907, 0.00305961, 0.00252441, 0.00222935" \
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
