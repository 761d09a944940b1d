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
            "0.0678811, 0.0741512, 0.0885001, 0.120575, 0.198294, 0.3782", \
            "0.0758318, 0.082087, 0.0964047, 0.128474, 0.206285, 0.386149", \
            "0.0964125, 0.102588, 0.11677, 0.148752, 0.226701, 0.406746", \
            "0.137569, 0.144097, 0.158666, 0.190793, 0.268697, 0.448941", \
            "0.201431, 0.209309, 0.225508, 0.258564, 0.336726, 0.517263", \
            "0.289943, 0.300866, 0.321872, 0.359001, 0.438042, 0.618573" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246972, 0.0316613, 0.0495103, 0.0938184, 0.206634, 0.470772", \
            "0.0246959, 0.0316688, 0.0495094, 0.0938221, 0.206701, 0.470828", \
            "0.0248261, 0.0317933, 0.0495963, 0.0938529, 0.206633, 0.470819", \
            "0.0280398, 0.0345671, 0.0515554, 0.0946683, 0.206723, 0.470811", \
            "0.0368648, 0.0427598, 0.0578281, 0.0981082, 0.208219, 0.471379", \
            "0.0533603, 0.0600052, 0.0740972, 0.1087, 0.212101, 0.473012" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798056, 0.0850874, 0.0961188, 0.117639, 0.164082, 0.26724", \
            "0.087088, 0.0923635, 0.103388, 0.124927, 0.171383, 0.274549", \
            "0.107006, 0.112241, 0.123237, 0.144825, 0.191374, 0.294617", \
            "0.151019, 0.156687, 0.168427, 0.190756, 0.237749, 0.341134", \
            "0.215103, 0.222261, 0.236494, 0.262286, 0.312794, 0.418156", \
            "0.289311, 0.298944, 0.31776, 0.349885, 0.406679, 0.514902" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194855, 0.0236177, 0.0332162, 0.0550657, 0.109959, 0.242677", \
            "0.0194854, 0.023636, 0.0332266, 0.0550733, 0.109965, 0.242688", \
            "0.0195942, 0.0237501, 0.0333502, 0.0551373, 0.10998, 0.242701", \
            "0.0225851, 0.0266873, 0.0359471, 0.0568564, 0.110568, 0.242764", \
            "0.031845, 0.0360954, 0.0453724, 0.0658227, 0.117441, 0.246031", \
            "0.0470206, 0.0522432, 0.0627001, 0.0827693, 0.130437, 0.252853" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00825632, 0.0083756, 0.00859408, 0.00885344, 0.00903824, 0.0091184", \
            "0.00805626, 0.00817061, 0.00837904, 0.00863872, 0.00883952, 0.0089264", \
            "0.00774656, 0.0078352, 0.00800304, 0.00824224, 0.0084832, 0.008624", \
            "0.00754862, 0.00760322, 0.00771984, 0.00791664, 0.00816976, 0.0083728", \
            "0.00788709, 0.00790632, 0.00796128, 0.00808528, 0.008296, 0.00852", \
            "0.00960421, 0.00958778, 0.009576, 0.009604, 0.00972112, 0.009912" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140867, 0.014229, 0.0144608, 0.0146936, 0.0148447, 0.014917", \
            "0.0138626, 0.0140005, 0.0142298, 0.0144677, 0.0146259, 0.0147012", \
            "0.0136103, 0.0137269, 0.0139342, 0.0141833, 0.0143815, 0.0144874", \
            "0.013516, 0.0136002, 0.0137706, 0.0140225, 0.0142821, 0.0144531", \
            "0.0140834, 0.0141221, 0.0142273, 0.0144303, 0.0147045, 0.0149339", \
            "0.0161405, 0.0161131, 0.016123, 0.0162309, 0.0164542, 0.0167014" \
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
            "0.0680303, 0.074299, 0.0886469, 0.120721, 0.198442, 0.378347", \
            "0.0759819, 0.0822347, 0.0965524, 0.12862, 0.206432, 0.386297", \
            "0.0965648, 0.102738, 0.11692, 0.148904, 0.226851, 0.406897", \
            "0.137768, 0.144293, 0.15886, 0.190986, 0.26889, 0.449134", \
            "0.201721, 0.209592, 0.22579, 0.258848, 0.337009, 0.517548", \
            "0.290383, 0.301282, 0.322286, 0.359415, 0.438457, 0.618988" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0247721, 0.0317335, 0.0495809, 0.0938905, 0.206694, 0.470842", \
            "0.0247771, 0.0317457, 0.0495774, 0.0938885, 0.206765, 0.470894", \
            "0.0248974, 0.03187, 0.0496753, 0.0939207, 0.206692, 0.470884", \
            "0.0280974, 0.0346468, 0.0516353, 0.0947338, 0.206781, 0.470875", \
            "0.036939, 0.0428471, 0.057898, 0.0981882, 0.208291, 0.471439", \
            "0.0534686, 0.0600854, 0.0741374, 0.10878, 0.212174, 0.473082" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0799797, 0.0852619, 0.0962934, 0.117822, 0.164275, 0.267435", \
            "0.0872653, 0.0925392, 0.103564, 0.12511, 0.171577, 0.274746", \
            "0.107182, 0.112415, 0.123412, 0.145007, 0.191566, 0.294812", \
            "0.151239, 0.156899, 0.168639, 0.190967, 0.237968, 0.341357", \
            "0.215443, 0.222583, 0.23682, 0.262611, 0.313132, 0.418499", \
            "0.289809, 0.299423, 0.318233, 0.350363, 0.407181, 0.515421" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0195408, 0.0236756, 0.0332729, 0.0551219, 0.110005, 0.242717", \
            "0.0195427, 0.0236909, 0.0332807, 0.0551298, 0.110019, 0.242727", \
            "0.0196457, 0.0238054, 0.0334064, 0.0551853, 0.110028, 0.242739", \
            "0.0226374, 0.0267326, 0.03599, 0.0569064, 0.11061, 0.242799", \
            "0.0319043, 0.0361518, 0.045429, 0.0658708, 0.117481, 0.246063", \
            "0.0470867, 0.0523124, 0.0627559, 0.0828469, 0.130479, 0.252927" \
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
            "-4.54622e-05, -4.54803e-05, -4.5469e-05, -4.54634e-05, -4.54656e-05, -4.54674e-05", \
            "-4.54682e-05, -4.54773e-05, -4.54714e-05, -4.54718e-05, -4.5468e-05, -4.54698e-05", \
            "-4.54654e-05, -4.54659e-05, -4.54718e-05, -4.54659e-05, -4.54659e-05, -4.54634e-05", \
            "-4.54653e-05, -4.54654e-05, -4.54642e-05, -4.54654e-05, -4.54654e-05, -4.54661e-05", \
            "-4.5465e-05, -4.54646e-05, -4.54648e-05, -4.54651e-05, -4.5465e-05, -4.54648e-05", \
            "-4.54611e-05, -4.54683e-05, -4.54781e-05, -4.54781e-05, -4.54768e-05, -4.54782e-05" \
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
            "0.026338, 0.0337602, 0.0516012, 0.0933846, 0.19701, 0.438324", \
            "0.0336902, 0.0410302, 0.0589979, 0.101096, 0.204987, 0.446453", \
            "0.0513094, 0.0607467, 0.0790331, 0.121024, 0.225152, 0.466849", \
            "0.0740582, 0.0902806, 0.120799, 0.170718, 0.27435, 0.51606", \
            "0.100693, 0.127166, 0.17854, 0.263868, 0.399388, 0.640546", \
            "0.126988, 0.166098, 0.244769, 0.382237, 0.607418, 0.932064" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230883, 0.0332677, 0.0587426, 0.119855, 0.272645, 0.629107", \
            "0.0232446, 0.0332851, 0.0587516, 0.119865, 0.272641, 0.629127", \
            "0.035046, 0.041443, 0.061713, 0.119869, 0.272643, 0.629126", \
            "0.0608017, 0.0713216, 0.0913187, 0.134322, 0.27304, 0.629115", \
            "0.104688, 0.123158, 0.15734, 0.21187, 0.317678, 0.632488", \
            "0.175004, 0.204529, 0.262315, 0.356247, 0.500381, 0.746225" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02056, 0.0254963, 0.0373911, 0.0653613, 0.134837, 0.296743", \
            "0.0283247, 0.0333479, 0.0454532, 0.0736587, 0.143294, 0.305261", \
            "0.044378, 0.0519314, 0.0663595, 0.0946922, 0.164529, 0.326622", \
            "0.0671077, 0.0797239, 0.103869, 0.144165, 0.21593, 0.378091", \
            "0.100337, 0.121045, 0.160987, 0.228025, 0.337023, 0.507568", \
            "0.145034, 0.177642, 0.241072, 0.348764, 0.525424, 0.786362" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136504, 0.0197941, 0.0351642, 0.0721038, 0.164557, 0.38", \
            "0.0142451, 0.0198827, 0.0351648, 0.0720893, 0.164514, 0.379949", \
            "0.0237068, 0.0285822, 0.0396521, 0.0725668, 0.164518, 0.380053", \
            "0.0422499, 0.0498903, 0.0646561, 0.0909653, 0.167988, 0.379977", \
            "0.0776189, 0.0898954, 0.113401, 0.153224, 0.221364, 0.393424", \
            "0.143048, 0.162454, 0.199617, 0.261732, 0.365349, 0.526353" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.0072572, 0.00735538, 0.00746256, 0.00753696, 0.0075744, 0.0075888", \
            "0.00702248, 0.0071192, 0.0072696, 0.00741776, 0.00751584, 0.0075632", \
            "0.00693733, 0.00698144, 0.00708112, 0.00724112, 0.0074032, 0.0075056", \
            "0.00710942, 0.00709587, 0.00709408, 0.00714464, 0.00727264, 0.0074128", \
            "0.00786422, 0.00777698, 0.0076392, 0.00748144, 0.00737232, 0.0073856", \
            "0.0100165, 0.00980853, 0.00945968, 0.0089824, 0.00841392, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121701, -0.00113814, -0.00105671, -0.00100352, -0.000974966, -0.000959283", \
            "-0.00149069, -0.00137501, -0.00122091, -0.0010931, -0.00101605, -0.000977357", \
            "-0.00172155, -0.00162734, -0.00145755, -0.00125848, -0.00110351, -0.00101827", \
            "-0.00173674, -0.00171099, -0.00162654, -0.00145514, -0.00124529, -0.00109476", \
            "-0.00120251, -0.00129712, -0.0014022, -0.00143683, -0.00134217, -0.00118455", \
            "0.00075856, 0.00046084, -1.08341e-05, -0.000525936, -0.000900558, -0.00102917" \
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
