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
            "0.0463833, 0.0510938, 0.0620812, 0.0871326, 0.148045, 0.288876", \
            "0.0535746, 0.058257, 0.069178, 0.0941743, 0.155151, 0.296045", \
            "0.0707708, 0.0754239, 0.0862188, 0.111064, 0.172097, 0.313206", \
            "0.0956151, 0.100733, 0.111965, 0.136882, 0.197936, 0.339047", \
            "0.125679, 0.132288, 0.145328, 0.170993, 0.231781, 0.373041", \
            "0.151287, 0.160427, 0.17819, 0.208713, 0.270855, 0.412245" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174282, 0.02293, 0.0371349, 0.0722997, 0.161275, 0.369126", \
            "0.0174328, 0.022939, 0.0371477, 0.0723026, 0.161268, 0.369148", \
            "0.0182401, 0.023551, 0.0374322, 0.0723491, 0.161271, 0.369063", \
            "0.0219962, 0.026772, 0.0396236, 0.0734579, 0.161644, 0.36913", \
            "0.0303182, 0.0349122, 0.0460741, 0.0764896, 0.162572, 0.369805", \
            "0.0437813, 0.0499359, 0.0620608, 0.0886464, 0.167572, 0.371786" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0565408, 0.0603145, 0.0680594, 0.0828985, 0.114233, 0.182899", \
            "0.0635687, 0.0673228, 0.0750545, 0.0899025, 0.121257, 0.189932", \
            "0.0831095, 0.086846, 0.0945773, 0.109488, 0.140937, 0.209672", \
            "0.119062, 0.123514, 0.132385, 0.148687, 0.181374, 0.250329", \
            "0.169951, 0.175841, 0.187355, 0.207107, 0.243008, 0.313769", \
            "0.240717, 0.24825, 0.263175, 0.288785, 0.331701, 0.406346" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0133909, 0.0162207, 0.0226716, 0.0370725, 0.0728355, 0.159575", \
            "0.0134078, 0.0162495, 0.0226974, 0.0370829, 0.0728363, 0.159581", \
            "0.0136633, 0.016494, 0.0229109, 0.0372112, 0.0728583, 0.159587", \
            "0.018035, 0.0208423, 0.0270189, 0.0407112, 0.0749332, 0.160043", \
            "0.0262859, 0.0296858, 0.0365004, 0.049717, 0.0817097, 0.163968", \
            "0.037908, 0.0421378, 0.0507087, 0.065811, 0.0959352, 0.171337" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976509, 0.00991679, 0.0102091, 0.0105862, 0.010881, 0.0110214", \
            "0.0094766, 0.00961351, 0.00987246, 0.0102274, 0.010552, 0.0107262", \
            "0.00910384, 0.00919199, 0.00937584, 0.00967662, 0.0100404, 0.0103086", \
            "0.00910796, 0.00914605, 0.00924516, 0.00945306, 0.00978012, 0.0101034", \
            "0.0103289, 0.0103189, 0.0103271, 0.0104067, 0.0106198, 0.0109278", \
            "0.0150349, 0.0149704, 0.0148793, 0.0148005, 0.014823, 0.0149976" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0175641, 0.0177382, 0.0180238, 0.0183119, 0.0184986, 0.0185843", \
            "0.0172141, 0.0173745, 0.0176474, 0.0179415, 0.0181453, 0.0182421", \
            "0.0169614, 0.0170885, 0.0173289, 0.0176428, 0.0179154, 0.0180688", \
            "0.0172806, 0.0173558, 0.0175319, 0.0178232, 0.0181508, 0.0183802", \
            "0.0191081, 0.0190886, 0.0191511, 0.0193523, 0.0196659, 0.0199472", \
            "0.0244316, 0.0242483, 0.024086, 0.0241085, 0.0243223, 0.0246015" \
          );
        }
      }
    }
  }
  cell (cbuf_ao) {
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
      capacitance : 0.00271801;
      rise_capacitance : 0.002718;
      fall_capacitance : 0.00271802;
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
            "0.046486, 0.0511951, 0.0621819, 0.0872315, 0.148145, 0.288975", \
            "0.0536778, 0.0583588, 0.0692796, 0.0942743, 0.155251, 0.296145", \
            "0.0708874, 0.0755386, 0.086332, 0.111177, 0.172209, 0.313319", \
            "0.0957776, 0.100893, 0.112124, 0.137041, 0.198093, 0.339206", \
            "0.125915, 0.132517, 0.145553, 0.171221, 0.232009, 0.37327", \
            "0.151629, 0.160755, 0.178504, 0.209031, 0.271174, 0.412564" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174847, 0.0229853, 0.0371911, 0.0723505, 0.161325, 0.36918", \
            "0.0174928, 0.022996, 0.0372033, 0.0723581, 0.161317, 0.369199", \
            "0.0182906, 0.0236036, 0.037484, 0.072406, 0.16132, 0.369111", \
            "0.0220578, 0.0268351, 0.0396726, 0.0735116, 0.161694, 0.369186", \
            "0.030385, 0.0349706, 0.0461311, 0.0765428, 0.162631, 0.36985", \
            "0.0438457, 0.0500133, 0.0621175, 0.0887027, 0.167621, 0.371829" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.056666, 0.0604391, 0.0681851, 0.0830297, 0.114373, 0.183042", \
            "0.0636927, 0.0674458, 0.0751793, 0.0900335, 0.121396, 0.190075", \
            "0.0832341, 0.086969, 0.0947022, 0.109619, 0.141076, 0.209814", \
            "0.119235, 0.123689, 0.132557, 0.148863, 0.181553, 0.250511", \
            "0.170216, 0.176096, 0.187606, 0.20736, 0.243275, 0.314044", \
            "0.241066, 0.248592, 0.263512, 0.289123, 0.332071, 0.406732" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0134318, 0.0162611, 0.0227118, 0.0371158, 0.0728735, 0.1596", \
            "0.0134481, 0.0162887, 0.0227394, 0.0371218, 0.0728759, 0.159608", \
            "0.0136989, 0.016535, 0.0229493, 0.0372487, 0.0728989, 0.159615", \
            "0.0180702, 0.0208768, 0.0270493, 0.0407472, 0.0749666, 0.16007", \
            "0.0263274, 0.0297292, 0.0365497, 0.0497577, 0.0817471, 0.164002", \
            "0.0379573, 0.0421905, 0.0507589, 0.0658628, 0.0960216, 0.171383" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "-0.00156245, -0.00480245, -0.0129024, -0.0323424, -0.0809424, -0.194342", \
            "-0.00156245, -0.00480245, -0.0129025, -0.0323425, -0.0809425, -0.194342", \
            "-0.00156246, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342", \
            "-0.00156246, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342", \
            "-0.00156246, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342", \
            "-0.00156246, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-5.75435e-05, -5.75411e-05, -5.75431e-05, -5.75487e-05, -5.75451e-05, -5.75485e-05", \
            "-5.75469e-05, -5.75516e-05, -5.75413e-05, -5.75413e-05, -5.75411e-05, -5.75474e-05", \
            "-5.75429e-05, -5.75426e-05, -5.75424e-05, -5.75433e-05, -5.75426e-05, -5.75276e-05", \
            "-5.75424e-05, -5.75426e-05, -5.75426e-05, -5.7541e-05, -5.75426e-05, -5.75433e-05", \
            "-5.75426e-05, -5.75426e-05, -5.75422e-05, -5.75424e-05, -5.75424e-05, -5.7542e-05", \
            "-5.75415e-05, -5.75363e-05, -5.75379e-05, -5.75366e-05, -5.75377e-05, -5.75384e-05" \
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
      fall_capacitance : 0.00269035;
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
            "0.0201248, 0.026013, 0.0401416, 0.073013, 0.154174, 0.342955", \
            "0.0276023, 0.0332152, 0.0471997, 0.0802365, 0.161684, 0.350664", \
            "0.0418583, 0.0504963, 0.0669574, 0.09949, 0.180895, 0.370064", \
            "0.060504, 0.0744932, 0.10138, 0.146351, 0.228487, 0.417236", \
            "0.0881859, 0.108864, 0.150571, 0.223425, 0.343727, 0.537659", \
            "0.132357, 0.160911, 0.21973, 0.32782, 0.517196, 0.803785" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171552, 0.0251466, 0.0451547, 0.0931505, 0.213118, 0.493046", \
            "0.0187362, 0.0256722, 0.0451611, 0.0931473, 0.213119, 0.493041", \
            "0.0312387, 0.0373513, 0.0514541, 0.0939125, 0.21312, 0.493032", \
            "0.052083, 0.0622854, 0.0813108, 0.11537, 0.217079, 0.493032", \
            "0.0870007, 0.103467, 0.135489, 0.187807, 0.27584, 0.507185", \
            "0.151053, 0.173233, 0.220178, 0.304985, 0.44289, 0.650489" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140814, 0.0173626, 0.0252418, 0.0437048, 0.0895038, 0.196184", \
            "0.0206244, 0.0245184, 0.0325034, 0.0511021, 0.0970109, 0.203743", \
            "0.0292858, 0.0359322, 0.0486402, 0.0700001, 0.115926, 0.222725", \
            "0.0382032, 0.0488793, 0.0695438, 0.104434, 0.1619, 0.26856", \
            "0.043989, 0.0607611, 0.0934366, 0.1495, 0.242811, 0.383078", \
            "0.0354258, 0.0607126, 0.110535, 0.196898, 0.343004, 0.565328" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0085005, 0.0124939, 0.0224916, 0.0465019, 0.106609, 0.246822", \
            "0.0113231, 0.0142542, 0.022921, 0.0465114, 0.106574, 0.246828", \
            "0.020401, 0.0246232, 0.0328795, 0.0508176, 0.106595, 0.246787", \
            "0.0363643, 0.0430306, 0.055909, 0.0779096, 0.121311, 0.247523", \
            "0.067892, 0.0780246, 0.0978633, 0.132254, 0.190507, 0.29039", \
            "0.130055, 0.144957, 0.17455, 0.225995, 0.315003, 0.453216" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858164, 0.00873837, 0.00893898, 0.00909918, 0.00919296, 0.0092286", \
            "0.0083344, 0.00843205, 0.00861966, 0.00886014, 0.00906102, 0.0091656", \
            "0.00840672, 0.00841864, 0.00847458, 0.00862362, 0.00885618, 0.0090432", \
            "0.0090175, 0.00894341, 0.00883728, 0.00875124, 0.00877626, 0.0089154", \
            "0.011016, 0.010805, 0.0104629, 0.0100102, 0.0095238, 0.0092034", \
            "0.016358, 0.0159026, 0.0151366, 0.0140872, 0.0127346, 0.011349" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158131, -0.00146638, -0.00134181, -0.00125801, -0.00121437, -0.00119495", \
            "-0.00192685, -0.00178499, -0.00157996, -0.00139527, -0.00127916, -0.00122378", \
            "-0.00213977, -0.00205186, -0.00186975, -0.00162313, -0.00140871, -0.00128647", \
            "-0.00190314, -0.00195514, -0.00194933, -0.00181609, -0.00158426, -0.00139087", \
            "-0.000243704, -0.000594234, -0.00108025, -0.00144783, -0.00154045, -0.00144197", \
            "0.00490763, 0.00416902, 0.00286547, 0.00119076, -0.000186894, -0.000832432" \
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
