/* alkeep_ss_100C_1v60: Alkeep cells characterized by alkeep.liberty from their extracted netlists
   (Magic, parasitic C) with the SKY130 combined models, corner ss, 100 C, VDD 1.6 V.
   Generated: do not edit; `alkeep liberty` regenerates it (equal within relative 0.001). */
library (alkeep_ss_100C_1v60) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  default_operating_conditions : "ss_100C_1v60";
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
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (KAPWR, 1.6);
  voltage_map (VBN, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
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
    cell_leakage_power : 2.853;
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
      value : 2.87571;
    }
    leakage_power () {
      when : "A";
      value : 2.83029;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0026758;
      rise_capacitance : 0.00267579;
      fall_capacitance : 0.00267582;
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
            "0.0678811, 0.074152, 0.0885015, 0.120574, 0.198313, 0.378197", \
            "0.0758319, 0.082087, 0.0964046, 0.128474, 0.206252, 0.386182", \
            "0.0964131, 0.102588, 0.116771, 0.148752, 0.226704, 0.406762", \
            "0.137569, 0.144097, 0.158665, 0.190793, 0.268678, 0.448957", \
            "0.201429, 0.209304, 0.225503, 0.258563, 0.336726, 0.517264", \
            "0.289942, 0.300866, 0.321872, 0.359001, 0.438042, 0.618574" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246972, 0.0316615, 0.0495011, 0.0937904, 0.206639, 0.470789", \
            "0.0246937, 0.0316688, 0.0495115, 0.0938226, 0.206638, 0.470701", \
            "0.0248273, 0.0317894, 0.0495893, 0.093853, 0.206716, 0.47082", \
            "0.0280375, 0.0345841, 0.0515649, 0.0946687, 0.206779, 0.470756", \
            "0.0368682, 0.0427527, 0.0578172, 0.0981062, 0.208219, 0.471378", \
            "0.0533586, 0.0600052, 0.0740975, 0.1087, 0.212101, 0.473012" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798052, 0.0850914, 0.0961184, 0.11764, 0.164081, 0.267248", \
            "0.0870866, 0.0923604, 0.103387, 0.124927, 0.171386, 0.274563", \
            "0.10701, 0.112241, 0.123238, 0.144824, 0.191374, 0.294617", \
            "0.151021, 0.156696, 0.168426, 0.190761, 0.237749, 0.341134", \
            "0.215108, 0.222261, 0.236493, 0.262261, 0.312794, 0.418155", \
            "0.289325, 0.298941, 0.317745, 0.349862, 0.406676, 0.514909" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194723, 0.0236175, 0.0332104, 0.0550703, 0.109963, 0.24268", \
            "0.019495, 0.0236314, 0.0332243, 0.0550711, 0.109961, 0.242676", \
            "0.0196004, 0.0237445, 0.0333485, 0.0551419, 0.109971, 0.242693", \
            "0.0226018, 0.0266915, 0.0359466, 0.0568576, 0.110566, 0.242763", \
            "0.0318459, 0.0360941, 0.0453792, 0.0658235, 0.117445, 0.246018", \
            "0.0470155, 0.052249, 0.0627099, 0.0827491, 0.130441, 0.252953" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00825632, 0.00837558, 0.00859408, 0.00885344, 0.00903824, 0.0091184", \
            "0.00805624, 0.00817061, 0.00837904, 0.00863872, 0.00883952, 0.0089264", \
            "0.00774656, 0.00783522, 0.00800304, 0.00824224, 0.00848336, 0.008624", \
            "0.00754854, 0.00760322, 0.00771984, 0.00791664, 0.00816976, 0.0083728", \
            "0.00788709, 0.00790632, 0.00796128, 0.00808528, 0.008296, 0.00852", \
            "0.00960422, 0.00958778, 0.009576, 0.009604, 0.00972112, 0.009912" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140867, 0.014229, 0.0144609, 0.0146937, 0.0148448, 0.014917", \
            "0.0138627, 0.0140004, 0.0142296, 0.014468, 0.014626, 0.0147012", \
            "0.0136103, 0.0137269, 0.0139342, 0.0141833, 0.0143815, 0.0144874", \
            "0.013516, 0.0136002, 0.0137706, 0.0140226, 0.0142822, 0.0144531", \
            "0.0140833, 0.014122, 0.0142273, 0.0144302, 0.0147045, 0.0149339", \
            "0.0161406, 0.0161131, 0.0161226, 0.0162304, 0.0164542, 0.0167014" \
          );
        }
      }
    }
  }
  cell (cbuf_ao) {
    area : 11.2608;
    cell_leakage_power : 2.853;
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
      value : 2.87571;
    }
    leakage_power () {
      when : "A";
      value : 2.83029;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0026759;
      rise_capacitance : 0.00267589;
      fall_capacitance : 0.00267592;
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
            "0.0680303, 0.0742985, 0.0886478, 0.12072, 0.198458, 0.378344", \
            "0.0759817, 0.0822347, 0.0965524, 0.128621, 0.206398, 0.38633", \
            "0.0965645, 0.102738, 0.116921, 0.148904, 0.226854, 0.406911", \
            "0.137768, 0.144293, 0.158858, 0.190986, 0.268873, 0.44915", \
            "0.201722, 0.209589, 0.225785, 0.258846, 0.337009, 0.517548", \
            "0.290382, 0.301282, 0.322286, 0.359415, 0.438457, 0.618988" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0247722, 0.0317387, 0.0495692, 0.0938566, 0.206699, 0.470857", \
            "0.0247759, 0.0317457, 0.0495798, 0.0938891, 0.206698, 0.470772", \
            "0.0249053, 0.0318674, 0.0496676, 0.0939208, 0.206783, 0.470887", \
            "0.0280943, 0.0346515, 0.051635, 0.0947342, 0.206839, 0.470817", \
            "0.0369573, 0.0428067, 0.0579028, 0.0981835, 0.208291, 0.471437", \
            "0.0534675, 0.0600854, 0.0741378, 0.10878, 0.212174, 0.473082" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0799789, 0.0852664, 0.0962932, 0.117823, 0.164274, 0.267445", \
            "0.0872614, 0.0925355, 0.103563, 0.125111, 0.171579, 0.27476", \
            "0.107184, 0.112415, 0.123413, 0.145006, 0.191566, 0.294812", \
            "0.151236, 0.156907, 0.168637, 0.190973, 0.237968, 0.341358", \
            "0.215439, 0.222584, 0.236819, 0.262587, 0.313132, 0.418498", \
            "0.28981, 0.299431, 0.318221, 0.350343, 0.407178, 0.51543" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0195319, 0.0236749, 0.0332718, 0.0551278, 0.110015, 0.242716", \
            "0.0195476, 0.0236867, 0.0332813, 0.0551299, 0.110008, 0.242712", \
            "0.0196528, 0.0238066, 0.0334031, 0.0552002, 0.110017, 0.242729", \
            "0.0226457, 0.026738, 0.0359888, 0.0568953, 0.110608, 0.242798", \
            "0.0319042, 0.0361507, 0.0454296, 0.0658617, 0.117485, 0.246059", \
            "0.0470916, 0.0523245, 0.062793, 0.0828271, 0.13048, 0.253004" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "-0.00123453, -0.00379453, -0.0101945, -0.0255545, -0.0639545, -0.153555", \
            "-0.00123453, -0.00379453, -0.0101945, -0.0255545, -0.0639545, -0.153555", \
            "-0.00123453, -0.00379453, -0.0101945, -0.0255545, -0.0639545, -0.153555", \
            "-0.00123453, -0.00379453, -0.0101945, -0.0255545, -0.0639545, -0.153555", \
            "-0.00123454, -0.00379454, -0.0101945, -0.0255545, -0.0639545, -0.153555", \
            "-0.00123454, -0.00379454, -0.0101945, -0.0255545, -0.0639545, -0.153555" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-4.54675e-05, -4.54701e-05, -4.54698e-05, -4.54658e-05, -4.54694e-05, -4.54664e-05", \
            "-4.54662e-05, -4.54715e-05, -4.54674e-05, -4.54659e-05, -4.54664e-05, -4.54677e-05", \
            "-4.54653e-05, -4.54658e-05, -4.54658e-05, -4.54659e-05, -4.54656e-05, -4.54659e-05", \
            "-4.54654e-05, -4.54653e-05, -4.54632e-05, -4.54654e-05, -4.54654e-05, -4.54654e-05", \
            "-4.54648e-05, -4.54648e-05, -4.54648e-05, -4.54646e-05, -4.5465e-05, -4.54653e-05", \
            "-4.54582e-05, -4.54699e-05, -4.54787e-05, -4.54909e-05, -4.54805e-05, -4.54784e-05" \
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
    cell_leakage_power : 1.41526;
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
      value : 0.00666669;
    }
    leakage_power () {
      when : "A";
      value : 2.82386;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00264824;
      rise_capacitance : 0.00264823;
      fall_capacitance : 0.00264824;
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
            "0.0263473, 0.0337607, 0.0516009, 0.0933885, 0.197007, 0.438318", \
            "0.0336948, 0.0410284, 0.0589949, 0.101092, 0.204991, 0.446444", \
            "0.0513107, 0.0607457, 0.079036, 0.121027, 0.225145, 0.46684", \
            "0.0740447, 0.0902832, 0.120798, 0.170718, 0.274351, 0.516059", \
            "0.100646, 0.127161, 0.17854, 0.263866, 0.399388, 0.640542", \
            "0.126969, 0.166098, 0.244767, 0.382238, 0.607418, 0.932055" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.023092, 0.0332686, 0.0587472, 0.119859, 0.272642, 0.629131", \
            "0.0232589, 0.033277, 0.0587486, 0.119855, 0.272641, 0.629129", \
            "0.0350424, 0.0415212, 0.0617257, 0.119863, 0.272638, 0.629128", \
            "0.0607951, 0.0712853, 0.0912989, 0.13434, 0.273043, 0.629114", \
            "0.104672, 0.123176, 0.157342, 0.211874, 0.317678, 0.632496", \
            "0.174973, 0.204526, 0.262217, 0.356252, 0.50038, 0.746181" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02056, 0.0254963, 0.0373911, 0.0653615, 0.134839, 0.296742", \
            "0.0283247, 0.0333479, 0.0454532, 0.0736587, 0.143294, 0.305275", \
            "0.044378, 0.0519314, 0.0663595, 0.0946922, 0.16453, 0.326632", \
            "0.0671216, 0.0797239, 0.103869, 0.144165, 0.215929, 0.378084", \
            "0.100337, 0.121045, 0.160986, 0.228027, 0.337023, 0.507567", \
            "0.145034, 0.177642, 0.241072, 0.348764, 0.525424, 0.786362" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136504, 0.0197941, 0.0351655, 0.0721058, 0.16455, 0.379976", \
            "0.0142448, 0.0198827, 0.0351649, 0.072089, 0.16455, 0.380049", \
            "0.0237068, 0.0285822, 0.039651, 0.0725668, 0.164486, 0.379923", \
            "0.0422522, 0.0498903, 0.0646468, 0.090965, 0.168027, 0.379881", \
            "0.07762, 0.0898944, 0.113412, 0.153226, 0.221364, 0.39342", \
            "0.143048, 0.162454, 0.199617, 0.261732, 0.365349, 0.526353" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.0072572, 0.00735536, 0.00746256, 0.00753696, 0.0075744, 0.0075888", \
            "0.00702248, 0.0071192, 0.00726944, 0.00741776, 0.00751568, 0.0075616", \
            "0.00693734, 0.00698144, 0.00708112, 0.00724112, 0.0074032, 0.0075056", \
            "0.00710944, 0.00709587, 0.00709408, 0.00714464, 0.00727264, 0.0074128", \
            "0.00786421, 0.00777694, 0.0076392, 0.00748128, 0.00737232, 0.0073856", \
            "0.0100165, 0.00980854, 0.00945968, 0.00898224, 0.00841408, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121701, -0.00113814, -0.00105671, -0.00100352, -0.000974966, -0.000959283", \
            "-0.00149069, -0.00137501, -0.00122091, -0.0010931, -0.00101605, -0.000977357", \
            "-0.00172155, -0.00162734, -0.00145755, -0.00125848, -0.00110351, -0.00101827", \
            "-0.00173672, -0.00171099, -0.00162654, -0.00145514, -0.00124529, -0.00109476", \
            "-0.00120251, -0.00129712, -0.0014022, -0.00143683, -0.00134217, -0.00118455", \
            "0.000758563, 0.00046084, -1.08341e-05, -0.000525936, -0.000900558, -0.00102917" \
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
