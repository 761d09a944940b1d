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
            "0.0678814, 0.0741513, 0.0885012, 0.120568, 0.198336, 0.378193", \
            "0.0758319, 0.0820862, 0.0964055, 0.128468, 0.206286, 0.386182", \
            "0.0964132, 0.102588, 0.116771, 0.148761, 0.226705, 0.406761", \
            "0.137569, 0.144097, 0.158664, 0.190792, 0.268689, 0.448928", \
            "0.201429, 0.209308, 0.225506, 0.258563, 0.336723, 0.517282", \
            "0.289942, 0.300878, 0.321896, 0.359, 0.438048, 0.618561" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246751, 0.0316608, 0.0495022, 0.0938218, 0.206675, 0.470771", \
            "0.0246941, 0.0316683, 0.0495012, 0.0937921, 0.206686, 0.470717", \
            "0.0248154, 0.031793, 0.0495979, 0.0938411, 0.206703, 0.470822", \
            "0.0280298, 0.0345962, 0.0515649, 0.0946658, 0.206748, 0.470835", \
            "0.0368537, 0.0427429, 0.0577937, 0.0980885, 0.20823, 0.471275", \
            "0.0533622, 0.0600165, 0.0740745, 0.108748, 0.212093, 0.473029" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798001, 0.0850886, 0.0961229, 0.11764, 0.164081, 0.267255", \
            "0.0870893, 0.0923621, 0.103388, 0.124926, 0.171384, 0.274566", \
            "0.107006, 0.112245, 0.123235, 0.144825, 0.191374, 0.294612", \
            "0.151014, 0.156686, 0.168428, 0.190757, 0.237748, 0.341132", \
            "0.215089, 0.222252, 0.236482, 0.262256, 0.312793, 0.418159", \
            "0.289347, 0.298932, 0.31776, 0.349862, 0.406682, 0.514909" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194768, 0.0236173, 0.0332232, 0.0550621, 0.10996, 0.242674", \
            "0.0194973, 0.023635, 0.0332215, 0.0550797, 0.109929, 0.242672", \
            "0.0195937, 0.0237464, 0.0333485, 0.0551357, 0.109979, 0.242679", \
            "0.0225811, 0.0266818, 0.0359405, 0.0568547, 0.110543, 0.242766", \
            "0.0318462, 0.0360966, 0.0453899, 0.0658279, 0.117467, 0.245998", \
            "0.0470207, 0.0522568, 0.0627261, 0.0826966, 0.130443, 0.252931" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00825632, 0.00837573, 0.00859376, 0.00885328, 0.00903824, 0.0091184", \
            "0.00805624, 0.00817064, 0.00837904, 0.00863872, 0.00883952, 0.0089264", \
            "0.00774658, 0.0078351, 0.00800304, 0.00824208, 0.00848336, 0.008624", \
            "0.00754858, 0.00760322, 0.00771984, 0.00791664, 0.00816976, 0.0083728", \
            "0.00788715, 0.00790632, 0.00796128, 0.00808512, 0.008296, 0.00852", \
            "0.00960435, 0.00958779, 0.009576, 0.00960384, 0.00972112, 0.009912" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140867, 0.014229, 0.0144609, 0.0146936, 0.0148447, 0.014917", \
            "0.0138626, 0.0140007, 0.0142298, 0.0144677, 0.0146259, 0.0147011", \
            "0.0136102, 0.0137269, 0.0139342, 0.0141833, 0.0143815, 0.0144875", \
            "0.013516, 0.0136002, 0.0137706, 0.0140226, 0.0142821, 0.0144531", \
            "0.0140835, 0.014122, 0.0142274, 0.0144303, 0.0147046, 0.0149338", \
            "0.0161405, 0.0161128, 0.0161226, 0.016231, 0.0164542, 0.016701" \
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
            "0.0263494, 0.033762, 0.0516008, 0.0933869, 0.197006, 0.438316", \
            "0.0336933, 0.0410313, 0.0589979, 0.101095, 0.20498, 0.446444", \
            "0.0513081, 0.0607454, 0.0790348, 0.121024, 0.22515, 0.466836", \
            "0.0740825, 0.0902819, 0.120797, 0.170718, 0.274361, 0.516058", \
            "0.100647, 0.127163, 0.17854, 0.263865, 0.399382, 0.640539", \
            "0.126984, 0.166095, 0.244766, 0.382238, 0.607417, 0.932059" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230879, 0.0332716, 0.0587416, 0.119876, 0.272643, 0.629129", \
            "0.0232507, 0.033284, 0.0587393, 0.119861, 0.272641, 0.62913", \
            "0.035038, 0.0415254, 0.0617178, 0.119876, 0.272643, 0.629129", \
            "0.0608233, 0.0713162, 0.0913156, 0.134327, 0.273042, 0.62912", \
            "0.104624, 0.123196, 0.157427, 0.211874, 0.317675, 0.632504", \
            "0.175, 0.204514, 0.262249, 0.356255, 0.500388, 0.74624" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0205564, 0.0254957, 0.0373918, 0.0653621, 0.134839, 0.296732", \
            "0.0283247, 0.0333484, 0.0454531, 0.073658, 0.143293, 0.305275", \
            "0.0443761, 0.0519301, 0.0663596, 0.0946929, 0.16453, 0.326631", \
            "0.0671114, 0.0797228, 0.103869, 0.144165, 0.215927, 0.378091", \
            "0.10032, 0.121048, 0.160986, 0.228031, 0.33702, 0.507555", \
            "0.145043, 0.177645, 0.241071, 0.348769, 0.525422, 0.786348" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136482, 0.0197969, 0.0351644, 0.0721054, 0.164515, 0.380076", \
            "0.0142416, 0.0198883, 0.0351628, 0.0721027, 0.164515, 0.38004", \
            "0.0236965, 0.0285791, 0.0396546, 0.0725517, 0.164458, 0.379934", \
            "0.0422594, 0.0498971, 0.0646569, 0.0909753, 0.167956, 0.380062", \
            "0.0776254, 0.0898968, 0.113441, 0.153218, 0.221363, 0.393534", \
            "0.143078, 0.162413, 0.19957, 0.261712, 0.365359, 0.526355" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00725718, 0.00735538, 0.00746256, 0.00753696, 0.0075744, 0.0075888", \
            "0.00702245, 0.00711917, 0.0072696, 0.00741776, 0.00751568, 0.0075632", \
            "0.00693733, 0.00698146, 0.00708112, 0.00724112, 0.0074032, 0.0075056", \
            "0.00710944, 0.00709586, 0.00709408, 0.00714464, 0.00727264, 0.0074128", \
            "0.00786424, 0.0077769, 0.0076392, 0.00748144, 0.00737232, 0.0073856", \
            "0.0100165, 0.00980864, 0.00945968, 0.0089824, 0.00841408, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121701, -0.00113814, -0.00105671, -0.00100352, -0.000974966, -0.000959283", \
            "-0.00149069, -0.00137501, -0.00122091, -0.0010931, -0.00101605, -0.000977355", \
            "-0.00172155, -0.00162736, -0.00145755, -0.00125848, -0.00110351, -0.00101827", \
            "-0.00173674, -0.00171101, -0.00162653, -0.00145515, -0.00124529, -0.00109476", \
            "-0.00120251, -0.00129712, -0.0014022, -0.00143683, -0.00134217, -0.00118456", \
            "0.000758563, 0.000460838, -1.08821e-05, -0.000525942, -0.000900563, -0.00102917" \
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
