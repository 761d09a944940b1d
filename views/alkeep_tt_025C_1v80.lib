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
            "0.0463833, 0.0510938, 0.0620795, 0.0871331, 0.148045, 0.288876", \
            "0.0535746, 0.0582567, 0.0691775, 0.0941742, 0.15515, 0.296036", \
            "0.0707708, 0.0754239, 0.0862188, 0.111062, 0.1721, 0.313206", \
            "0.0956147, 0.100733, 0.111965, 0.136882, 0.197936, 0.33909", \
            "0.125679, 0.132288, 0.145328, 0.170992, 0.231781, 0.37305", \
            "0.151287, 0.160427, 0.178191, 0.208713, 0.270854, 0.412245" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174282, 0.02293, 0.0371309, 0.0723024, 0.161275, 0.369125", \
            "0.0174328, 0.0229416, 0.0371472, 0.0723048, 0.161269, 0.369146", \
            "0.0182402, 0.023551, 0.0374322, 0.0723587, 0.161275, 0.369061", \
            "0.0220118, 0.026772, 0.0396252, 0.0734548, 0.161639, 0.369182", \
            "0.0303187, 0.0349123, 0.0460742, 0.0764929, 0.162572, 0.369887", \
            "0.0437811, 0.0499359, 0.0620651, 0.0886464, 0.167544, 0.371787" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0565449, 0.0603145, 0.06806, 0.0828992, 0.114233, 0.182897", \
            "0.0635696, 0.0673217, 0.0750546, 0.0899034, 0.121258, 0.189932", \
            "0.0831116, 0.0868462, 0.0945781, 0.109489, 0.140937, 0.209673", \
            "0.119063, 0.123513, 0.132395, 0.148684, 0.181374, 0.250329", \
            "0.169963, 0.175832, 0.187332, 0.207109, 0.243015, 0.313774", \
            "0.240725, 0.248262, 0.26317, 0.288782, 0.331722, 0.406346" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0133883, 0.0162204, 0.0226703, 0.037063, 0.0728331, 0.159565", \
            "0.0134093, 0.0162463, 0.0226992, 0.037085, 0.0728446, 0.15957", \
            "0.0136599, 0.0164924, 0.0229079, 0.0372065, 0.0728805, 0.159545", \
            "0.0180371, 0.0208389, 0.0270255, 0.0407086, 0.0749372, 0.160039", \
            "0.0262854, 0.0296957, 0.0364961, 0.0497289, 0.0817117, 0.163946", \
            "0.0378978, 0.0421248, 0.0506829, 0.0658259, 0.0959981, 0.171327" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976509, 0.00991679, 0.0102091, 0.0105862, 0.010881, 0.0110214", \
            "0.0094766, 0.0096136, 0.00987246, 0.0102274, 0.010552, 0.0107262", \
            "0.00910384, 0.00919199, 0.00937584, 0.00967662, 0.0100404, 0.0103086", \
            "0.00910796, 0.00914605, 0.00924516, 0.00945306, 0.00978012, 0.0101034", \
            "0.0103289, 0.0103189, 0.0103271, 0.0104067, 0.0106198, 0.0109278", \
            "0.0150349, 0.0149704, 0.0148793, 0.0148005, 0.014823, 0.0149976" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.017564, 0.0177382, 0.0180238, 0.0183119, 0.0184986, 0.0185843", \
            "0.017214, 0.0173745, 0.0176473, 0.0179416, 0.0181453, 0.0182421", \
            "0.0169614, 0.0170885, 0.0173289, 0.0176428, 0.0179153, 0.0180688", \
            "0.0172806, 0.0173558, 0.0175319, 0.0178233, 0.0181508, 0.01838", \
            "0.0191081, 0.0190885, 0.0191509, 0.0193522, 0.0196659, 0.0199471", \
            "0.0244316, 0.0242485, 0.0240858, 0.0241085, 0.0243223, 0.0246015" \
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
            "0.046486, 0.0511951, 0.0621802, 0.0872322, 0.148145, 0.288975", \
            "0.0536778, 0.0583594, 0.0692793, 0.0942741, 0.155251, 0.296136", \
            "0.0708874, 0.0755386, 0.086332, 0.111174, 0.172212, 0.313318", \
            "0.0957773, 0.100893, 0.112124, 0.137041, 0.198094, 0.339248", \
            "0.125915, 0.132517, 0.145553, 0.171219, 0.232009, 0.373273", \
            "0.151629, 0.160755, 0.178505, 0.209031, 0.271173, 0.412564" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174847, 0.0229853, 0.0371886, 0.0723536, 0.161325, 0.369179", \
            "0.0174928, 0.0230001, 0.0372035, 0.07236, 0.161318, 0.369197", \
            "0.018291, 0.0236037, 0.037484, 0.0724089, 0.161325, 0.369109", \
            "0.0220673, 0.0268351, 0.0396747, 0.0735063, 0.161692, 0.369232", \
            "0.0303852, 0.0349705, 0.0461312, 0.0765473, 0.162631, 0.369943", \
            "0.0438455, 0.0500133, 0.062113, 0.0887028, 0.16759, 0.371829" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0566691, 0.0604392, 0.0681853, 0.0830304, 0.114373, 0.18304", \
            "0.0636936, 0.0674465, 0.0751797, 0.0900344, 0.121398, 0.190075", \
            "0.0832356, 0.0869694, 0.0947029, 0.10962, 0.141076, 0.209815", \
            "0.119236, 0.123685, 0.132565, 0.148858, 0.181553, 0.250511", \
            "0.170219, 0.176084, 0.187583, 0.207368, 0.243284, 0.31405", \
            "0.241073, 0.248603, 0.263518, 0.289121, 0.332092, 0.406732" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0134304, 0.0162614, 0.0227137, 0.0371106, 0.0728713, 0.159595", \
            "0.0134504, 0.0162891, 0.0227425, 0.0371301, 0.0728834, 0.159599", \
            "0.0136998, 0.0165323, 0.0229497, 0.0372446, 0.0729195, 0.159568", \
            "0.018072, 0.0208692, 0.0270574, 0.0407447, 0.0749707, 0.160065", \
            "0.0263315, 0.0297372, 0.0365312, 0.0497672, 0.0817608, 0.163972", \
            "0.0379543, 0.0421834, 0.0507343, 0.0658792, 0.0960745, 0.171382" \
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
            "-5.75377e-05, -5.75568e-05, -5.75478e-05, -5.75482e-05, -5.75451e-05, -5.75487e-05", \
            "-5.75471e-05, -5.75426e-05, -5.7535e-05, -5.75438e-05, -5.75437e-05, -5.75429e-05", \
            "-5.75429e-05, -5.75426e-05, -5.75424e-05, -5.75429e-05, -5.75424e-05, -5.75428e-05", \
            "-5.75426e-05, -5.75426e-05, -5.75428e-05, -5.75426e-05, -5.75426e-05, -5.75429e-05", \
            "-5.75426e-05, -5.75426e-05, -5.75422e-05, -5.75424e-05, -5.75424e-05, -5.75422e-05", \
            "-5.75415e-05, -5.75428e-05, -5.75381e-05, -5.75365e-05, -5.75329e-05, -5.75384e-05" \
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
            "0.020125, 0.026013, 0.0401411, 0.0730129, 0.154174, 0.342963", \
            "0.0276021, 0.0332151, 0.0471997, 0.0802384, 0.161686, 0.350666", \
            "0.0418602, 0.0504956, 0.0669575, 0.099488, 0.180893, 0.370066", \
            "0.0605167, 0.0744921, 0.10138, 0.14635, 0.228486, 0.417237", \
            "0.088191, 0.108863, 0.15057, 0.223424, 0.343727, 0.537659", \
            "0.132361, 0.160912, 0.21973, 0.32782, 0.517196, 0.803786" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171574, 0.0251466, 0.0451621, 0.0931527, 0.213117, 0.493048", \
            "0.0187434, 0.0256705, 0.0451578, 0.0931508, 0.213125, 0.493042", \
            "0.0312422, 0.0373583, 0.0514563, 0.093909, 0.213124, 0.493049", \
            "0.0521064, 0.0622431, 0.0813407, 0.115371, 0.217076, 0.493042", \
            "0.0870376, 0.103442, 0.135478, 0.187809, 0.275851, 0.507185", \
            "0.151048, 0.173231, 0.220218, 0.304978, 0.442896, 0.650459" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140814, 0.0173626, 0.0252418, 0.0437048, 0.0895038, 0.196185", \
            "0.0206244, 0.0245165, 0.0325033, 0.0511021, 0.0970109, 0.203744", \
            "0.0292857, 0.0359322, 0.0486402, 0.0699999, 0.115926, 0.222724", \
            "0.0382032, 0.0488793, 0.0695438, 0.104434, 0.161899, 0.268548", \
            "0.043989, 0.0607611, 0.0934366, 0.149501, 0.242811, 0.383079", \
            "0.0354258, 0.0607126, 0.110535, 0.196898, 0.343, 0.565328" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0085005, 0.0124939, 0.0224917, 0.0465026, 0.106609, 0.246821", \
            "0.0113231, 0.0142503, 0.0229216, 0.046512, 0.106575, 0.246833", \
            "0.020401, 0.0246232, 0.0328795, 0.0508143, 0.10661, 0.246789", \
            "0.0363643, 0.0430306, 0.0559088, 0.0779124, 0.121272, 0.247426", \
            "0.067892, 0.0780246, 0.0978633, 0.132256, 0.190507, 0.290478", \
            "0.130055, 0.144957, 0.17455, 0.225995, 0.315002, 0.453216" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858161, 0.00873837, 0.00893898, 0.00909936, 0.00919296, 0.0092286", \
            "0.00833441, 0.00843201, 0.00861966, 0.00886014, 0.00906102, 0.0091656", \
            "0.00840672, 0.00841864, 0.00847458, 0.00862362, 0.00885618, 0.0090432", \
            "0.00901744, 0.00894337, 0.00883728, 0.00875124, 0.00877626, 0.0089154", \
            "0.011016, 0.0108049, 0.0104627, 0.01001, 0.00952362, 0.0092034", \
            "0.016358, 0.0159026, 0.0151366, 0.0140872, 0.0127332, 0.011349" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158131, -0.00146638, -0.00134181, -0.00125801, -0.00121437, -0.00119495", \
            "-0.00192685, -0.00178499, -0.00157996, -0.00139527, -0.00127916, -0.00122379", \
            "-0.00213977, -0.00205186, -0.00186975, -0.00162313, -0.00140871, -0.00128647", \
            "-0.00190314, -0.00195514, -0.00194933, -0.00181609, -0.00158426, -0.00139086", \
            "-0.000243704, -0.000594234, -0.00108025, -0.00144783, -0.00154045, -0.00144197", \
            "0.00490763, 0.00416902, 0.00286547, 0.00119076, -0.000186892, -0.000832432" \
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
