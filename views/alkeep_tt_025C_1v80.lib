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
            "0.0463833, 0.0510938, 0.0620816, 0.0871326, 0.148045, 0.288876", \
            "0.0535746, 0.0582572, 0.0691766, 0.0941654, 0.155155, 0.296021", \
            "0.070771, 0.0754239, 0.0862188, 0.111061, 0.172095, 0.313206", \
            "0.0956157, 0.100733, 0.111965, 0.136882, 0.197932, 0.33905", \
            "0.125679, 0.132288, 0.145328, 0.170992, 0.231781, 0.373049", \
            "0.151287, 0.160427, 0.178186, 0.208713, 0.270854, 0.412245" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174282, 0.02293, 0.0371277, 0.0722994, 0.161275, 0.369125", \
            "0.0174328, 0.022943, 0.0371457, 0.0723108, 0.161291, 0.369141", \
            "0.0182392, 0.023551, 0.0374322, 0.0723575, 0.161293, 0.369064", \
            "0.0220037, 0.0267722, 0.0396235, 0.0734482, 0.161628, 0.369138", \
            "0.0303181, 0.0349121, 0.0460743, 0.0764884, 0.162572, 0.369828", \
            "0.0437813, 0.0499359, 0.0620653, 0.0886464, 0.167536, 0.371787" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0565428, 0.0603145, 0.0680612, 0.0828996, 0.114234, 0.182896", \
            "0.063571, 0.0673204, 0.0750547, 0.0899024, 0.121257, 0.18993", \
            "0.0831096, 0.0868466, 0.0945792, 0.109488, 0.140935, 0.209666", \
            "0.119058, 0.123522, 0.132384, 0.148682, 0.181376, 0.250325", \
            "0.16995, 0.175848, 0.187366, 0.207124, 0.243017, 0.313779", \
            "0.240708, 0.248243, 0.26319, 0.288806, 0.331703, 0.40635" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0133888, 0.0162204, 0.0226683, 0.0370615, 0.0728374, 0.159579", \
            "0.0134095, 0.0162495, 0.0227021, 0.0370879, 0.0728376, 0.159568", \
            "0.0136624, 0.0164922, 0.0229061, 0.0371994, 0.0728782, 0.159577", \
            "0.0180339, 0.0208363, 0.0270198, 0.0407083, 0.0749378, 0.160039", \
            "0.0262863, 0.029686, 0.0364827, 0.0496638, 0.0817215, 0.163962", \
            "0.0378973, 0.0421354, 0.0507014, 0.065821, 0.0960342, 0.171334" \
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
            "0.00910796, 0.00914605, 0.00924516, 0.00945306, 0.00977994, 0.0101034", \
            "0.0103289, 0.0103189, 0.0103271, 0.0104067, 0.0106198, 0.0109278", \
            "0.0150349, 0.0149704, 0.0148793, 0.0148005, 0.014823, 0.0149976" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.017564, 0.0177382, 0.0180238, 0.0183119, 0.0184986, 0.0185843", \
            "0.017214, 0.0173746, 0.0176473, 0.0179414, 0.0181453, 0.0182421", \
            "0.0169614, 0.0170885, 0.0173289, 0.0176427, 0.0179154, 0.0180688", \
            "0.0172805, 0.0173557, 0.0175321, 0.0178231, 0.0181508, 0.0183796", \
            "0.0191081, 0.0190885, 0.0191507, 0.0193523, 0.0196659, 0.0199472", \
            "0.0244316, 0.0242483, 0.0240856, 0.0241085, 0.0243223, 0.0246015" \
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
            "0.046486, 0.0511951, 0.0621813, 0.0872315, 0.148145, 0.288976", \
            "0.0536778, 0.0583596, 0.0692786, 0.0942656, 0.155255, 0.29612", \
            "0.0708878, 0.0755386, 0.086332, 0.111173, 0.172207, 0.313319", \
            "0.0957782, 0.100893, 0.112124, 0.137041, 0.19809, 0.339209", \
            "0.125915, 0.132517, 0.145553, 0.17122, 0.232009, 0.373277", \
            "0.151629, 0.160755, 0.178501, 0.209031, 0.271172, 0.412564" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174847, 0.0229853, 0.0371822, 0.0723501, 0.161325, 0.369179", \
            "0.0174928, 0.0230001, 0.0372026, 0.0723639, 0.161343, 0.369195", \
            "0.0182926, 0.0236036, 0.037484, 0.0724076, 0.161344, 0.369112", \
            "0.0220477, 0.0268349, 0.0396724, 0.0735044, 0.161683, 0.369193", \
            "0.0303849, 0.0349707, 0.0461314, 0.0765415, 0.162631, 0.369873", \
            "0.0438458, 0.0500133, 0.0621313, 0.0887027, 0.16758, 0.371829" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0566671, 0.0604392, 0.0681874, 0.0830307, 0.114375, 0.18304", \
            "0.0636948, 0.0674439, 0.0751795, 0.0900335, 0.121397, 0.190073", \
            "0.0832342, 0.0869698, 0.0947041, 0.109619, 0.141074, 0.209809", \
            "0.119232, 0.123693, 0.132557, 0.148856, 0.181555, 0.250507", \
            "0.170212, 0.1761, 0.187622, 0.207375, 0.243284, 0.314055", \
            "0.24106, 0.248587, 0.263523, 0.289162, 0.332066, 0.406735" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0134302, 0.0162614, 0.02271, 0.0371075, 0.0728763, 0.159608", \
            "0.0134505, 0.0162909, 0.0227435, 0.0371275, 0.0728755, 0.159598", \
            "0.0136981, 0.0165334, 0.0229444, 0.0372451, 0.0729167, 0.159606", \
            "0.0180653, 0.020872, 0.0270577, 0.0407454, 0.0749681, 0.160067", \
            "0.0263324, 0.0297345, 0.0365202, 0.0497041, 0.0817702, 0.163995", \
            "0.0379578, 0.0421841, 0.0507527, 0.0658715, 0.0960811, 0.171385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "-0.00156245, -0.00480245, -0.0129024, -0.0323424, -0.0809424, -0.194342", \
            "-0.00156245, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342", \
            "-0.00156246, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342", \
            "-0.00156246, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342", \
            "-0.00156246, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342", \
            "-0.00156246, -0.00480246, -0.0129025, -0.0323425, -0.0809425, -0.194342" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-5.75435e-05, -5.75566e-05, -5.7541e-05, -5.75487e-05, -5.75438e-05, -5.75487e-05", \
            "-5.75469e-05, -5.75248e-05, -5.75563e-05, -5.75429e-05, -5.75406e-05, -5.75528e-05", \
            "-5.75428e-05, -5.75426e-05, -5.75424e-05, -5.75476e-05, -5.75419e-05, -5.75428e-05", \
            "-5.75426e-05, -5.75424e-05, -5.75428e-05, -5.75422e-05, -5.75429e-05, -5.75464e-05", \
            "-5.75426e-05, -5.75424e-05, -5.75422e-05, -5.75424e-05, -5.75424e-05, -5.75422e-05", \
            "-5.75494e-05, -5.75417e-05, -5.75377e-05, -5.75365e-05, -5.75386e-05, -5.75384e-05" \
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
            "0.0201263, 0.026013, 0.0401411, 0.0730128, 0.154174, 0.342963", \
            "0.0276016, 0.0332151, 0.0471993, 0.0802366, 0.161685, 0.350667", \
            "0.0418596, 0.0504964, 0.0669575, 0.099489, 0.180893, 0.370067", \
            "0.0605072, 0.0744926, 0.10138, 0.14635, 0.228487, 0.417237", \
            "0.0881878, 0.108864, 0.150569, 0.223425, 0.343725, 0.537654", \
            "0.132359, 0.160911, 0.21973, 0.32782, 0.517196, 0.803786" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171496, 0.0251466, 0.0451591, 0.0931525, 0.213123, 0.493035", \
            "0.0187425, 0.0256688, 0.0451602, 0.093147, 0.213122, 0.493034", \
            "0.0312378, 0.0373717, 0.0514625, 0.0939085, 0.213116, 0.493048", \
            "0.0520958, 0.062283, 0.0813268, 0.115371, 0.217081, 0.493033", \
            "0.0870172, 0.103411, 0.135399, 0.187806, 0.27585, 0.507191", \
            "0.151024, 0.173234, 0.220218, 0.304966, 0.442846, 0.650514" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140814, 0.0173626, 0.0252418, 0.0437048, 0.0895038, 0.196185", \
            "0.0206244, 0.0245181, 0.0325034, 0.051102, 0.0970092, 0.203754", \
            "0.0292857, 0.0359322, 0.0486402, 0.0699999, 0.115926, 0.222725", \
            "0.0382032, 0.0488793, 0.0695438, 0.104433, 0.1619, 0.268561", \
            "0.043989, 0.0607611, 0.0934366, 0.149501, 0.242811, 0.383078", \
            "0.0354258, 0.0607126, 0.110535, 0.196898, 0.343, 0.565328" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0085005, 0.0124939, 0.0224918, 0.0465023, 0.106609, 0.246821", \
            "0.0113231, 0.0142538, 0.0229218, 0.0465127, 0.106618, 0.246881", \
            "0.020401, 0.0246232, 0.0328795, 0.0508135, 0.106584, 0.246787", \
            "0.0363643, 0.0430306, 0.0559094, 0.0779142, 0.121288, 0.247513", \
            "0.067892, 0.0780246, 0.0978633, 0.132254, 0.190507, 0.29042", \
            "0.130055, 0.144957, 0.174551, 0.225995, 0.314989, 0.453216" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858161, 0.00873837, 0.00893898, 0.00909936, 0.00919296, 0.0092286", \
            "0.00833441, 0.00843205, 0.00861966, 0.00886014, 0.00906102, 0.0091656", \
            "0.00840672, 0.00841864, 0.00847458, 0.00862362, 0.00885618, 0.0090432", \
            "0.00901741, 0.0089433, 0.00883746, 0.00875124, 0.00877626, 0.0089154", \
            "0.011016, 0.0108049, 0.0104627, 0.0100102, 0.00952362, 0.0092034", \
            "0.016358, 0.0159026, 0.0151364, 0.0140872, 0.0127346, 0.011349" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158131, -0.00146638, -0.00134181, -0.00125801, -0.00121437, -0.00119495", \
            "-0.00192685, -0.00178499, -0.00157996, -0.00139527, -0.00127916, -0.00122379", \
            "-0.00213977, -0.00205186, -0.00186975, -0.00162313, -0.00140871, -0.00128647", \
            "-0.00190314, -0.00195514, -0.00194933, -0.00181609, -0.00158426, -0.00139087", \
            "-0.000243704, -0.000594234, -0.00108025, -0.00144783, -0.00154045, -0.00144197", \
            "0.00490763, 0.00416902, 0.00286549, 0.00119076, -0.000186892, -0.000832432" \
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
