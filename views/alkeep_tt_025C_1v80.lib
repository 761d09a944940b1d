/* alkeep_tt_025C_1v80: Alkeep cells characterized by alkeep.liberty from their extracted netlists
   (Magic, parasitic C) with the SKY130 combined models, corner tt, 25 C, VDD 1.8 V.
   Generated: do not edit; `alkeep liberty` regenerates it (equal within relative 0.001). */
library (alkeep_tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.2;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (VBN, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.03, 0.08, 0.2, 0.5, 1.2" \
    );
    index_2 ( \
      "0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06" \
    );
  }
  power_lut_template (power_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.01, 0.03, 0.08, 0.2, 0.5, 1.2" \
    );
    index_2 ( \
      "0.0005, 0.0015, 0.004, 0.01, 0.025, 0.06" \
    );
  }
  cell (cbuf) {
    area : 11.2608;
    cell_leakage_power : 0.53411;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    leakage_power () {
      when : "!A";
      value : 0.560047;
    }
    leakage_power () {
      when : "A";
      value : 0.508173;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00271791;
      rise_capacitance : 0.0027179;
      fall_capacitance : 0.00271792;
      max_transition : 1.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (X) {
      direction : output;
      max_capacitance : 0.06;
      max_transition : 1.2;
      function : "A";
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0463828, 0.0510923, 0.0620794, 0.0871225, 0.148042, 0.288889", \
            "0.0535742, 0.0582558, 0.0691767, 0.0941712, 0.155145, 0.296068", \
            "0.0707698, 0.0754231, 0.0862162, 0.111057, 0.172091, 0.313194", \
            "0.0956087, 0.100728, 0.11196, 0.136875, 0.197935, 0.33906", \
            "0.125688, 0.132293, 0.145322, 0.170996, 0.231766, 0.373042", \
            "0.151295, 0.16044, 0.178184, 0.208707, 0.270853, 0.412243" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174171, 0.0229284, 0.0371303, 0.0722913, 0.161268, 0.369055", \
            "0.0174305, 0.0229417, 0.0371463, 0.0723108, 0.161261, 0.369132", \
            "0.0182359, 0.0235501, 0.0374284, 0.0723575, 0.161275, 0.369155", \
            "0.0219966, 0.0267632, 0.0396166, 0.0734538, 0.161623, 0.36919", \
            "0.0303109, 0.03491, 0.046049, 0.0765013, 0.162583, 0.369878", \
            "0.0437451, 0.0499465, 0.0620365, 0.088483, 0.167517, 0.371604" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0565423, 0.0603127, 0.0680591, 0.0828956, 0.114233, 0.182891", \
            "0.0635697, 0.0673226, 0.0750551, 0.089901, 0.121258, 0.189928", \
            "0.0831112, 0.0868458, 0.0945795, 0.109487, 0.140936, 0.209667", \
            "0.119062, 0.123521, 0.132393, 0.148684, 0.181371, 0.250322", \
            "0.16996, 0.175845, 0.187369, 0.207123, 0.243, 0.31376", \
            "0.240713, 0.24826, 0.263196, 0.288797, 0.331685, 0.406331" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0133816, 0.0162169, 0.0226637, 0.0370707, 0.0728377, 0.159568", \
            "0.0134033, 0.0162428, 0.0226919, 0.0370767, 0.0728307, 0.159572", \
            "0.0136537, 0.0164877, 0.0228999, 0.0372072, 0.0728779, 0.159581", \
            "0.018023, 0.0208316, 0.0270008, 0.0406977, 0.0749194, 0.160025", \
            "0.0262764, 0.0296779, 0.0364696, 0.0496451, 0.0817009, 0.163921", \
            "0.0378864, 0.0421144, 0.0506732, 0.0657922, 0.0958598, 0.171333" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976496, 0.00991636, 0.0102083, 0.0105858, 0.010881, 0.0110196", \
            "0.00947653, 0.00961322, 0.00987192, 0.0102269, 0.010552, 0.0107262", \
            "0.0091037, 0.00919193, 0.00937566, 0.00967644, 0.0100406, 0.0103086", \
            "0.00910769, 0.00914584, 0.00924516, 0.00945306, 0.00978012, 0.0101016", \
            "0.0103289, 0.0103188, 0.0103271, 0.0104067, 0.01062, 0.0109224", \
            "0.0150336, 0.014969, 0.0148783, 0.0147994, 0.0148219, 0.0149904" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0175634, 0.0177376, 0.0180232, 0.0183116, 0.0184982, 0.0185839", \
            "0.0172136, 0.017374, 0.0176467, 0.017941, 0.0181447, 0.0182416", \
            "0.0169612, 0.0170883, 0.0173288, 0.0176427, 0.0179154, 0.0180688", \
            "0.0172801, 0.0173553, 0.0175318, 0.0178231, 0.0181508, 0.0183796", \
            "0.0191077, 0.0190881, 0.01915, 0.0193518, 0.0196654, 0.0199471", \
            "0.0244316, 0.0242483, 0.0240854, 0.0241087, 0.0243225, 0.024602" \
          );
        }
      }
    }
  }
  cell (cbuf_ao) {
    area : 11.2608;
    always_on : true;
    cell_leakage_power : 0.53411;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    leakage_power () {
      when : "!A";
      value : 0.560047;
    }
    leakage_power () {
      when : "A";
      value : 0.508173;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00271801;
      rise_capacitance : 0.002718;
      fall_capacitance : 0.00271802;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin (X) {
      direction : output;
      max_capacitance : 0.06;
      max_transition : 1.2;
      function : "A";
      power_down_function : "!KAPWR + VGND";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0464858, 0.051194, 0.0621795, 0.0872208, 0.148142, 0.288988", \
            "0.0536778, 0.0583581, 0.0692783, 0.0942717, 0.155246, 0.296168", \
            "0.0708863, 0.0755374, 0.0863306, 0.111169, 0.172204, 0.313307", \
            "0.0957719, 0.100888, 0.112119, 0.137033, 0.198092, 0.339218", \
            "0.125925, 0.132522, 0.145548, 0.171222, 0.231993, 0.37327", \
            "0.151636, 0.160767, 0.178501, 0.209025, 0.271174, 0.412558" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174744, 0.0229869, 0.0371833, 0.0723437, 0.161322, 0.369111", \
            "0.0174888, 0.0229973, 0.0372009, 0.0723642, 0.161316, 0.369182", \
            "0.0182848, 0.0236015, 0.0374845, 0.0724077, 0.161329, 0.369206", \
            "0.0220541, 0.0268267, 0.0396666, 0.0735056, 0.16167, 0.369242", \
            "0.0303731, 0.0349685, 0.0461147, 0.0765536, 0.162637, 0.369933", \
            "0.0438148, 0.0500146, 0.062119, 0.0885362, 0.167572, 0.371664" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0566675, 0.0604367, 0.0681848, 0.0830269, 0.114373, 0.183034", \
            "0.0636942, 0.0674462, 0.0751799, 0.0900323, 0.121397, 0.190071", \
            "0.0832362, 0.0869697, 0.0947041, 0.109618, 0.141075, 0.209809", \
            "0.11924, 0.123695, 0.132563, 0.148859, 0.18155, 0.250505", \
            "0.17022, 0.176101, 0.18762, 0.207374, 0.243267, 0.314036", \
            "0.241069, 0.248609, 0.263538, 0.289143, 0.332051, 0.406716" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.013424, 0.0162589, 0.0227074, 0.0371116, 0.0728752, 0.159597", \
            "0.0134435, 0.0162844, 0.0227323, 0.0371152, 0.0728711, 0.1596", \
            "0.0136925, 0.0165257, 0.022941, 0.0372492, 0.0729165, 0.159609", \
            "0.0180539, 0.0208627, 0.0270355, 0.0407352, 0.0749554, 0.160047", \
            "0.0263195, 0.0297204, 0.0365101, 0.0496896, 0.0817462, 0.16396", \
            "0.0379374, 0.0421641, 0.0507231, 0.0658422, 0.0959382, 0.171381" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.0097304, 0.00988133, 0.0101727, 0.0105496, 0.0108448, 0.0109836", \
            "0.00944244, 0.00957877, 0.009837, 0.0101916, 0.0105165, 0.0106902", \
            "0.00906948, 0.00915754, 0.00934092, 0.00964134, 0.0100053, 0.0102744", \
            "0.00907247, 0.00911056, 0.0092097, 0.00941724, 0.00974412, 0.0100656", \
            "0.0102914, 0.0102813, 0.0102897, 0.0103689, 0.010582, 0.0108828", \
            "0.0149922, 0.0149278, 0.0148369, 0.014758, 0.0147803, 0.014949" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0176705, 0.0178441, 0.0181291, 0.0184172, 0.0186043, 0.0186901", \
            "0.0173206, 0.0174807, 0.0177528, 0.018047, 0.0182507, 0.0183479", \
            "0.017068, 0.0171948, 0.0174349, 0.0177484, 0.0180211, 0.0181744", \
            "0.0173857, 0.0174608, 0.0176371, 0.0179281, 0.0182556, 0.0184844", \
            "0.0192114, 0.0191923, 0.0192542, 0.0194557, 0.019769, 0.0200507", \
            "0.0245326, 0.0243502, 0.0241877, 0.0242109, 0.0244246, 0.0247039" \
          );
        }
      }
    }
  }
  cell (decap) {
    area : 7.5072;
    dont_use : true;
    dont_touch : true;
    is_decap_cell : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell (fill_1) {
    area : 1.8768;
    dont_use : true;
    dont_touch : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell (fill_2) {
    area : 3.7536;
    dont_use : true;
    dont_touch : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell (fill_4) {
    area : 7.5072;
    dont_use : true;
    dont_touch : true;
    is_filler_cell : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell (header_2) {
    area : 7.5072;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    cell_leakage_power : 0.00261789;
    pg_pin (VPWR) {
      pg_type : "internal_power";
      voltage_name : "VPWR";
      direction : output;
      switch_function : "SLEEP";
      pg_function : "KAPWR";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    leakage_power () {
      when : "!SLEEP";
      value : 0;
    }
    leakage_power () {
      when : "SLEEP";
      value : 0.00523577;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00280627;
      rise_capacitance : 0.00280627;
      fall_capacitance : 0.00280628;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
  cell (header_4) {
    area : 11.2608;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    cell_leakage_power : 0.00523581;
    pg_pin (VPWR) {
      pg_type : "internal_power";
      voltage_name : "VPWR";
      direction : output;
      switch_function : "SLEEP";
      pg_function : "KAPWR";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    leakage_power () {
      when : "!SLEEP";
      value : 0;
    }
    leakage_power () {
      when : "SLEEP";
      value : 0.0104716;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.0055195;
      rise_capacitance : 0.00551949;
      fall_capacitance : 0.00551951;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
  cell (inv) {
    area : 5.6304;
    cell_leakage_power : 0.254002;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    leakage_power () {
      when : "!A";
      value : 0.000226948;
    }
    leakage_power () {
      when : "A";
      value : 0.507778;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00269035;
      rise_capacitance : 0.00269034;
      fall_capacitance : 0.00269036;
      max_transition : 1.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.06;
      max_transition : 1.2;
      function : "!A";
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0201236, 0.0260129, 0.0401397, 0.0730108, 0.154175, 0.342964", \
            "0.0276004, 0.0332147, 0.0471987, 0.0802369, 0.161686, 0.350668", \
            "0.0418606, 0.0504963, 0.0669573, 0.0994877, 0.180893, 0.370065", \
            "0.0605158, 0.0744907, 0.101382, 0.146353, 0.228488, 0.417236", \
            "0.0881932, 0.108861, 0.150568, 0.223423, 0.343726, 0.537656", \
            "0.132363, 0.160909, 0.219731, 0.32782, 0.517198, 0.803786" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171493, 0.0251507, 0.0451555, 0.0931489, 0.213124, 0.493047", \
            "0.0187366, 0.0256671, 0.0451531, 0.0931493, 0.213124, 0.493052", \
            "0.0312247, 0.0373594, 0.0514474, 0.0939107, 0.213124, 0.493045", \
            "0.0520677, 0.0622496, 0.0813016, 0.115364, 0.21708, 0.493052", \
            "0.0870173, 0.103412, 0.135461, 0.187811, 0.275846, 0.507172", \
            "0.151067, 0.173224, 0.22021, 0.304963, 0.442741, 0.650486" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140801, 0.0173622, 0.0252418, 0.043705, 0.0895024, 0.196175", \
            "0.0206285, 0.0245193, 0.0325036, 0.0511025, 0.0970105, 0.20374", \
            "0.029287, 0.0359317, 0.0486414, 0.0700007, 0.115924, 0.222709", \
            "0.0382009, 0.0488783, 0.0695441, 0.104435, 0.161916, 0.268525", \
            "0.0439871, 0.0607626, 0.0934424, 0.149502, 0.242844, 0.383115", \
            "0.0354303, 0.0607205, 0.110544, 0.196903, 0.343013, 0.565341" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00849732, 0.0125025, 0.0224914, 0.0465031, 0.106556, 0.246747", \
            "0.011319, 0.0142485, 0.0229202, 0.0465117, 0.10655, 0.246696", \
            "0.0203951, 0.0246225, 0.0328733, 0.0508125, 0.106569, 0.246699", \
            "0.036363, 0.0430318, 0.0558944, 0.0779226, 0.121269, 0.247434", \
            "0.0678658, 0.0780091, 0.0978377, 0.132252, 0.190511, 0.29042", \
            "0.129992, 0.144897, 0.174469, 0.22598, 0.314976, 0.453197" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.0085813, 0.0087381, 0.0089388, 0.00909918, 0.00919278, 0.009234", \
            "0.0083342, 0.00843178, 0.0086193, 0.00885996, 0.00906084, 0.009171", \
            "0.00840672, 0.00841862, 0.00847458, 0.00862362, 0.00885618, 0.0090504", \
            "0.00901717, 0.0089431, 0.00883728, 0.00875124, 0.00877626, 0.0089208", \
            "0.0110156, 0.0108046, 0.0104621, 0.0100098, 0.00952362, 0.0092106", \
            "0.0163581, 0.0159026, 0.0151364, 0.0140879, 0.0127417, 0.011358" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158136, -0.00146645, -0.00134186, -0.00125805, -0.00121438, -0.00119498", \
            "-0.00192679, -0.00178497, -0.00157999, -0.00139532, -0.00127918, -0.00122385", \
            "-0.00213984, -0.00205191, -0.0018698, -0.00162315, -0.00140871, -0.00128654", \
            "-0.00190339, -0.00195529, -0.00194931, -0.00181609, -0.00158428, -0.00139089", \
            "-0.00024363, -0.000594072, -0.00108023, -0.00144791, -0.00154049, -0.00144205", \
            "0.00490678, 0.00416824, 0.00286466, 0.00119, -0.000187427, -0.000832707" \
          );
        }
      }
    }
  }
  cell (isolo) {
    area : 13.1376;
    is_isolation_cell : true;
    cell_leakage_power : 0.634886;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    leakage_power () {
      when : "!A&!SLEEP_B";
      value : 0.507801;
    }
    leakage_power () {
      when : "!A&SLEEP_B";
      value : 0.508005;
    }
    leakage_power () {
      when : "A&!SLEEP_B";
      value : 0.507958;
    }
    leakage_power () {
      when : "A&SLEEP_B";
      value : 1.01578;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00276268;
      rise_capacitance : 0.00276267;
      fall_capacitance : 0.00276269;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin (SLEEP_B) {
      direction : input;
      capacitance : 0.00271172;
      rise_capacitance : 0.00272895;
      fall_capacitance : 0.00269448;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      max_capacitance : 0.06;
      max_transition : 1.2;
      function : "A & SLEEP_B";
      power_down_function : "!KAPWR + VGND";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0686787, 0.0758695, 0.0916191, 0.125652, 0.207301, 0.396304", \
            "0.0749783, 0.0821629, 0.097893, 0.131909, 0.213587, 0.40261", \
            "0.0918921, 0.0990197, 0.114647, 0.148573, 0.230298, 0.419453", \
            "0.122288, 0.129887, 0.14608, 0.180536, 0.262291, 0.451526", \
            "0.161692, 0.170869, 0.188801, 0.224056, 0.306219, 0.496134", \
            "0.20264, 0.214966, 0.238221, 0.278059, 0.361423, 0.55122" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.023943, 0.0313618, 0.0497675, 0.0956477, 0.214376, 0.494196", \
            "0.0239525, 0.0313632, 0.0497674, 0.09565, 0.214389, 0.494194", \
            "0.0241133, 0.0314898, 0.049897, 0.0956961, 0.214392, 0.49418", \
            "0.0274241, 0.0344734, 0.0523195, 0.0971018, 0.214696, 0.494199", \
            "0.0357311, 0.0423438, 0.0582309, 0.100229, 0.216542, 0.495259", \
            "0.0496854, 0.0580626, 0.0741996, 0.111211, 0.220277, 0.496838" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.06314, 0.0684881, 0.0794342, 0.100859, 0.148157, 0.255051", \
            "0.0700945, 0.0754283, 0.0863732, 0.107819, 0.155133, 0.262034", \
            "0.0892451, 0.0945497, 0.105499, 0.127029, 0.174442, 0.281402", \
            "0.126306, 0.132419, 0.144575, 0.167462, 0.215612, 0.322652", \
            "0.178581, 0.186582, 0.201895, 0.228414, 0.279687, 0.388105", \
            "0.248013, 0.258359, 0.278306, 0.311952, 0.369942, 0.480652" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0158533, 0.0201294, 0.029951, 0.0524188, 0.109762, 0.248343", \
            "0.0158743, 0.0201533, 0.0299643, 0.0524336, 0.109754, 0.248336", \
            "0.0160778, 0.0203584, 0.0301358, 0.0525155, 0.109773, 0.248351", \
            "0.0201586, 0.0243608, 0.0338078, 0.0552887, 0.11088, 0.248443", \
            "0.0287186, 0.0335678, 0.0433128, 0.0637147, 0.116548, 0.251004", \
            "0.0409182, 0.0470488, 0.0590203, 0.0803141, 0.128772, 0.255885" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0732889, 0.0804803, 0.0962301, 0.130269, 0.211917, 0.400916", \
            "0.0795119, 0.0867004, 0.10244, 0.136474, 0.218144, 0.407127", \
            "0.0937709, 0.100924, 0.116598, 0.150571, 0.232282, 0.421365", \
            "0.121122, 0.128704, 0.144892, 0.179243, 0.261024, 0.450224", \
            "0.159932, 0.16884, 0.186713, 0.222199, 0.304395, 0.493944", \
            "0.199604, 0.211478, 0.234144, 0.274034, 0.35804, 0.547911" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0239684, 0.0313548, 0.0497635, 0.0956465, 0.21439, 0.494134", \
            "0.0239438, 0.0313578, 0.0497717, 0.0956473, 0.2144, 0.494182", \
            "0.0240513, 0.0314339, 0.049843, 0.0956798, 0.214395, 0.494195", \
            "0.0265481, 0.033779, 0.0517421, 0.0966983, 0.214572, 0.494187", \
            "0.0333771, 0.0404104, 0.0571827, 0.0998674, 0.215955, 0.494738", \
            "0.0463049, 0.0546754, 0.0714887, 0.110265, 0.220327, 0.496262" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0707153, 0.0761543, 0.0872809, 0.108973, 0.156545, 0.263634", \
            "0.0779429, 0.0833752, 0.0945018, 0.116206, 0.163789, 0.270881", \
            "0.097362, 0.102761, 0.113868, 0.135615, 0.183267, 0.290405", \
            "0.13864, 0.144604, 0.156548, 0.179197, 0.227295, 0.334531", \
            "0.199641, 0.207374, 0.222162, 0.248068, 0.298942, 0.407362", \
            "0.281417, 0.291445, 0.310675, 0.342994, 0.399694, 0.510045" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0164366, 0.0207189, 0.030522, 0.0529444, 0.110171, 0.248629", \
            "0.0164465, 0.0207316, 0.0305306, 0.0529459, 0.110171, 0.248623", \
            "0.0165423, 0.0208361, 0.0306304, 0.0530013, 0.110182, 0.248636", \
            "0.0196189, 0.0238058, 0.0332826, 0.0548351, 0.110823, 0.248726", \
            "0.0278134, 0.0324288, 0.0419137, 0.0624445, 0.115831, 0.250822", \
            "0.0396565, 0.0453682, 0.0566765, 0.0774068, 0.126506, 0.255135" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00796207, 0.00805666, 0.00825174, 0.00851922, 0.00874008, 0.0088524", \
            "0.00769779, 0.00779036, 0.00797814, 0.00824058, 0.00846954, 0.0085878", \
            "0.00737608, 0.00744457, 0.00758934, 0.0078174, 0.00806688, 0.0082296", \
            "0.0073231, 0.00734924, 0.0074259, 0.00758826, 0.00782604, 0.0080334", \
            "0.00822982, 0.00821164, 0.00820908, 0.00827028, 0.00843516, 0.0086436", \
            "0.0121084, 0.0120412, 0.0119502, 0.0118805, 0.0119066, 0.0120474" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0189322, 0.0190888, 0.0193212, 0.019525, 0.0196425, 0.0196936", \
            "0.0185722, 0.0187207, 0.0189497, 0.0191628, 0.0192895, 0.0193444", \
            "0.0182201, 0.0183407, 0.0185506, 0.0187911, 0.0189711, 0.0190607", \
            "0.0183877, 0.0184658, 0.0186302, 0.0188705, 0.019107, 0.0192537", \
            "0.0199422, 0.019953, 0.0200365, 0.0202212, 0.0204662, 0.0206618", \
            "0.0246888, 0.0245738, 0.0245108, 0.0245803, 0.0247682, 0.0249766" \
          );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00800068, 0.00809536, 0.00829116, 0.00856062, 0.00877824, 0.0088812", \
            "0.00777118, 0.00786479, 0.0080568, 0.00832428, 0.00854946, 0.008658", \
            "0.0074475, 0.00752612, 0.0076896, 0.0079353, 0.0081783, 0.0083178", \
            "0.00724018, 0.00728521, 0.00739368, 0.0075906, 0.00784098, 0.008028", \
            "0.00769293, 0.00769369, 0.0077256, 0.00783306, 0.008037, 0.008253", \
            "0.0108111, 0.010763, 0.0107062, 0.0106893, 0.0107748, 0.010953" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.021629, 0.0217746, 0.0220124, 0.0222568, 0.0224348, 0.022541", \
            "0.0213806, 0.0215217, 0.0217568, 0.0220055, 0.022189, 0.0222977", \
            "0.0211486, 0.0212672, 0.0214801, 0.02174, 0.0219595, 0.0220948", \
            "0.0213203, 0.0213986, 0.0215658, 0.0218203, 0.0220903, 0.0222804", \
            "0.0228564, 0.0228706, 0.022957, 0.0231511, 0.0234232, 0.0236597", \
            "0.0276082, 0.0275058, 0.0274552, 0.0275333, 0.0277405, 0.0279828" \
          );
        }
      }
    }
  }
  cell (tap) {
    area : 3.7536;
    dont_use : true;
    dont_touch : true;
    is_tap_cell : true;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
  }
  cell (tie) {
    area : 11.2608;
    cell_leakage_power : 0;
    pg_pin (VPWR) {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VGND) {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin (KAPWR) {
      pg_type : "backup_power";
      voltage_name : "KAPWR";
      related_bias_pin : "VPB";
    }
    pg_pin (VBN) {
      pg_type : "deeppwell";
      physical_connection : "routing_pin";
      voltage_name : "VBN";
    }
    pg_pin (VPB) {
      pg_type : "nwell";
      physical_connection : "device_layer";
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : "pwell";
      physical_connection : "device_layer";
      voltage_name : "VNB";
    }
    pin (HI) {
      direction : output;
      function : "1";
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin (LO) {
      direction : output;
      function : "0";
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
  }
}
