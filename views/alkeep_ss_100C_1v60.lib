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
            "0.0678814, 0.0741513, 0.0885012, 0.120574, 0.198336, 0.378165", \
            "0.0758318, 0.0820862, 0.0963996, 0.128467, 0.206286, 0.386182", \
            "0.0964132, 0.102587, 0.116771, 0.14876, 0.226705, 0.406762", \
            "0.137568, 0.144097, 0.158664, 0.190794, 0.268702, 0.448921", \
            "0.201429, 0.209309, 0.225506, 0.258563, 0.336719, 0.517254", \
            "0.289942, 0.300869, 0.321896, 0.359, 0.438048, 0.618562" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246758, 0.0316608, 0.0495022, 0.0938169, 0.206677, 0.470819", \
            "0.0246944, 0.0316683, 0.0495219, 0.0937894, 0.206686, 0.470716", \
            "0.0248257, 0.0317932, 0.0495979, 0.0938359, 0.206703, 0.470821", \
            "0.0280464, 0.0345962, 0.0515642, 0.0946469, 0.206688, 0.470835", \
            "0.0368538, 0.0427829, 0.0577896, 0.0980915, 0.208237, 0.471416", \
            "0.0533622, 0.0600077, 0.0740745, 0.108748, 0.212093, 0.473029" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798003, 0.0850888, 0.0961183, 0.117641, 0.16408, 0.267257", \
            "0.0870896, 0.0923616, 0.103392, 0.124927, 0.171386, 0.274551", \
            "0.107009, 0.112242, 0.123235, 0.144825, 0.191375, 0.294609", \
            "0.15101, 0.156697, 0.168427, 0.190758, 0.237749, 0.341135", \
            "0.215074, 0.222274, 0.236514, 0.262277, 0.312792, 0.418157", \
            "0.289338, 0.298943, 0.317828, 0.349868, 0.406664, 0.514911" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194768, 0.0236169, 0.0332144, 0.0550582, 0.109925, 0.242699", \
            "0.0194986, 0.0236359, 0.0332243, 0.0550682, 0.109971, 0.242687", \
            "0.0196011, 0.023747, 0.0333527, 0.0551391, 0.109985, 0.242653", \
            "0.0225995, 0.0266892, 0.0359399, 0.056858, 0.11054, 0.242764", \
            "0.0318429, 0.0360887, 0.0453602, 0.0658089, 0.117433, 0.245997", \
            "0.0470289, 0.0522613, 0.0627257, 0.0826971, 0.130455, 0.252892" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00825632, 0.00837573, 0.00859376, 0.00885328, 0.00903824, 0.0091184", \
            "0.00805622, 0.00817064, 0.00837904, 0.00863872, 0.00883952, 0.0089264", \
            "0.00774658, 0.0078351, 0.00800304, 0.00824208, 0.00848336, 0.008624", \
            "0.00754856, 0.00760322, 0.00771984, 0.00791664, 0.00816976, 0.0083728", \
            "0.00788715, 0.00790632, 0.00796128, 0.00808512, 0.008296, 0.00852", \
            "0.00960435, 0.00958784, 0.009576, 0.00960384, 0.00972112, 0.009912" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140866, 0.0142291, 0.014461, 0.0146936, 0.0148447, 0.0149169", \
            "0.0138626, 0.0140005, 0.0142297, 0.0144676, 0.0146259, 0.0147012", \
            "0.0136103, 0.013727, 0.0139342, 0.0141833, 0.0143815, 0.0144875", \
            "0.013516, 0.0136002, 0.0137706, 0.0140227, 0.0142821, 0.0144532", \
            "0.0140834, 0.0141221, 0.0142274, 0.0144303, 0.0147045, 0.0149338", \
            "0.0161406, 0.0161128, 0.0161227, 0.0162304, 0.0164542, 0.0167011" \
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
      value : 0.00666662;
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
            "0.0263427, 0.033761, 0.0516, 0.0933852, 0.197001, 0.438328", \
            "0.033691, 0.0410328, 0.0589956, 0.101094, 0.204995, 0.446452", \
            "0.0513081, 0.0607459, 0.0790362, 0.121024, 0.225153, 0.466847", \
            "0.0740538, 0.0902833, 0.120798, 0.170718, 0.274362, 0.516058", \
            "0.100684, 0.127152, 0.17854, 0.263871, 0.399388, 0.64054", \
            "0.126993, 0.166094, 0.244768, 0.382237, 0.607417, 0.932062" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230865, 0.0332827, 0.0587313, 0.119875, 0.272644, 0.62913", \
            "0.0232434, 0.0332867, 0.0587471, 0.119873, 0.272645, 0.629128", \
            "0.0350323, 0.0414719, 0.0617268, 0.119869, 0.272645, 0.629095", \
            "0.0608064, 0.0712926, 0.0912935, 0.134328, 0.273042, 0.629116", \
            "0.104691, 0.12312, 0.157425, 0.211868, 0.31768, 0.632512", \
            "0.175019, 0.204609, 0.262272, 0.356255, 0.500378, 0.746205" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0205564, 0.0254957, 0.0373918, 0.0653615, 0.134839, 0.296714", \
            "0.0283248, 0.0333484, 0.0454531, 0.0736579, 0.143293, 0.305275", \
            "0.044376, 0.05193, 0.0663596, 0.0946929, 0.16453, 0.326632", \
            "0.0671042, 0.0797228, 0.103869, 0.144165, 0.215929, 0.378092", \
            "0.10032, 0.121049, 0.160986, 0.22803, 0.337026, 0.50757", \
            "0.145043, 0.177645, 0.241071, 0.348769, 0.525422, 0.786348" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136482, 0.0197969, 0.0351644, 0.0721041, 0.164514, 0.38003", \
            "0.0142479, 0.0198883, 0.0351665, 0.0721037, 0.164515, 0.38004", \
            "0.0236965, 0.0285792, 0.0396546, 0.0725587, 0.164458, 0.379929", \
            "0.0422536, 0.0498971, 0.0646602, 0.0909814, 0.167973, 0.380049", \
            "0.0776254, 0.0898983, 0.113441, 0.153219, 0.221378, 0.393583", \
            "0.143078, 0.162413, 0.19957, 0.261712, 0.365359, 0.526355" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00725717, 0.00735538, 0.00746256, 0.00753696, 0.0075744, 0.0075888", \
            "0.00702245, 0.00711917, 0.0072696, 0.00741776, 0.00751584, 0.0075632", \
            "0.00693734, 0.00698146, 0.00708112, 0.00724112, 0.00740336, 0.0075056", \
            "0.00710942, 0.00709584, 0.00709408, 0.00714464, 0.00727264, 0.0074128", \
            "0.00786418, 0.00777698, 0.0076392, 0.00748128, 0.00737232, 0.0073856", \
            "0.0100166, 0.00980853, 0.00945968, 0.00898224, 0.00841376, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121701, -0.00113814, -0.00105671, -0.00100352, -0.000974966, -0.000959283", \
            "-0.00149069, -0.00137501, -0.00122091, -0.0010931, -0.00101605, -0.000977355", \
            "-0.00172155, -0.00162736, -0.00145755, -0.00125848, -0.00110351, -0.00101827", \
            "-0.00173674, -0.00171101, -0.00162653, -0.00145515, -0.00124529, -0.00109476", \
            "-0.00120251, -0.00129712, -0.0014022, -0.00143683, -0.00134217, -0.00118456", \
            "0.000758565, 0.000460834, -1.08821e-05, -0.000525942, -0.000900563, -0.00102917" \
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
