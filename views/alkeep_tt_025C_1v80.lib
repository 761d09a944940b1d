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
            "0.0463833, 0.0510938, 0.062081, 0.0871335, 0.148047, 0.288877", \
            "0.0535746, 0.0582574, 0.0691763, 0.0941742, 0.155155, 0.296062", \
            "0.0707716, 0.0754239, 0.0862188, 0.11106, 0.172093, 0.313206", \
            "0.0956165, 0.100733, 0.111965, 0.136882, 0.197934, 0.339074", \
            "0.125679, 0.132288, 0.145328, 0.170996, 0.231781, 0.373052", \
            "0.151287, 0.160427, 0.178193, 0.208713, 0.270855, 0.412245" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174282, 0.02293, 0.0371259, 0.0723012, 0.161272, 0.369125", \
            "0.0174328, 0.0229416, 0.0371451, 0.0723049, 0.161291, 0.369067", \
            "0.0182348, 0.023551, 0.0374322, 0.0723662, 0.161292, 0.369063", \
            "0.0219986, 0.026772, 0.0396235, 0.0734475, 0.161597, 0.369193", \
            "0.0303182, 0.0349123, 0.0460742, 0.0764742, 0.162572, 0.369843", \
            "0.0437813, 0.0499359, 0.0620688, 0.0886465, 0.167566, 0.371787" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.056542, 0.0603142, 0.0680621, 0.0828989, 0.114235, 0.182896", \
            "0.0635706, 0.0673228, 0.0750568, 0.0899031, 0.121258, 0.189927", \
            "0.0831091, 0.0868463, 0.0945797, 0.10949, 0.140937, 0.20967", \
            "0.119049, 0.123512, 0.132392, 0.148684, 0.181375, 0.250327", \
            "0.169949, 0.175812, 0.187337, 0.207133, 0.243009, 0.313767", \
            "0.240721, 0.248256, 0.263179, 0.288834, 0.331711, 0.406346" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.013389, 0.0162209, 0.0226731, 0.0370743, 0.0728405, 0.159538", \
            "0.0134083, 0.0162495, 0.022696, 0.0370856, 0.072823, 0.159546", \
            "0.0136637, 0.0164922, 0.0229066, 0.0372126, 0.0728836, 0.159585", \
            "0.0180357, 0.0208471, 0.0270223, 0.0407097, 0.0749369, 0.16002", \
            "0.0262864, 0.0296919, 0.0365095, 0.049676, 0.0816997, 0.163947", \
            "0.037909, 0.0421376, 0.0506914, 0.0658282, 0.0960861, 0.171336" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976509, 0.00991679, 0.0102091, 0.0105862, 0.010881, 0.0110214", \
            "0.0094766, 0.00961357, 0.00987246, 0.0102274, 0.010552, 0.0107262", \
            "0.00910384, 0.00919199, 0.00937584, 0.00967662, 0.0100404, 0.0103086", \
            "0.00910796, 0.00914605, 0.00924516, 0.00945306, 0.00978012, 0.0101034", \
            "0.0103289, 0.0103189, 0.0103271, 0.0104067, 0.0106198, 0.0109278", \
            "0.0150349, 0.0149704, 0.0148793, 0.0148005, 0.014823, 0.0149976" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.017564, 0.0177383, 0.0180238, 0.0183119, 0.0184986, 0.0185843", \
            "0.017214, 0.0173745, 0.0176474, 0.0179415, 0.0181453, 0.0182421", \
            "0.0169614, 0.0170885, 0.0173289, 0.0176429, 0.0179153, 0.0180688", \
            "0.0172805, 0.0173556, 0.017532, 0.0178231, 0.018151, 0.0183798", \
            "0.0191081, 0.0190885, 0.0191507, 0.0193522, 0.0196659, 0.0199472", \
            "0.0244316, 0.0242483, 0.0240865, 0.0241085, 0.024323, 0.0246015" \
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
            "0.046486, 0.0511951, 0.0621805, 0.0872324, 0.148147, 0.288976", \
            "0.0536778, 0.0583594, 0.0692784, 0.0942741, 0.155255, 0.296162", \
            "0.0708884, 0.0755386, 0.086332, 0.111174, 0.172205, 0.313319", \
            "0.0957801, 0.100893, 0.112124, 0.13704, 0.198091, 0.339232", \
            "0.125915, 0.132517, 0.145553, 0.171223, 0.232009, 0.373281", \
            "0.151629, 0.160755, 0.178507, 0.209031, 0.271174, 0.412564" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174847, 0.0229853, 0.0371848, 0.0723522, 0.161321, 0.369179", \
            "0.0174928, 0.022996, 0.0372023, 0.0723601, 0.161343, 0.369122", \
            "0.0182878, 0.0236036, 0.037484, 0.0724202, 0.161343, 0.369112", \
            "0.0220465, 0.0268352, 0.0396724, 0.0734984, 0.161654, 0.369244", \
            "0.030385, 0.0349705, 0.0461313, 0.0765399, 0.162631, 0.369889", \
            "0.0438458, 0.0500133, 0.0621186, 0.0887028, 0.167615, 0.371829" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0566665, 0.0604387, 0.0681867, 0.0830301, 0.114375, 0.183039", \
            "0.0636944, 0.0674459, 0.0751819, 0.0900341, 0.121397, 0.190071", \
            "0.0832347, 0.0869694, 0.0947042, 0.10962, 0.141076, 0.209813", \
            "0.119225, 0.123683, 0.132562, 0.148858, 0.181554, 0.250509", \
            "0.170206, 0.176066, 0.187584, 0.207384, 0.243276, 0.314042", \
            "0.241077, 0.248597, 0.26353, 0.28917, 0.332081, 0.406732" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0134301, 0.0162627, 0.0227155, 0.0371174, 0.0728787, 0.159565", \
            "0.0134496, 0.0162889, 0.0227368, 0.0371312, 0.0728645, 0.159578", \
            "0.0137009, 0.0165297, 0.0229475, 0.0372543, 0.0729218, 0.159614", \
            "0.0180659, 0.0208806, 0.0270571, 0.0407439, 0.0749708, 0.160051", \
            "0.0263316, 0.029735, 0.0365524, 0.0497175, 0.0817384, 0.163974", \
            "0.0379655, 0.0421929, 0.0507517, 0.0658885, 0.0961621, 0.171388" \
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
            "-5.75435e-05, -5.7532e-05, -5.75462e-05, -5.75483e-05, -5.75458e-05, -5.75487e-05", \
            "-5.75469e-05, -5.75437e-05, -5.75507e-05, -5.75435e-05, -5.75431e-05, -5.75453e-05", \
            "-5.75426e-05, -5.75426e-05, -5.75424e-05, -5.75521e-05, -5.75491e-05, -5.75514e-05", \
            "-5.75424e-05, -5.75426e-05, -5.75426e-05, -5.75408e-05, -5.75424e-05, -5.75426e-05", \
            "-5.75428e-05, -5.7542e-05, -5.75422e-05, -5.75422e-05, -5.75424e-05, -5.75422e-05", \
            "-5.75413e-05, -5.75539e-05, -5.75419e-05, -5.75365e-05, -5.7542e-05, -5.75386e-05" \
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
            "0.0201247, 0.026013, 0.0401411, 0.0730135, 0.154175, 0.342961", \
            "0.0276016, 0.0332152, 0.0471997, 0.0802369, 0.161685, 0.350669", \
            "0.0418597, 0.0504956, 0.0669574, 0.0994905, 0.180894, 0.370065", \
            "0.0605069, 0.0744913, 0.10138, 0.146352, 0.228486, 0.417235", \
            "0.0881853, 0.108863, 0.150569, 0.223424, 0.343727, 0.537658", \
            "0.132359, 0.160908, 0.21973, 0.327819, 0.517196, 0.803785" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171538, 0.0251467, 0.0451524, 0.0931492, 0.213125, 0.493044", \
            "0.0187473, 0.0256685, 0.0451616, 0.0931512, 0.213115, 0.493053", \
            "0.0312333, 0.0373567, 0.0514588, 0.0939121, 0.213125, 0.49303", \
            "0.0520818, 0.062259, 0.0813309, 0.115369, 0.217075, 0.49304", \
            "0.0869912, 0.103431, 0.135456, 0.187809, 0.275846, 0.507182", \
            "0.151022, 0.173119, 0.220194, 0.304967, 0.442888, 0.650458" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140814, 0.0173626, 0.0252418, 0.0437047, 0.0895039, 0.196185", \
            "0.0206244, 0.024518, 0.0325034, 0.0511021, 0.0970093, 0.203754", \
            "0.0292857, 0.0359322, 0.0486402, 0.0700005, 0.115926, 0.222725", \
            "0.0382032, 0.0488793, 0.0695438, 0.104432, 0.1619, 0.268563", \
            "0.043989, 0.0607611, 0.0934366, 0.1495, 0.242811, 0.383079", \
            "0.0354258, 0.0607126, 0.110535, 0.196898, 0.343003, 0.565328" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0085005, 0.0124939, 0.0224918, 0.0465011, 0.1066, 0.246821", \
            "0.0113231, 0.01425, 0.0229227, 0.0465119, 0.106618, 0.246795", \
            "0.020401, 0.0246232, 0.0328795, 0.0508155, 0.106579, 0.246787", \
            "0.0363643, 0.0430306, 0.0559094, 0.0779173, 0.121314, 0.247434", \
            "0.067892, 0.0780246, 0.0978633, 0.132262, 0.190507, 0.29044", \
            "0.130055, 0.144957, 0.17455, 0.225995, 0.315005, 0.453216" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858161, 0.00873837, 0.00893898, 0.00909936, 0.00919296, 0.0092286", \
            "0.0083344, 0.00843201, 0.00861966, 0.00886014, 0.00906102, 0.0091656", \
            "0.00840674, 0.00841862, 0.00847458, 0.00862362, 0.00885618, 0.0090432", \
            "0.00901748, 0.00894325, 0.00883746, 0.00875124, 0.00877626, 0.0089154", \
            "0.011016, 0.0108049, 0.0104627, 0.01001, 0.00952362, 0.0092034", \
            "0.016358, 0.0159026, 0.0151371, 0.0140872, 0.0127355, 0.011349" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158131, -0.00146638, -0.00134181, -0.00125801, -0.00121437, -0.00119495", \
            "-0.00192685, -0.00178499, -0.00157996, -0.00139527, -0.00127916, -0.00122378", \
            "-0.00213977, -0.00205186, -0.00186975, -0.00162313, -0.00140871, -0.00128647", \
            "-0.00190314, -0.00195514, -0.00194933, -0.00181609, -0.00158426, -0.00139087", \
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
