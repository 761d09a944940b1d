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
            "0.0678811, 0.0741507, 0.0885015, 0.120572, 0.198294, 0.378204", \
            "0.0758322, 0.082087, 0.0964048, 0.128467, 0.206253, 0.386181", \
            "0.0964127, 0.102587, 0.116769, 0.148752, 0.226705, 0.406782", \
            "0.137569, 0.144097, 0.158666, 0.190793, 0.268696, 0.44892", \
            "0.201434, 0.209304, 0.225505, 0.258563, 0.336726, 0.517263", \
            "0.289943, 0.300866, 0.321872, 0.359001, 0.438042, 0.618573" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246972, 0.0316627, 0.0495011, 0.093803, 0.206627, 0.470711", \
            "0.0246798, 0.0316688, 0.0495079, 0.0937986, 0.206639, 0.470682", \
            "0.0248278, 0.031795, 0.0495991, 0.093853, 0.206713, 0.470747", \
            "0.0280453, 0.0345736, 0.0515539, 0.0946437, 0.206768, 0.470835", \
            "0.0368815, 0.0427504, 0.0578315, 0.0981071, 0.208219, 0.471379", \
            "0.0533606, 0.0600052, 0.0740977, 0.1087, 0.212101, 0.473012" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798019, 0.0850907, 0.0961176, 0.117641, 0.164082, 0.26725", \
            "0.087089, 0.0923601, 0.103387, 0.124928, 0.171386, 0.274562", \
            "0.10701, 0.112237, 0.12324, 0.144824, 0.191371, 0.294606", \
            "0.151025, 0.156687, 0.168428, 0.19076, 0.237749, 0.341134", \
            "0.215079, 0.22226, 0.236494, 0.262263, 0.312791, 0.418156", \
            "0.289329, 0.29894, 0.317774, 0.349857, 0.406679, 0.514908" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194735, 0.0236161, 0.0332127, 0.0550526, 0.109962, 0.242636", \
            "0.0194974, 0.0236308, 0.0332305, 0.0550682, 0.109961, 0.242676", \
            "0.0196, 0.02375, 0.0333437, 0.055131, 0.109944, 0.242669", \
            "0.022588, 0.0266871, 0.0359375, 0.0568552, 0.110543, 0.242764", \
            "0.0318447, 0.0360825, 0.0453725, 0.0658261, 0.117466, 0.24599", \
            "0.0470248, 0.0522489, 0.0626891, 0.0826928, 0.130447, 0.252832" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00825632, 0.0083756, 0.00859408, 0.00885344, 0.00903824, 0.0091184", \
            "0.00805624, 0.00817061, 0.00837904, 0.00863872, 0.00883952, 0.0089264", \
            "0.00774656, 0.00783522, 0.00800304, 0.00824224, 0.00848336, 0.008624", \
            "0.00754861, 0.00760322, 0.00771984, 0.00791664, 0.0081696, 0.0083728", \
            "0.00788709, 0.00790632, 0.00796128, 0.00808512, 0.008296, 0.00852", \
            "0.00960421, 0.00958778, 0.009576, 0.009604, 0.00972112, 0.009912" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140867, 0.0142291, 0.014461, 0.0146936, 0.0148448, 0.014917", \
            "0.0138626, 0.0140005, 0.0142297, 0.0144677, 0.0146259, 0.0147011", \
            "0.0136102, 0.013727, 0.0139342, 0.0141833, 0.0143814, 0.0144875", \
            "0.013516, 0.0136001, 0.0137706, 0.0140226, 0.0142822, 0.0144532", \
            "0.0140833, 0.014122, 0.0142274, 0.0144303, 0.0147045, 0.0149339", \
            "0.0161408, 0.016113, 0.0161226, 0.016231, 0.0164542, 0.0167014" \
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
            "0.0680303, 0.0742983, 0.0886478, 0.120719, 0.198442, 0.378351", \
            "0.0759817, 0.0822347, 0.0965524, 0.128613, 0.206399, 0.38633", \
            "0.0965642, 0.102737, 0.116919, 0.148904, 0.226854, 0.406932", \
            "0.137767, 0.144293, 0.15886, 0.190984, 0.268887, 0.44911", \
            "0.201729, 0.209589, 0.225788, 0.258845, 0.337009, 0.517548", \
            "0.290384, 0.301282, 0.322286, 0.359415, 0.438457, 0.618988" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0247722, 0.0317365, 0.0495691, 0.0938671, 0.206687, 0.470782", \
            "0.0247666, 0.0317457, 0.0495754, 0.0938621, 0.206699, 0.470754", \
            "0.0249012, 0.0318686, 0.0496775, 0.0939208, 0.206781, 0.470817", \
            "0.0281201, 0.0346375, 0.0516331, 0.0947166, 0.206839, 0.4709", \
            "0.0369572, 0.0428036, 0.0579106, 0.0981834, 0.208291, 0.471438", \
            "0.0534688, 0.0600854, 0.0741381, 0.10878, 0.212174, 0.473082" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0799787, 0.0852656, 0.0962929, 0.117823, 0.164275, 0.267446", \
            "0.0872647, 0.0925352, 0.103563, 0.125112, 0.17158, 0.274759", \
            "0.107184, 0.112411, 0.123415, 0.145007, 0.191562, 0.294801", \
            "0.151245, 0.1569, 0.168639, 0.190973, 0.237968, 0.341357", \
            "0.215418, 0.222585, 0.23682, 0.262593, 0.313129, 0.418499", \
            "0.289836, 0.299431, 0.318262, 0.350342, 0.407181, 0.515428" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0195309, 0.0236755, 0.0332684, 0.0551012, 0.110011, 0.24268", \
            "0.019553, 0.0236856, 0.0332856, 0.0551203, 0.110008, 0.242712", \
            "0.0196543, 0.0238081, 0.0334027, 0.0551823, 0.109994, 0.242711", \
            "0.0226387, 0.0267324, 0.0359865, 0.0568939, 0.110599, 0.242799", \
            "0.0319059, 0.0361395, 0.0454292, 0.0658775, 0.117524, 0.246035", \
            "0.0470837, 0.0523253, 0.0627682, 0.0827709, 0.13049, 0.252897" \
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
            "-4.54675e-05, -4.54667e-05, -4.54699e-05, -4.54656e-05, -4.54667e-05, -4.54626e-05", \
            "-4.54653e-05, -4.54674e-05, -4.54677e-05, -4.54662e-05, -4.54662e-05, -4.54675e-05", \
            "-4.54653e-05, -4.54653e-05, -4.54845e-05, -4.54659e-05, -4.54654e-05, -4.54658e-05", \
            "-4.54654e-05, -4.54654e-05, -4.54619e-05, -4.54654e-05, -4.54654e-05, -4.54659e-05", \
            "-4.5465e-05, -4.5465e-05, -4.54646e-05, -4.54648e-05, -4.5465e-05, -4.54648e-05", \
            "-4.54634e-05, -4.54736e-05, -4.54784e-05, -4.54776e-05, -4.54784e-05, -4.54784e-05" \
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
            "0.0263381, 0.0337607, 0.0515996, 0.0933858, 0.19701, 0.438319", \
            "0.0336909, 0.041029, 0.0589976, 0.101093, 0.204992, 0.446444", \
            "0.0513077, 0.0607465, 0.0790361, 0.121026, 0.225139, 0.466847", \
            "0.074057, 0.0902834, 0.120799, 0.170718, 0.274361, 0.516058", \
            "0.100662, 0.127163, 0.17854, 0.263876, 0.399382, 0.640537", \
            "0.12696, 0.166098, 0.244768, 0.382237, 0.607417, 0.932064" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230884, 0.0332692, 0.0587509, 0.119876, 0.272645, 0.629093", \
            "0.0232584, 0.0332751, 0.0587474, 0.119874, 0.272643, 0.62913", \
            "0.0350407, 0.0414497, 0.0617194, 0.119871, 0.272638, 0.629115", \
            "0.0608189, 0.0712717, 0.091287, 0.134338, 0.273046, 0.629116", \
            "0.104673, 0.123197, 0.157434, 0.211869, 0.317682, 0.632509", \
            "0.17496, 0.204537, 0.262239, 0.356252, 0.50039, 0.746182" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02056, 0.0254963, 0.0373911, 0.0653617, 0.134839, 0.296743", \
            "0.0283247, 0.0333479, 0.0454532, 0.0736581, 0.143294, 0.305274", \
            "0.044378, 0.0519314, 0.0663595, 0.0946922, 0.16453, 0.326643", \
            "0.0671089, 0.0797239, 0.103869, 0.144164, 0.215928, 0.378092", \
            "0.100337, 0.121045, 0.160987, 0.228026, 0.337023, 0.507568", \
            "0.145034, 0.177642, 0.241072, 0.348764, 0.525424, 0.786362" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136504, 0.0197941, 0.0351644, 0.072106, 0.16455, 0.380052", \
            "0.0142446, 0.0198827, 0.0351648, 0.0721049, 0.164551, 0.380058", \
            "0.0237068, 0.0285822, 0.0396526, 0.0725669, 0.164474, 0.379999", \
            "0.0422502, 0.0498903, 0.0646548, 0.0909646, 0.168003, 0.38005", \
            "0.0776198, 0.0898966, 0.113409, 0.153226, 0.221364, 0.393423", \
            "0.143048, 0.162454, 0.199617, 0.261732, 0.365349, 0.526353" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.0072572, 0.00735534, 0.00746256, 0.00753696, 0.0075744, 0.0075888", \
            "0.00702246, 0.0071192, 0.0072696, 0.00741776, 0.00751568, 0.0075632", \
            "0.00693734, 0.00698144, 0.00708112, 0.00724096, 0.0074032, 0.0075056", \
            "0.00710944, 0.00709586, 0.00709408, 0.00714464, 0.00727264, 0.0074128", \
            "0.00786418, 0.00777691, 0.0076392, 0.00748144, 0.00737232, 0.0073856", \
            "0.0100166, 0.00980854, 0.00945968, 0.0089824, 0.0084136, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121701, -0.00113814, -0.00105671, -0.00100352, -0.000974966, -0.000959283", \
            "-0.00149069, -0.00137501, -0.00122091, -0.0010931, -0.00101605, -0.000977357", \
            "-0.00172155, -0.00162734, -0.00145755, -0.00125848, -0.00110351, -0.00101827", \
            "-0.00173674, -0.00171099, -0.00162654, -0.00145514, -0.00124529, -0.00109476", \
            "-0.00120251, -0.00129712, -0.0014022, -0.00143683, -0.00134217, -0.00118455", \
            "0.000758558, 0.00046084, -1.0834e-05, -0.000525936, -0.000900558, -0.00102917" \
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
