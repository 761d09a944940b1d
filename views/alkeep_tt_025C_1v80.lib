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
            "0.0463835, 0.0510926, 0.0620817, 0.0871327, 0.148045, 0.288869", \
            "0.0535743, 0.0582575, 0.0691779, 0.0941742, 0.155154, 0.296056", \
            "0.0707712, 0.0754241, 0.0862193, 0.111058, 0.172095, 0.313207", \
            "0.0956163, 0.100733, 0.111963, 0.136882, 0.197935, 0.339039", \
            "0.125688, 0.13229, 0.145326, 0.170998, 0.231781, 0.373053", \
            "0.151284, 0.16043, 0.178185, 0.208714, 0.270855, 0.412256" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174242, 0.0229267, 0.0371287, 0.0723008, 0.161277, 0.369148", \
            "0.0174388, 0.0229431, 0.0371477, 0.0723052, 0.16128, 0.369143", \
            "0.0182349, 0.0235462, 0.0374323, 0.0723537, 0.161271, 0.369141", \
            "0.0220007, 0.0267725, 0.0396348, 0.073458, 0.161646, 0.369103", \
            "0.0303207, 0.0349288, 0.0460981, 0.076506, 0.162594, 0.36991", \
            "0.0437854, 0.049955, 0.0620512, 0.0885233, 0.167596, 0.371764" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0565418, 0.0603125, 0.06806, 0.0828976, 0.114234, 0.182892", \
            "0.0635681, 0.0673216, 0.075056, 0.0899026, 0.121258, 0.189933", \
            "0.083109, 0.0868442, 0.0945794, 0.10949, 0.140937, 0.209675", \
            "0.119056, 0.123523, 0.1324, 0.148688, 0.181375, 0.250328", \
            "0.169949, 0.175834, 0.187362, 0.207106, 0.24301, 0.313769", \
            "0.240708, 0.248249, 0.263174, 0.288743, 0.331703, 0.406345" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0133951, 0.0162206, 0.0226734, 0.0370601, 0.0728142, 0.159575", \
            "0.0134103, 0.0162445, 0.0226983, 0.037078, 0.0728298, 0.159581", \
            "0.0136644, 0.0164946, 0.0229044, 0.0372146, 0.0728835, 0.159568", \
            "0.0180331, 0.0208444, 0.0270312, 0.0407193, 0.0749356, 0.160044", \
            "0.0262877, 0.0296941, 0.0364933, 0.0496736, 0.0816942, 0.16395", \
            "0.0379071, 0.0421297, 0.0507056, 0.0658195, 0.0959445, 0.171328" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976513, 0.00991681, 0.0102092, 0.0105862, 0.0108812, 0.0110214", \
            "0.00947659, 0.00961351, 0.00987246, 0.0102276, 0.010552, 0.0107262", \
            "0.00910393, 0.00919199, 0.00937584, 0.00967662, 0.0100404, 0.0103104", \
            "0.00910796, 0.00914602, 0.00924534, 0.00945306, 0.00978012, 0.0101034", \
            "0.010329, 0.0103188, 0.0103271, 0.0104067, 0.01062, 0.0109278", \
            "0.0150351, 0.0149704, 0.0148792, 0.0148005, 0.0148232, 0.0149994" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0175641, 0.0177382, 0.0180238, 0.0183119, 0.0184986, 0.0185843", \
            "0.0172141, 0.0173745, 0.0176473, 0.0179415, 0.0181453, 0.0182421", \
            "0.0169614, 0.0170885, 0.017329, 0.0176428, 0.0179154, 0.0180688", \
            "0.0172806, 0.0173555, 0.0175319, 0.0178233, 0.0181508, 0.0183798", \
            "0.0191081, 0.0190888, 0.0191507, 0.0193522, 0.0196657, 0.0199472", \
            "0.0244318, 0.0242483, 0.0240863, 0.0241079, 0.024323, 0.0246015" \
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
            "0.0201244, 0.0260122, 0.0401394, 0.0730101, 0.154176, 0.342962", \
            "0.0276024, 0.0332151, 0.0472004, 0.0802351, 0.161687, 0.350665", \
            "0.0418597, 0.050497, 0.0669575, 0.0994873, 0.180893, 0.370063", \
            "0.0605135, 0.0744909, 0.10138, 0.146351, 0.228486, 0.417237", \
            "0.0881943, 0.108865, 0.150569, 0.223424, 0.343726, 0.537648", \
            "0.132361, 0.160909, 0.21973, 0.327817, 0.517197, 0.803781" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171511, 0.0251528, 0.0451624, 0.0931509, 0.21312, 0.493043", \
            "0.0187453, 0.0256675, 0.0451576, 0.0931522, 0.213119, 0.493034", \
            "0.0312403, 0.0373666, 0.0514556, 0.0939131, 0.213124, 0.493053", \
            "0.0520806, 0.0622608, 0.0813076, 0.115372, 0.217079, 0.493031", \
            "0.0870388, 0.103473, 0.135426, 0.187806, 0.275849, 0.50718", \
            "0.15106, 0.173197, 0.220215, 0.304983, 0.442864, 0.650514" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140814, 0.0173628, 0.0252416, 0.0437049, 0.0895038, 0.196179", \
            "0.0206273, 0.0245183, 0.0325035, 0.0511023, 0.0970102, 0.20378", \
            "0.029287, 0.0359323, 0.0486409, 0.0700005, 0.115924, 0.222742", \
            "0.0381963, 0.0488806, 0.0695443, 0.104434, 0.161909, 0.268557", \
            "0.043989, 0.0607555, 0.0934379, 0.149498, 0.24283, 0.38308", \
            "0.0354254, 0.0607108, 0.110533, 0.196894, 0.34301, 0.565327" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0084984, 0.0124992, 0.02249, 0.0465029, 0.106612, 0.246828", \
            "0.0113225, 0.0142435, 0.0229201, 0.0465127, 0.106625, 0.246767", \
            "0.020398, 0.0246221, 0.0328794, 0.0508129, 0.106625, 0.246709", \
            "0.0363665, 0.0430348, 0.0559177, 0.0779108, 0.121277, 0.247555", \
            "0.0678909, 0.0780263, 0.0978529, 0.13226, 0.190517, 0.290494", \
            "0.130049, 0.14496, 0.174514, 0.225992, 0.315011, 0.453205" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858164, 0.00873846, 0.00893898, 0.00909936, 0.00919296, 0.0092286", \
            "0.00833441, 0.00843201, 0.00861966, 0.00886014, 0.00906102, 0.0091656", \
            "0.00840674, 0.00841862, 0.00847458, 0.00862362, 0.00885618, 0.0090432", \
            "0.00901746, 0.00894321, 0.00883728, 0.00875124, 0.00877626, 0.0089154", \
            "0.011016, 0.0108049, 0.0104627, 0.01001, 0.00952362, 0.0092034", \
            "0.016358, 0.0159026, 0.0151371, 0.014087, 0.012735, 0.011349" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158131, -0.00146638, -0.00134181, -0.00125801, -0.00121437, -0.00119495", \
            "-0.00192683, -0.00178497, -0.00157995, -0.00139526, -0.00127916, -0.00122383", \
            "-0.00213979, -0.00205186, -0.00186973, -0.00162313, -0.00140871, -0.00128652", \
            "-0.00190314, -0.00195514, -0.00194931, -0.00181609, -0.00158426, -0.00139087", \
            "-0.000243688, -0.000594265, -0.00108026, -0.00144783, -0.00154047, -0.00144195", \
            "0.00490765, 0.00416909, 0.00286547, 0.00119074, -0.000186808, -0.000832334" \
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
