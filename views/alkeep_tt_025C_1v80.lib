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
            "0.0463833, 0.0510938, 0.0620802, 0.0871254, 0.148045, 0.288876", \
            "0.0535746, 0.0582573, 0.0691761, 0.0941742, 0.155153, 0.296039", \
            "0.0707707, 0.0754239, 0.0862188, 0.111062, 0.172094, 0.313206", \
            "0.0956161, 0.100733, 0.111965, 0.136882, 0.197937, 0.339073", \
            "0.125679, 0.132288, 0.145328, 0.170997, 0.231781, 0.373049", \
            "0.151287, 0.160427, 0.178186, 0.208713, 0.270847, 0.412245" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174282, 0.02293, 0.0371292, 0.0723066, 0.161275, 0.369126", \
            "0.0174328, 0.0229431, 0.0371447, 0.0723028, 0.16126, 0.369147", \
            "0.0182393, 0.023551, 0.0374322, 0.0723673, 0.161293, 0.369064", \
            "0.0219993, 0.026772, 0.0396243, 0.0734558, 0.161651, 0.369193", \
            "0.0303179, 0.0349122, 0.0460742, 0.0764868, 0.162572, 0.36983", \
            "0.0437813, 0.0499359, 0.0620655, 0.0886464, 0.167467, 0.371787" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.056544, 0.0603145, 0.0680617, 0.0829, 0.114233, 0.182892", \
            "0.0635687, 0.0673227, 0.0750562, 0.0899024, 0.121258, 0.189926", \
            "0.0831091, 0.0868467, 0.0945771, 0.109489, 0.140937, 0.209673", \
            "0.119052, 0.123512, 0.132392, 0.148685, 0.181376, 0.250325", \
            "0.169946, 0.175839, 0.187354, 0.207101, 0.243011, 0.313772", \
            "0.240708, 0.248251, 0.263196, 0.288758, 0.331728, 0.40635" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0133899, 0.0162204, 0.0226688, 0.0370662, 0.0728327, 0.159573", \
            "0.0134094, 0.0162494, 0.0226967, 0.0370885, 0.0728404, 0.159573", \
            "0.0136638, 0.0164949, 0.0229082, 0.0372136, 0.0728675, 0.159553", \
            "0.0180344, 0.0208485, 0.0270166, 0.04071, 0.0749381, 0.160018", \
            "0.0262849, 0.0296944, 0.0365, 0.0496527, 0.0817082, 0.163965", \
            "0.0379029, 0.0421315, 0.0507101, 0.0658038, 0.0960235, 0.171347" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976509, 0.00991679, 0.0102091, 0.0105862, 0.010881, 0.0110214", \
            "0.0094766, 0.00961358, 0.00987246, 0.0102274, 0.010552, 0.0107262", \
            "0.00910384, 0.00919199, 0.00937584, 0.00967662, 0.0100404, 0.0103086", \
            "0.00910796, 0.00914605, 0.00924516, 0.00945306, 0.00978012, 0.0101034", \
            "0.0103289, 0.0103189, 0.0103271, 0.0104067, 0.0106198, 0.0109278", \
            "0.0150349, 0.0149704, 0.0148793, 0.0148005, 0.014823, 0.0149976" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.017564, 0.0177382, 0.0180238, 0.0183119, 0.0184986, 0.0185843", \
            "0.0172141, 0.0173745, 0.0176474, 0.0179415, 0.0181453, 0.0182421", \
            "0.0169614, 0.0170885, 0.0173289, 0.0176427, 0.0179154, 0.0180688", \
            "0.0172805, 0.0173558, 0.017532, 0.0178232, 0.0181508, 0.0183798", \
            "0.0191081, 0.0190886, 0.0191507, 0.0193523, 0.0196659, 0.0199472", \
            "0.0244316, 0.0242483, 0.0240862, 0.0241085, 0.0243227, 0.0246015" \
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
            "0.046486, 0.0511951, 0.0621796, 0.0872236, 0.148145, 0.288975", \
            "0.0536778, 0.0583595, 0.0692782, 0.0942742, 0.155253, 0.296139", \
            "0.0708873, 0.0755386, 0.086332, 0.111175, 0.172206, 0.313319", \
            "0.0957785, 0.100893, 0.112124, 0.137041, 0.198094, 0.339232", \
            "0.125915, 0.132517, 0.145553, 0.171223, 0.232009, 0.373278", \
            "0.151629, 0.160755, 0.178501, 0.209031, 0.271164, 0.412564" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174847, 0.0229853, 0.0371876, 0.0723604, 0.161325, 0.369179", \
            "0.0174928, 0.0229994, 0.0372021, 0.0723583, 0.161314, 0.369198", \
            "0.0182907, 0.0236037, 0.037484, 0.0724207, 0.161344, 0.369112", \
            "0.022058, 0.0268351, 0.0396736, 0.0735076, 0.161701, 0.369245", \
            "0.0303848, 0.0349706, 0.0461313, 0.0765543, 0.162631, 0.369876", \
            "0.0438458, 0.0500133, 0.0621318, 0.0887027, 0.167544, 0.371829" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0566682, 0.0604392, 0.0681863, 0.0830311, 0.114372, 0.183035", \
            "0.0636928, 0.0674458, 0.0751822, 0.0900335, 0.121398, 0.19007", \
            "0.0832348, 0.0869719, 0.0947022, 0.10962, 0.141076, 0.209815", \
            "0.119227, 0.123683, 0.132565, 0.14886, 0.181555, 0.250507", \
            "0.170209, 0.176095, 0.187605, 0.207357, 0.24328, 0.314047", \
            "0.241061, 0.248593, 0.263544, 0.28911, 0.332094, 0.406735" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0134313, 0.0162614, 0.0227101, 0.0371083, 0.0728721, 0.159602", \
            "0.0134523, 0.0162888, 0.0227375, 0.0371284, 0.0728756, 0.159602", \
            "0.0137007, 0.0165353, 0.0229486, 0.0372568, 0.0729007, 0.159577", \
            "0.0180652, 0.0208833, 0.0270478, 0.0407437, 0.0749721, 0.16004", \
            "0.02633, 0.0297421, 0.0365497, 0.0497062, 0.081749, 0.163993", \
            "0.0379597, 0.0421841, 0.0507668, 0.0658467, 0.0960975, 0.171395" \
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
            "-5.75435e-05, -5.75566e-05, -5.75474e-05, -5.75458e-05, -5.75451e-05, -5.75487e-05", \
            "-5.75469e-05, -5.75509e-05, -5.75444e-05, -5.75444e-05, -5.75428e-05, -5.75467e-05", \
            "-5.75429e-05, -5.75426e-05, -5.75424e-05, -5.75444e-05, -5.75413e-05, -5.75428e-05", \
            "-5.75428e-05, -5.75426e-05, -5.75428e-05, -5.75437e-05, -5.7542e-05, -5.75453e-05", \
            "-5.75426e-05, -5.75428e-05, -5.75422e-05, -5.75424e-05, -5.75424e-05, -5.75422e-05", \
            "-5.75483e-05, -5.75417e-05, -5.75384e-05, -5.75366e-05, -5.75244e-05, -5.75384e-05" \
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
            "0.0201257, 0.026013, 0.0401415, 0.0730112, 0.154174, 0.342963", \
            "0.0276023, 0.0332151, 0.0471997, 0.0802368, 0.161687, 0.350667", \
            "0.0418589, 0.0504964, 0.0669575, 0.0994903, 0.180895, 0.370065", \
            "0.0605172, 0.0744931, 0.10138, 0.146352, 0.228487, 0.417231", \
            "0.0881901, 0.108864, 0.15057, 0.223426, 0.343725, 0.537651", \
            "0.132359, 0.16091, 0.21973, 0.32782, 0.517196, 0.803785" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171543, 0.0251466, 0.0451576, 0.0931525, 0.213115, 0.493048", \
            "0.0187482, 0.0256736, 0.0451599, 0.0931507, 0.213121, 0.493044", \
            "0.0312447, 0.0373718, 0.0514516, 0.0939138, 0.213124, 0.493051", \
            "0.0520903, 0.0622732, 0.0813452, 0.115369, 0.217076, 0.493053", \
            "0.0869985, 0.10347, 0.135463, 0.187808, 0.275846, 0.507173", \
            "0.151026, 0.173234, 0.22021, 0.304981, 0.442895, 0.650513" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140814, 0.0173626, 0.0252418, 0.0437053, 0.0895038, 0.196184", \
            "0.0206244, 0.0245171, 0.0325034, 0.0511021, 0.09701, 0.203741", \
            "0.0292857, 0.0359322, 0.0486402, 0.0700005, 0.115926, 0.222725", \
            "0.0382032, 0.0488793, 0.0695438, 0.104434, 0.161907, 0.268563", \
            "0.043989, 0.0607611, 0.0934366, 0.149498, 0.242811, 0.383078", \
            "0.0354258, 0.0607126, 0.110535, 0.196898, 0.342998, 0.565328" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0085005, 0.0124939, 0.0224917, 0.0465119, 0.106609, 0.246821", \
            "0.0113231, 0.0142475, 0.0229227, 0.0465114, 0.106573, 0.246831", \
            "0.020401, 0.0246232, 0.0328795, 0.0508176, 0.106581, 0.246787", \
            "0.0363643, 0.0430306, 0.0559088, 0.0779098, 0.121297, 0.247437", \
            "0.067892, 0.0780246, 0.0978633, 0.132263, 0.190507, 0.290424", \
            "0.130055, 0.144957, 0.174551, 0.225995, 0.315009, 0.453216" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858161, 0.00873837, 0.00893898, 0.00909936, 0.00919296, 0.0092286", \
            "0.00833441, 0.00843201, 0.00861984, 0.00886014, 0.00906102, 0.0091656", \
            "0.00840672, 0.00841864, 0.00847458, 0.00862362, 0.00885618, 0.0090432", \
            "0.00901748, 0.00894343, 0.00883746, 0.00875124, 0.00877626, 0.0089154", \
            "0.011016, 0.010805, 0.0104627, 0.01001, 0.00952362, 0.0092034", \
            "0.016358, 0.0159026, 0.0151366, 0.0140872, 0.012733, 0.0113472" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158131, -0.00146638, -0.00134181, -0.00125801, -0.00121437, -0.00119495", \
            "-0.00192685, -0.00178499, -0.00157996, -0.00139527, -0.00127916, -0.00122378", \
            "-0.00213977, -0.00205186, -0.00186975, -0.00162313, -0.00140871, -0.00128647", \
            "-0.00190314, -0.00195514, -0.00194933, -0.00181609, -0.00158426, -0.00139087", \
            "-0.000243704, -0.000594234, -0.00108025, -0.00144783, -0.00154045, -0.00144197", \
            "0.00490763, 0.00416902, 0.00286547, 0.00119076, -0.00018689, -0.000832432" \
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
