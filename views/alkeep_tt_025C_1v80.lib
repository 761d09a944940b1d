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
            "0.0463835, 0.0510926, 0.0620817, 0.0871327, 0.148049, 0.288869", \
            "0.0535743, 0.0582576, 0.0691772, 0.0941682, 0.155154, 0.296053", \
            "0.0707713, 0.0754235, 0.0862191, 0.111064, 0.1721, 0.313209", \
            "0.0956141, 0.100733, 0.111963, 0.136879, 0.197935, 0.339041", \
            "0.125688, 0.13229, 0.145326, 0.170998, 0.231784, 0.373052", \
            "0.151284, 0.160429, 0.178184, 0.208714, 0.270855, 0.412256" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174242, 0.0229267, 0.0371287, 0.072306, 0.161265, 0.369148", \
            "0.0174388, 0.022943, 0.0371467, 0.0723103, 0.16128, 0.369092", \
            "0.0182391, 0.0235469, 0.0374328, 0.0723506, 0.161291, 0.369124", \
            "0.021996, 0.0267953, 0.0396358, 0.073458, 0.161645, 0.369102", \
            "0.0303206, 0.034931, 0.0460981, 0.0765086, 0.162578, 0.369907", \
            "0.0437854, 0.0499387, 0.0620513, 0.0885233, 0.167596, 0.371764" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0565415, 0.0603147, 0.0680599, 0.0828981, 0.114234, 0.182897", \
            "0.0635707, 0.0673219, 0.0750566, 0.0899029, 0.121257, 0.189934", \
            "0.0831091, 0.0868444, 0.0945809, 0.109488, 0.140938, 0.209672", \
            "0.119051, 0.12352, 0.132387, 0.148685, 0.181375, 0.250327", \
            "0.169946, 0.175843, 0.187363, 0.207112, 0.243007, 0.31377", \
            "0.240725, 0.248241, 0.263198, 0.288844, 0.331696, 0.406345" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0133896, 0.0162237, 0.0226725, 0.037072, 0.0728424, 0.159568", \
            "0.0134073, 0.0162501, 0.0227001, 0.0370901, 0.0728398, 0.159564", \
            "0.0136631, 0.0164934, 0.0229087, 0.0372126, 0.0728853, 0.159575", \
            "0.0180341, 0.0208509, 0.0270126, 0.0407052, 0.0749405, 0.160039", \
            "0.0262892, 0.0296946, 0.0364874, 0.0496704, 0.081707, 0.163951", \
            "0.037897, 0.0421251, 0.0507156, 0.0658276, 0.0960432, 0.171328" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976513, 0.00991681, 0.0102092, 0.0105862, 0.0108812, 0.0110214", \
            "0.00947659, 0.00961351, 0.00987246, 0.0102274, 0.010552, 0.0107262", \
            "0.00910391, 0.00919199, 0.00937584, 0.00967662, 0.0100404, 0.0103086", \
            "0.00910795, 0.00914603, 0.00924534, 0.00945306, 0.00978012, 0.0101034", \
            "0.010329, 0.0103188, 0.0103271, 0.0104067, 0.01062, 0.0109278", \
            "0.0150351, 0.0149704, 0.0148792, 0.0148005, 0.0148232, 0.0149994" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0175641, 0.0177383, 0.0180238, 0.0183121, 0.0184986, 0.0185843", \
            "0.0172141, 0.0173745, 0.0176473, 0.0179414, 0.0181453, 0.0182421", \
            "0.0169614, 0.0170884, 0.0173289, 0.0176428, 0.0179154, 0.0180688", \
            "0.0172805, 0.0173555, 0.017532, 0.0178233, 0.0181508, 0.0183796", \
            "0.0191081, 0.0190886, 0.0191507, 0.0193522, 0.0196655, 0.0199474", \
            "0.0244318, 0.0242483, 0.0240858, 0.0241079, 0.024323, 0.0246015" \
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
      value : 0.000226972;
    }
    leakage_power () {
      when : "A";
      value : 0.507778;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00269034;
      rise_capacitance : 0.00269033;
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
            "0.0201288, 0.0260125, 0.0401398, 0.0730126, 0.154175, 0.342963", \
            "0.0276023, 0.0332158, 0.0471981, 0.0802358, 0.161685, 0.350666", \
            "0.0418598, 0.0504952, 0.0669574, 0.0994877, 0.180893, 0.370065", \
            "0.0605049, 0.0744907, 0.10138, 0.146352, 0.228487, 0.417237", \
            "0.0881877, 0.108862, 0.150569, 0.223424, 0.343726, 0.537654", \
            "0.132361, 0.160911, 0.219732, 0.327818, 0.517197, 0.803781" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171534, 0.0251491, 0.0451585, 0.0931495, 0.213125, 0.493047", \
            "0.0187482, 0.0256776, 0.0451665, 0.0931502, 0.213121, 0.493053", \
            "0.0312529, 0.0373722, 0.0514593, 0.0939091, 0.213124, 0.493046", \
            "0.0520796, 0.0622708, 0.0813375, 0.115373, 0.217082, 0.493045", \
            "0.0870163, 0.103456, 0.135469, 0.187812, 0.275845, 0.507193", \
            "0.15106, 0.173219, 0.220124, 0.304989, 0.442861, 0.650514" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140814, 0.0173628, 0.0252416, 0.0437049, 0.0895039, 0.196179", \
            "0.0206273, 0.0245183, 0.0325035, 0.0511021, 0.0970102, 0.203779", \
            "0.029287, 0.0359323, 0.0486409, 0.07, 0.115925, 0.22273", \
            "0.0382014, 0.0488807, 0.0695443, 0.104432, 0.161909, 0.268557", \
            "0.043989, 0.0607555, 0.0934379, 0.149498, 0.242817, 0.383079", \
            "0.0354254, 0.0607108, 0.110533, 0.196894, 0.34301, 0.565327" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0084984, 0.0124992, 0.02249, 0.0465054, 0.106584, 0.246828", \
            "0.0113225, 0.0142436, 0.0229228, 0.0465138, 0.106625, 0.246801", \
            "0.020398, 0.0246221, 0.0328796, 0.0508174, 0.106636, 0.24674", \
            "0.0363657, 0.043035, 0.0559173, 0.0779226, 0.121277, 0.247555", \
            "0.0678909, 0.0780263, 0.0978529, 0.13226, 0.190507, 0.290493", \
            "0.130049, 0.14496, 0.174514, 0.225992, 0.315011, 0.453205" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858159, 0.00873846, 0.00893898, 0.00909936, 0.00919296, 0.0092286", \
            "0.00833441, 0.00843201, 0.00861966, 0.00886014, 0.00906102, 0.0091656", \
            "0.00840672, 0.00841862, 0.00847458, 0.00862362, 0.00885618, 0.0090432", \
            "0.00901744, 0.00894321, 0.00883728, 0.00875142, 0.00877626, 0.0089154", \
            "0.011016, 0.0108049, 0.0104627, 0.01001, 0.00952344, 0.0092034", \
            "0.016358, 0.0159026, 0.0151366, 0.014087, 0.012735, 0.011349" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158131, -0.00146638, -0.00134181, -0.00125801, -0.00121437, -0.00119495", \
            "-0.00192683, -0.00178497, -0.00157995, -0.00139526, -0.00127916, -0.00122379", \
            "-0.00213979, -0.00205186, -0.00186973, -0.00162313, -0.00140871, -0.00128647", \
            "-0.00190314, -0.00195514, -0.00194931, -0.00181609, -0.00158426, -0.00139087", \
            "-0.000243688, -0.000594265, -0.00108026, -0.00144783, -0.00154047, -0.00144197", \
            "0.00490765, 0.00416907, 0.00286547, 0.00119074, -0.000186808, -0.000832334" \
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
