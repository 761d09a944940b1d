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
      fall_capacitance : 0.00267581;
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
            "0.0678811, 0.0741513, 0.0885017, 0.12057, 0.198294, 0.378153", \
            "0.0758326, 0.082087, 0.0964007, 0.128476, 0.206287, 0.386179", \
            "0.096413, 0.102587, 0.11677, 0.148752, 0.226696, 0.406768", \
            "0.13757, 0.144097, 0.158666, 0.190794, 0.268678, 0.448933", \
            "0.20143, 0.209308, 0.225507, 0.258564, 0.336726, 0.517263", \
            "0.289942, 0.300866, 0.321872, 0.359001, 0.438042, 0.618573" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246972, 0.0316629, 0.0494988, 0.0938135, 0.206629, 0.470826", \
            "0.0246888, 0.0316688, 0.0495211, 0.0938262, 0.206711, 0.470723", \
            "0.0248282, 0.0317951, 0.0496061, 0.093853, 0.206624, 0.470784", \
            "0.0280234, 0.0345689, 0.0515641, 0.0946249, 0.206791, 0.470821", \
            "0.0368717, 0.0427842, 0.0578241, 0.0981088, 0.208219, 0.471379", \
            "0.0533587, 0.0600052, 0.0740969, 0.108716, 0.212101, 0.473013" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798058, 0.0850927, 0.0961172, 0.117642, 0.164078, 0.267244", \
            "0.0870884, 0.0923635, 0.10339, 0.124927, 0.171386, 0.274559", \
            "0.107009, 0.112246, 0.123239, 0.144824, 0.191375, 0.294613", \
            "0.151023, 0.156682, 0.168428, 0.190759, 0.237748, 0.341125", \
            "0.215101, 0.222252, 0.23651, 0.262277, 0.312793, 0.418159", \
            "0.28932, 0.298988, 0.3178, 0.349857, 0.406681, 0.514908" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194854, 0.0236148, 0.0332093, 0.0550627, 0.109937, 0.242686", \
            "0.0194847, 0.0236281, 0.0332283, 0.0550695, 0.109962, 0.242646", \
            "0.0195998, 0.0237479, 0.0333451, 0.0551438, 0.109972, 0.24264", \
            "0.0225874, 0.0266856, 0.0359501, 0.05685, 0.110563, 0.242771", \
            "0.0318554, 0.0360951, 0.0453829, 0.0658108, 0.117436, 0.246033", \
            "0.0470207, 0.0522644, 0.0627021, 0.0827419, 0.130427, 0.25292" \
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
            "0.00774656, 0.00783522, 0.00800304, 0.00824224, 0.0084832, 0.008624", \
            "0.00754867, 0.00760322, 0.00771984, 0.00791664, 0.0081696, 0.0083728", \
            "0.00788709, 0.00790632, 0.00796128, 0.00808528, 0.008296, 0.00852", \
            "0.00960422, 0.00958778, 0.009576, 0.009604, 0.00972112, 0.009912" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140867, 0.0142291, 0.0144609, 0.0146935, 0.0148447, 0.014917", \
            "0.0138626, 0.0140007, 0.0142297, 0.0144677, 0.0146259, 0.0147011", \
            "0.0136103, 0.0137269, 0.0139343, 0.0141833, 0.0143815, 0.0144875", \
            "0.013516, 0.0136002, 0.0137706, 0.0140225, 0.014282, 0.0144531", \
            "0.0140833, 0.014122, 0.0142273, 0.0144302, 0.0147045, 0.014934", \
            "0.0161405, 0.0161131, 0.0161229, 0.0162309, 0.0164542, 0.0167014" \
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
      fall_capacitance : 0.00267591;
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
            "0.0680303, 0.0742976, 0.0886479, 0.120717, 0.19844, 0.378302", \
            "0.0759824, 0.0822347, 0.096547, 0.128623, 0.206434, 0.386328", \
            "0.0965644, 0.102737, 0.116921, 0.148904, 0.226847, 0.406919", \
            "0.137768, 0.144293, 0.15886, 0.190986, 0.268868, 0.449127", \
            "0.201724, 0.209591, 0.225789, 0.258848, 0.337009, 0.517548", \
            "0.290382, 0.301282, 0.322286, 0.359415, 0.438457, 0.618988" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0247721, 0.031738, 0.0495662, 0.0938788, 0.206689, 0.470891", \
            "0.0247561, 0.0317457, 0.0495963, 0.0938956, 0.206777, 0.470785", \
            "0.0249045, 0.0318694, 0.0496756, 0.0939208, 0.206682, 0.470847", \
            "0.0281025, 0.0346459, 0.0516429, 0.0947002, 0.206857, 0.470885", \
            "0.0369552, 0.0428581, 0.0578888, 0.0981885, 0.208291, 0.471438", \
            "0.0534675, 0.0600854, 0.0741371, 0.108781, 0.212174, 0.473082" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0799794, 0.0852683, 0.0962922, 0.117825, 0.164272, 0.267441", \
            "0.087265, 0.0925386, 0.103566, 0.125111, 0.17158, 0.274756", \
            "0.107185, 0.112418, 0.123413, 0.145007, 0.191567, 0.294808", \
            "0.151244, 0.156895, 0.16864, 0.190971, 0.237968, 0.341349", \
            "0.215444, 0.222576, 0.236842, 0.262608, 0.313131, 0.418502", \
            "0.289824, 0.299458, 0.318293, 0.350342, 0.407182, 0.515429" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0195403, 0.0236694, 0.0332687, 0.0551134, 0.109995, 0.242723", \
            "0.0195431, 0.0236875, 0.0332814, 0.0551209, 0.110009, 0.24269", \
            "0.0196543, 0.0238032, 0.0334004, 0.0551959, 0.110019, 0.242672", \
            "0.0226393, 0.0267371, 0.0359946, 0.0568871, 0.110604, 0.242807", \
            "0.0319086, 0.0361493, 0.0454319, 0.065871, 0.1175, 0.246067", \
            "0.047085, 0.052329, 0.062775, 0.082813, 0.130489, 0.252962" \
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
            "-4.54675e-05, -4.54547e-05, -4.54701e-05, -4.54704e-05, -4.54706e-05, -4.54677e-05", \
            "-4.54659e-05, -4.54755e-05, -4.54701e-05, -4.54654e-05, -4.54661e-05, -4.54672e-05", \
            "-4.54654e-05, -4.54653e-05, -4.54586e-05, -4.54659e-05, -4.54659e-05, -4.54654e-05", \
            "-4.54656e-05, -4.54654e-05, -4.54627e-05, -4.54654e-05, -4.54653e-05, -4.54661e-05", \
            "-4.5465e-05, -4.54648e-05, -4.54648e-05, -4.54646e-05, -4.5465e-05, -4.54648e-05", \
            "-4.54674e-05, -4.54765e-05, -4.54771e-05, -4.54786e-05, -4.54808e-05, -4.54782e-05" \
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
      capacitance : 0.00264823;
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
            "0.026343, 0.0337607, 0.0515983, 0.0933874, 0.197002, 0.438321", \
            "0.03369, 0.0410337, 0.058995, 0.101094, 0.204993, 0.446453", \
            "0.0513073, 0.0607444, 0.079036, 0.121026, 0.225149, 0.466838", \
            "0.0740729, 0.0902852, 0.120798, 0.170717, 0.274351, 0.516062", \
            "0.100654, 0.12716, 0.17854, 0.263871, 0.399385, 0.640543", \
            "0.126986, 0.166098, 0.244768, 0.382237, 0.607418, 0.932054" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230894, 0.0332734, 0.0587508, 0.11987, 0.272622, 0.629125", \
            "0.0232599, 0.0332802, 0.0587511, 0.119872, 0.272643, 0.629086", \
            "0.0350392, 0.0414521, 0.0617424, 0.11987, 0.272637, 0.629124", \
            "0.0608173, 0.0712863, 0.091323, 0.134336, 0.273044, 0.629129", \
            "0.10468, 0.123189, 0.157336, 0.211871, 0.317695, 0.632489", \
            "0.175002, 0.204532, 0.262383, 0.356241, 0.500378, 0.746216" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02056, 0.0254963, 0.0373911, 0.065362, 0.134839, 0.296721", \
            "0.0283247, 0.0333479, 0.0454532, 0.0736587, 0.143294, 0.305272", \
            "0.044378, 0.0519314, 0.0663595, 0.0946922, 0.164529, 0.326635", \
            "0.0671138, 0.0797239, 0.103869, 0.144163, 0.215926, 0.378092", \
            "0.100337, 0.121045, 0.160987, 0.228025, 0.337023, 0.507568", \
            "0.145034, 0.177642, 0.241072, 0.348763, 0.525424, 0.786362" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136504, 0.0197941, 0.0351624, 0.0721053, 0.16455, 0.38", \
            "0.014244, 0.0198827, 0.0351636, 0.0720879, 0.164492, 0.380072", \
            "0.0237068, 0.0285822, 0.0396542, 0.0725669, 0.164514, 0.380077", \
            "0.0422625, 0.0498903, 0.0646485, 0.0909698, 0.167956, 0.38", \
            "0.0776204, 0.089897, 0.113408, 0.153225, 0.221364, 0.393424", \
            "0.143048, 0.162454, 0.199617, 0.26173, 0.365349, 0.526353" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00725722, 0.00735536, 0.00746256, 0.00753696, 0.00757456, 0.0075888", \
            "0.00702248, 0.0071192, 0.0072696, 0.00741776, 0.00751568, 0.0075632", \
            "0.00693734, 0.00698144, 0.00708112, 0.00724112, 0.0074032, 0.0075056", \
            "0.00710942, 0.00709587, 0.00709408, 0.00714464, 0.00727264, 0.0074128", \
            "0.00786419, 0.00777693, 0.0076392, 0.00748128, 0.00737248, 0.0073856", \
            "0.0100165, 0.00980853, 0.00945968, 0.0089824, 0.00841408, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121701, -0.00113814, -0.00105671, -0.00100352, -0.000974966, -0.000959283", \
            "-0.00149069, -0.00137501, -0.00122091, -0.0010931, -0.00101605, -0.000977357", \
            "-0.00172155, -0.00162734, -0.00145755, -0.00125848, -0.00110351, -0.00101827", \
            "-0.00173674, -0.00171099, -0.00162654, -0.00145514, -0.00124529, -0.00109476", \
            "-0.00120251, -0.00129712, -0.0014022, -0.00143683, -0.00134217, -0.00118455", \
            "0.000758563, 0.00046084, -1.08342e-05, -0.000525936, -0.000900558, -0.00102917" \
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
