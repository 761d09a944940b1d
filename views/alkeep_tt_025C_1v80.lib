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
            "0.0463829, 0.0510922, 0.0620795, 0.087122, 0.148046, 0.288886", \
            "0.0535742, 0.0582557, 0.0691776, 0.0941682, 0.155148, 0.296058", \
            "0.0707698, 0.0754229, 0.0862174, 0.11106, 0.172089, 0.313204", \
            "0.0956092, 0.100728, 0.11196, 0.136879, 0.197935, 0.339081", \
            "0.125689, 0.132292, 0.145322, 0.170997, 0.231766, 0.373075", \
            "0.151291, 0.160439, 0.178181, 0.208702, 0.270856, 0.412243" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174207, 0.0229257, 0.0371326, 0.0722937, 0.161284, 0.369068", \
            "0.0174302, 0.0229415, 0.0371471, 0.0723033, 0.161286, 0.369117", \
            "0.0182351, 0.0235448, 0.0374305, 0.0723637, 0.161291, 0.369097", \
            "0.0219837, 0.0267778, 0.0396114, 0.073451, 0.161618, 0.369156", \
            "0.0303096, 0.0349049, 0.0460597, 0.0764997, 0.162583, 0.369901", \
            "0.0437481, 0.0499267, 0.0620453, 0.088499, 0.167473, 0.371763" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0565422, 0.0603128, 0.0680588, 0.0828955, 0.114233, 0.182893", \
            "0.0635698, 0.0673229, 0.0750557, 0.0899008, 0.121256, 0.189928", \
            "0.083111, 0.0868459, 0.0945791, 0.109487, 0.140934, 0.209667", \
            "0.119062, 0.123522, 0.132392, 0.148684, 0.181371, 0.250322", \
            "0.169961, 0.175845, 0.18737, 0.207117, 0.242996, 0.313762", \
            "0.240716, 0.248261, 0.263195, 0.288816, 0.33169, 0.406331" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.013382, 0.0162172, 0.0226646, 0.0370667, 0.0728321, 0.159572", \
            "0.0134056, 0.0162428, 0.0226927, 0.0370818, 0.0728343, 0.159575", \
            "0.0136559, 0.0164874, 0.0228992, 0.0372061, 0.0728632, 0.159581", \
            "0.0180234, 0.0208292, 0.0269985, 0.0406992, 0.0749303, 0.159995", \
            "0.0262743, 0.0296768, 0.0364735, 0.049642, 0.0816818, 0.163907", \
            "0.0378837, 0.0421096, 0.0506803, 0.06577, 0.0959019, 0.171327" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976493, 0.00991636, 0.0102082, 0.010586, 0.0108808, 0.0110196", \
            "0.0094765, 0.00961324, 0.00987192, 0.0102269, 0.010552, 0.0107244", \
            "0.00910373, 0.00919192, 0.00937566, 0.00967662, 0.0100406, 0.0103068", \
            "0.00910768, 0.00914576, 0.00924516, 0.00945306, 0.00978012, 0.0101016", \
            "0.0103289, 0.0103189, 0.0103271, 0.0104067, 0.01062, 0.0109224", \
            "0.0150339, 0.0149692, 0.0148781, 0.0147996, 0.0148217, 0.0149922" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0175635, 0.0177376, 0.0180232, 0.0183116, 0.0184982, 0.0185839", \
            "0.0172135, 0.0173739, 0.0176468, 0.0179409, 0.0181447, 0.0182416", \
            "0.0169612, 0.0170883, 0.0173288, 0.0176427, 0.0179153, 0.0180686", \
            "0.0172801, 0.0173553, 0.0175319, 0.0178231, 0.0181508, 0.0183794", \
            "0.0191074, 0.0190881, 0.01915, 0.0193516, 0.0196654, 0.0199469", \
            "0.0244314, 0.0242487, 0.0240856, 0.0241087, 0.0243225, 0.0246019" \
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
            "0.0464859, 0.051194, 0.0621797, 0.0872221, 0.148145, 0.288986", \
            "0.0536779, 0.058358, 0.0692792, 0.0942681, 0.155248, 0.296158", \
            "0.0708864, 0.0755375, 0.0863315, 0.111172, 0.172202, 0.313316", \
            "0.0957719, 0.100888, 0.11212, 0.137037, 0.198092, 0.339238", \
            "0.125926, 0.132523, 0.145547, 0.171223, 0.231993, 0.373302", \
            "0.151631, 0.160767, 0.1785, 0.20902, 0.271174, 0.412559" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174785, 0.0229817, 0.0371865, 0.0723499, 0.161337, 0.369123", \
            "0.0174893, 0.0229967, 0.0372027, 0.0723542, 0.161338, 0.369166", \
            "0.0182866, 0.0235988, 0.037486, 0.072415, 0.161342, 0.369146", \
            "0.0220397, 0.026836, 0.0396679, 0.073502, 0.161665, 0.36921", \
            "0.0303709, 0.0349567, 0.0461177, 0.07656, 0.162637, 0.369954", \
            "0.0438135, 0.0500102, 0.0621026, 0.0885693, 0.167536, 0.371805" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0566675, 0.0604368, 0.0681843, 0.0830268, 0.114373, 0.183036", \
            "0.0636944, 0.0674465, 0.0751804, 0.090032, 0.121396, 0.190071", \
            "0.0832362, 0.0869698, 0.0947045, 0.109618, 0.141074, 0.209809", \
            "0.11924, 0.123695, 0.132564, 0.148858, 0.18155, 0.250504", \
            "0.170222, 0.1761, 0.18762, 0.207375, 0.243263, 0.314038", \
            "0.241071, 0.248609, 0.263538, 0.289168, 0.332053, 0.406717" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0134238, 0.0162591, 0.0227075, 0.0371097, 0.0728687, 0.1596", \
            "0.0134439, 0.0162841, 0.022735, 0.0371248, 0.0728701, 0.159602", \
            "0.0136925, 0.0165272, 0.0229408, 0.0372432, 0.0728962, 0.159608", \
            "0.0180556, 0.020861, 0.0270329, 0.0407363, 0.0749623, 0.160023", \
            "0.0263183, 0.0297184, 0.0365155, 0.0496933, 0.0817312, 0.163934", \
            "0.0379408, 0.0421624, 0.0507321, 0.0658209, 0.0959647, 0.17138" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00973037, 0.00988133, 0.0101725, 0.0105496, 0.0108448, 0.0109836", \
            "0.00944242, 0.00957879, 0.009837, 0.0101916, 0.0105165, 0.0106884", \
            "0.00906953, 0.00915754, 0.00934092, 0.00964152, 0.0100053, 0.0102726", \
            "0.00907245, 0.00911048, 0.0092097, 0.00941724, 0.00974412, 0.0100656", \
            "0.0102914, 0.0102814, 0.0102895, 0.0103691, 0.010582, 0.0108828", \
            "0.0149924, 0.0149279, 0.0148369, 0.0147582, 0.0147802, 0.014949" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0176705, 0.0178441, 0.0181292, 0.0184172, 0.0186043, 0.0186901", \
            "0.0173206, 0.0174806, 0.017753, 0.018047, 0.0182509, 0.0183479", \
            "0.017068, 0.0171948, 0.0174349, 0.0177484, 0.0180211, 0.0181744", \
            "0.0173857, 0.0174609, 0.0176372, 0.0179281, 0.0182556, 0.0184844", \
            "0.0192112, 0.0191923, 0.0192542, 0.0194557, 0.019769, 0.0200506", \
            "0.0245326, 0.0243504, 0.024188, 0.0242109, 0.0244244, 0.0247037" \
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
            "0.0201231, 0.026013, 0.0401378, 0.0730105, 0.154176, 0.342963", \
            "0.0276007, 0.0332151, 0.0471983, 0.0802369, 0.161689, 0.350665", \
            "0.0418575, 0.050496, 0.0669573, 0.0994878, 0.180896, 0.370064", \
            "0.0605153, 0.0744908, 0.101382, 0.146353, 0.228489, 0.417232", \
            "0.0881997, 0.108861, 0.150568, 0.223423, 0.343726, 0.537658", \
            "0.13237, 0.160907, 0.219732, 0.32782, 0.517197, 0.803784" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171472, 0.0251507, 0.0451537, 0.0931499, 0.213124, 0.49305", \
            "0.0187304, 0.0256694, 0.0451518, 0.0931469, 0.213123, 0.493054", \
            "0.0312329, 0.0373453, 0.0514469, 0.0939073, 0.213122, 0.493052", \
            "0.0520639, 0.0622502, 0.0813055, 0.115367, 0.217085, 0.49303", \
            "0.0870019, 0.103409, 0.135428, 0.187809, 0.275846, 0.507188", \
            "0.151079, 0.173142, 0.220158, 0.304958, 0.442745, 0.65048" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140802, 0.0173621, 0.025242, 0.0437054, 0.0895031, 0.196175", \
            "0.0206285, 0.0245195, 0.0325034, 0.0511025, 0.0970093, 0.20374", \
            "0.0292869, 0.0359314, 0.0486413, 0.0700004, 0.115926, 0.222706", \
            "0.038202, 0.0488814, 0.0695442, 0.104435, 0.161917, 0.268526", \
            "0.0439918, 0.0607599, 0.0934438, 0.149503, 0.242844, 0.38315", \
            "0.0354305, 0.0607173, 0.110545, 0.196907, 0.343017, 0.565329" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00849835, 0.012505, 0.0224918, 0.0465036, 0.106535, 0.246756", \
            "0.0113186, 0.0142462, 0.0229208, 0.0465033, 0.106549, 0.246717", \
            "0.0203955, 0.0246189, 0.0328739, 0.0508213, 0.106574, 0.246756", \
            "0.0363641, 0.0430317, 0.0558943, 0.0779145, 0.121268, 0.24757", \
            "0.0678723, 0.0780225, 0.0978459, 0.13225, 0.190512, 0.290419", \
            "0.130066, 0.144927, 0.174456, 0.225981, 0.314963, 0.453187" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858132, 0.00873808, 0.0089388, 0.00909918, 0.00919278, 0.009234", \
            "0.00833409, 0.00843158, 0.00861948, 0.00885978, 0.00906084, 0.009171", \
            "0.00840672, 0.00841862, 0.00847458, 0.00862362, 0.00885618, 0.0090504", \
            "0.00901714, 0.0089431, 0.00883728, 0.00875124, 0.00877626, 0.0089226", \
            "0.0110156, 0.0108045, 0.0104621, 0.0100096, 0.00952362, 0.0092106", \
            "0.016358, 0.0159025, 0.0151364, 0.0140879, 0.0127415, 0.011358" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158136, -0.00146645, -0.00134186, -0.00125805, -0.00121438, -0.00119498", \
            "-0.00192681, -0.00178497, -0.00157999, -0.00139532, -0.00127918, -0.00122382", \
            "-0.00213984, -0.00205191, -0.00186982, -0.00162315, -0.00140871, -0.00128651", \
            "-0.00190339, -0.00195529, -0.00194931, -0.00181609, -0.00158428, -0.00139089", \
            "-0.000243612, -0.000594085, -0.00108024, -0.00144791, -0.00154049, -0.00144205", \
            "0.0049068, 0.0041683, 0.00286461, 0.00119002, -0.00018738, -0.00083273" \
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
            "0.0686789, 0.0758684, 0.0916188, 0.125651, 0.207301, 0.396308", \
            "0.0749783, 0.0821629, 0.0978926, 0.131912, 0.213584, 0.402605", \
            "0.0918921, 0.0990195, 0.114647, 0.148571, 0.230296, 0.419436", \
            "0.122288, 0.129887, 0.146081, 0.180536, 0.262291, 0.451532", \
            "0.161691, 0.170871, 0.188801, 0.224052, 0.30622, 0.496135", \
            "0.202636, 0.214959, 0.238222, 0.278063, 0.361436, 0.551236" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0239587, 0.031342, 0.0497669, 0.0956441, 0.214392, 0.494194", \
            "0.0239541, 0.0313631, 0.0497706, 0.0956436, 0.214396, 0.494199", \
            "0.0241152, 0.031508, 0.0498945, 0.0956991, 0.214398, 0.494202", \
            "0.0273942, 0.0344631, 0.0523184, 0.0971079, 0.214697, 0.494145", \
            "0.0357224, 0.0423481, 0.0582158, 0.10023, 0.216542, 0.495234", \
            "0.0497072, 0.0580359, 0.074195, 0.111229, 0.220294, 0.496848" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0631399, 0.0684881, 0.0794341, 0.10086, 0.148158, 0.255052", \
            "0.0700946, 0.0754284, 0.0863732, 0.107819, 0.155134, 0.262034", \
            "0.0892457, 0.0945497, 0.105499, 0.127029, 0.174444, 0.281402", \
            "0.126306, 0.132419, 0.144575, 0.167462, 0.215613, 0.32265", \
            "0.178582, 0.186579, 0.201896, 0.228411, 0.279681, 0.388108", \
            "0.248017, 0.258358, 0.278305, 0.311946, 0.369945, 0.480653" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0158529, 0.0201313, 0.0299502, 0.0524215, 0.109764, 0.248333", \
            "0.0158746, 0.0201507, 0.029964, 0.0524294, 0.109762, 0.248336", \
            "0.016078, 0.0203584, 0.0301286, 0.0525144, 0.109776, 0.248345", \
            "0.0201582, 0.0243615, 0.033808, 0.0552974, 0.110888, 0.248449", \
            "0.0287233, 0.0335835, 0.0433089, 0.0637181, 0.116546, 0.251028", \
            "0.0409237, 0.0470375, 0.0590063, 0.080324, 0.128763, 0.255883" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.073288, 0.0804809, 0.0962302, 0.130269, 0.211914, 0.400917", \
            "0.0795113, 0.0867001, 0.10244, 0.13647, 0.218133, 0.407134", \
            "0.0937709, 0.100924, 0.116599, 0.150573, 0.232288, 0.421349", \
            "0.121122, 0.128705, 0.144892, 0.179242, 0.261024, 0.450221", \
            "0.159932, 0.168844, 0.186713, 0.222201, 0.304394, 0.493947", \
            "0.199608, 0.211479, 0.234146, 0.274035, 0.358032, 0.547909" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0239537, 0.0313584, 0.0497698, 0.0956462, 0.214374, 0.49414", \
            "0.0239437, 0.0313554, 0.0497664, 0.0956438, 0.214376, 0.494181", \
            "0.0240551, 0.0314398, 0.0498394, 0.0956813, 0.214406, 0.494199", \
            "0.0265427, 0.0337914, 0.0517433, 0.0966958, 0.214575, 0.494154", \
            "0.0333826, 0.0404151, 0.0571637, 0.0998795, 0.215955, 0.494744", \
            "0.0463045, 0.0547069, 0.0714964, 0.110215, 0.220331, 0.49634" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0707153, 0.0761542, 0.0872809, 0.108973, 0.156544, 0.263633", \
            "0.0779431, 0.0833752, 0.0945014, 0.116206, 0.163789, 0.27088", \
            "0.0973619, 0.102761, 0.113868, 0.135615, 0.183268, 0.290405", \
            "0.13864, 0.144603, 0.156547, 0.179198, 0.227293, 0.334528", \
            "0.199642, 0.207374, 0.222162, 0.248064, 0.298933, 0.407364", \
            "0.281415, 0.291442, 0.310677, 0.342991, 0.399694, 0.510046" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0164366, 0.0207194, 0.0305203, 0.0529464, 0.11017, 0.248624", \
            "0.0164483, 0.0207299, 0.0305282, 0.0529555, 0.110161, 0.248622", \
            "0.0165404, 0.0208365, 0.0306266, 0.0530005, 0.110162, 0.248627", \
            "0.019619, 0.0238079, 0.0332803, 0.0548356, 0.110834, 0.248681", \
            "0.0278139, 0.0324259, 0.0419286, 0.062438, 0.115831, 0.250851", \
            "0.0396547, 0.0453692, 0.0566772, 0.0774148, 0.126504, 0.255142" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00796207, 0.00805667, 0.00825174, 0.00851922, 0.00874008, 0.0088524", \
            "0.00769779, 0.00779036, 0.00797832, 0.00824058, 0.00846954, 0.0085878", \
            "0.00737606, 0.00744455, 0.00758934, 0.0078174, 0.00806688, 0.0082278", \
            "0.0073231, 0.00734918, 0.0074259, 0.00758826, 0.00782604, 0.0080334", \
            "0.00822983, 0.00821165, 0.00820908, 0.00827028, 0.00843516, 0.0086436", \
            "0.0121085, 0.0120412, 0.0119502, 0.0118807, 0.0119066, 0.0120474" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0189322, 0.0190888, 0.0193212, 0.019525, 0.0196425, 0.0196936", \
            "0.0185722, 0.0187205, 0.0189499, 0.0191626, 0.0192897, 0.0193444", \
            "0.0182201, 0.0183407, 0.0185504, 0.0187913, 0.0189711, 0.0190607", \
            "0.0183877, 0.0184658, 0.0186304, 0.0188703, 0.019107, 0.0192537", \
            "0.019942, 0.019953, 0.0200365, 0.0202212, 0.0204662, 0.0206617", \
            "0.0246888, 0.0245738, 0.024511, 0.0245803, 0.0247682, 0.0249764" \
          );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00800073, 0.00809536, 0.00829116, 0.00856062, 0.00877824, 0.0088812", \
            "0.00777118, 0.00786478, 0.0080568, 0.00832428, 0.00854946, 0.0086562", \
            "0.00744752, 0.00752612, 0.0076896, 0.0079353, 0.0081783, 0.008316", \
            "0.00724018, 0.00728514, 0.00739368, 0.0075906, 0.00784098, 0.008028", \
            "0.00769295, 0.00769372, 0.0077256, 0.00783288, 0.008037, 0.008253", \
            "0.0108111, 0.010763, 0.0107062, 0.0106895, 0.0107748, 0.010953" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.021629, 0.0217746, 0.0220124, 0.0222568, 0.0224348, 0.022541", \
            "0.0213804, 0.0215217, 0.0217568, 0.0220055, 0.022189, 0.0222977", \
            "0.0211486, 0.0212672, 0.0214801, 0.02174, 0.0219593, 0.0220948", \
            "0.0213203, 0.0213986, 0.0215658, 0.0218203, 0.0220903, 0.0222804", \
            "0.0228564, 0.0228706, 0.022957, 0.0231509, 0.0234234, 0.0236596", \
            "0.0276084, 0.0275056, 0.0274554, 0.0275333, 0.0277403, 0.0279828" \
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
