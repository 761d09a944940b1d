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
            "0.0678811, 0.0741508, 0.0885015, 0.120572, 0.198314, 0.378167", \
            "0.0758322, 0.082087, 0.0964046, 0.128475, 0.206273, 0.386179", \
            "0.0964131, 0.102588, 0.116769, 0.148752, 0.226706, 0.406783", \
            "0.137568, 0.144097, 0.158662, 0.190793, 0.268673, 0.448919", \
            "0.201433, 0.209304, 0.225507, 0.258563, 0.336726, 0.517264", \
            "0.289943, 0.300866, 0.321872, 0.359001, 0.438042, 0.618573" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246972, 0.0316626, 0.0495013, 0.0938043, 0.20664, 0.470829", \
            "0.0246876, 0.0316688, 0.0495112, 0.0938259, 0.206617, 0.470769", \
            "0.0248288, 0.0317924, 0.0496002, 0.0938528, 0.206696, 0.470695", \
            "0.0280284, 0.0345668, 0.0515733, 0.0946375, 0.20676, 0.470831", \
            "0.0368811, 0.0427761, 0.0578317, 0.0981069, 0.208219, 0.471378", \
            "0.0533607, 0.0600052, 0.0740973, 0.108715, 0.212101, 0.473013" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798031, 0.085086, 0.0961176, 0.11764, 0.164081, 0.267253", \
            "0.087084, 0.0923634, 0.103388, 0.124928, 0.171384, 0.274564", \
            "0.107004, 0.112239, 0.123238, 0.144824, 0.191371, 0.29461", \
            "0.151018, 0.156686, 0.168426, 0.190758, 0.237748, 0.341135", \
            "0.215082, 0.222257, 0.236494, 0.262259, 0.312794, 0.418159", \
            "0.289327, 0.298941, 0.317816, 0.349935, 0.406672, 0.514909" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194834, 0.0236124, 0.033217, 0.0550649, 0.109961, 0.242645", \
            "0.0194894, 0.0236304, 0.0332292, 0.0550631, 0.109963, 0.242675", \
            "0.019593, 0.0237483, 0.0333438, 0.0551312, 0.109975, 0.242638", \
            "0.0225919, 0.0266875, 0.0359466, 0.0568529, 0.110568, 0.242763", \
            "0.0318447, 0.0360947, 0.0453724, 0.0658507, 0.117442, 0.246025", \
            "0.0470273, 0.0522708, 0.0627085, 0.0826853, 0.130453, 0.252933" \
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
            "0.00774656, 0.00783522, 0.00800304, 0.00824224, 0.0084832, 0.008624", \
            "0.00754854, 0.00760322, 0.00771984, 0.00791664, 0.00816976, 0.0083728", \
            "0.00788709, 0.00790632, 0.00796128, 0.00808512, 0.008296, 0.00852", \
            "0.00960421, 0.00958778, 0.009576, 0.009604, 0.00972112, 0.009912" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140867, 0.0142291, 0.014461, 0.0146936, 0.0148448, 0.0149168", \
            "0.0138626, 0.0140007, 0.0142297, 0.0144677, 0.0146259, 0.0147012", \
            "0.0136103, 0.0137269, 0.0139342, 0.0141833, 0.0143815, 0.0144875", \
            "0.013516, 0.0136002, 0.0137706, 0.0140225, 0.014282, 0.0144531", \
            "0.0140834, 0.014122, 0.0142273, 0.0144303, 0.0147045, 0.0149338", \
            "0.0161405, 0.0161131, 0.0161229, 0.0162306, 0.0164542, 0.0167014" \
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
            "0.0680303, 0.0742983, 0.0886478, 0.120719, 0.198459, 0.378313", \
            "0.0759816, 0.0822347, 0.0965524, 0.128622, 0.206422, 0.386327", \
            "0.0965646, 0.102738, 0.116919, 0.148904, 0.226855, 0.406933", \
            "0.137766, 0.144293, 0.158855, 0.190984, 0.268868, 0.449113", \
            "0.201729, 0.209589, 0.22579, 0.258846, 0.337009, 0.517548", \
            "0.290384, 0.301282, 0.322286, 0.359415, 0.438457, 0.618988" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0247721, 0.0317366, 0.0495695, 0.0938685, 0.206701, 0.470895", \
            "0.0247722, 0.0317457, 0.0495797, 0.0938933, 0.206676, 0.470838", \
            "0.0249052, 0.0318696, 0.0496784, 0.0939205, 0.206765, 0.470756", \
            "0.0280945, 0.034647, 0.051637, 0.0947114, 0.206821, 0.470896", \
            "0.0369575, 0.042838, 0.0579001, 0.0981834, 0.208291, 0.471437", \
            "0.0534688, 0.0600853, 0.0741375, 0.108781, 0.212174, 0.473082" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0799771, 0.0852589, 0.096293, 0.117823, 0.164274, 0.267449", \
            "0.08726, 0.0925385, 0.103564, 0.125112, 0.171578, 0.274762", \
            "0.107178, 0.112412, 0.123413, 0.145006, 0.191564, 0.294805", \
            "0.151237, 0.156899, 0.168638, 0.19097, 0.237968, 0.341358", \
            "0.215422, 0.22259, 0.23682, 0.262589, 0.313132, 0.418502", \
            "0.289834, 0.299428, 0.318311, 0.350408, 0.407174, 0.51543" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0195356, 0.023671, 0.033273, 0.055117, 0.110011, 0.242678", \
            "0.0195438, 0.0236859, 0.0332842, 0.055111, 0.110015, 0.24271", \
            "0.0196485, 0.0238065, 0.0333984, 0.0551803, 0.110027, 0.242683", \
            "0.0226308, 0.0267327, 0.0359923, 0.0569004, 0.11061, 0.242799", \
            "0.0318971, 0.0361348, 0.0454289, 0.0659072, 0.11748, 0.246057", \
            "0.0470867, 0.0523394, 0.0627783, 0.0827605, 0.130497, 0.252977" \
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
            "-4.54709e-05, -4.54674e-05, -4.54698e-05, -4.54707e-05, -4.54678e-05, -4.54683e-05", \
            "-4.54669e-05, -4.54787e-05, -4.54674e-05, -4.54658e-05, -4.5467e-05, -4.54683e-05", \
            "-4.54656e-05, -4.54658e-05, -4.54784e-05, -4.54659e-05, -4.54656e-05, -4.54656e-05", \
            "-4.54653e-05, -4.54654e-05, -4.54616e-05, -4.54654e-05, -4.54654e-05, -4.54669e-05", \
            "-4.54651e-05, -4.54653e-05, -4.54646e-05, -4.54646e-05, -4.5465e-05, -4.54651e-05", \
            "-4.54659e-05, -4.54728e-05, -4.54771e-05, -4.54902e-05, -4.54795e-05, -4.54782e-05" \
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
            "0.0263429, 0.0337607, 0.0516008, 0.0933883, 0.197008, 0.438306", \
            "0.0336909, 0.0410337, 0.0589973, 0.101096, 0.204989, 0.446443", \
            "0.0513106, 0.0607462, 0.0790354, 0.121026, 0.225148, 0.466844", \
            "0.0740482, 0.0902845, 0.120797, 0.170718, 0.27435, 0.516059", \
            "0.100685, 0.127163, 0.17854, 0.263875, 0.399388, 0.640545", \
            "0.126974, 0.166099, 0.244768, 0.382236, 0.607418, 0.932055" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230898, 0.0332703, 0.0587407, 0.119868, 0.272645, 0.629084", \
            "0.0232582, 0.0332803, 0.0587528, 0.119871, 0.272645, 0.629129", \
            "0.0350458, 0.0414421, 0.0617364, 0.119876, 0.272645, 0.629081", \
            "0.0607956, 0.0712939, 0.0912933, 0.134331, 0.273042, 0.629114", \
            "0.104691, 0.123199, 0.157342, 0.211875, 0.317678, 0.632501", \
            "0.174989, 0.204544, 0.262383, 0.356244, 0.500386, 0.746223" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.02056, 0.0254963, 0.0373911, 0.0653618, 0.134839, 0.296729", \
            "0.0283247, 0.0333479, 0.0454532, 0.0736587, 0.143291, 0.305274", \
            "0.044378, 0.0519314, 0.0663595, 0.0946922, 0.16453, 0.326643", \
            "0.0671151, 0.0797239, 0.103869, 0.144162, 0.215929, 0.378092", \
            "0.100337, 0.121045, 0.160987, 0.228026, 0.337023, 0.507568", \
            "0.145034, 0.177642, 0.241072, 0.348763, 0.525424, 0.786362" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136504, 0.0197941, 0.0351642, 0.0721059, 0.164549, 0.379947", \
            "0.014245, 0.0198827, 0.0351644, 0.0720861, 0.164534, 0.379992", \
            "0.0237068, 0.0285822, 0.039653, 0.0725667, 0.164463, 0.380053", \
            "0.0422549, 0.0498903, 0.064656, 0.0909662, 0.168013, 0.38003", \
            "0.0776199, 0.0898966, 0.113407, 0.153226, 0.221364, 0.393421", \
            "0.143048, 0.162454, 0.199617, 0.26173, 0.365349, 0.526353" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00725718, 0.00735534, 0.00746256, 0.00753696, 0.0075744, 0.0075888", \
            "0.00702246, 0.0071192, 0.0072696, 0.00741776, 0.00751584, 0.0075616", \
            "0.00693733, 0.00698142, 0.00708112, 0.00724112, 0.00740336, 0.0075056", \
            "0.00710942, 0.00709587, 0.00709408, 0.00714464, 0.00727264, 0.0074128", \
            "0.00786419, 0.00777696, 0.0076392, 0.00748144, 0.00737232, 0.0073856", \
            "0.0100165, 0.00980854, 0.00945968, 0.0089824, 0.00841424, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121701, -0.00113814, -0.00105671, -0.00100352, -0.000974966, -0.000959283", \
            "-0.00149069, -0.00137501, -0.00122091, -0.0010931, -0.00101605, -0.000977357", \
            "-0.00172155, -0.00162734, -0.00145755, -0.00125848, -0.00110351, -0.00101827", \
            "-0.00173674, -0.00171099, -0.00162654, -0.00145514, -0.00124529, -0.00109476", \
            "-0.00120251, -0.00129712, -0.0014022, -0.00143683, -0.00134217, -0.00118455", \
            "0.000758558, 0.00046084, -1.08341e-05, -0.000525936, -0.000900558, -0.00102917" \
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
