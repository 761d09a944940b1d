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
            "0.0678808, 0.0741503, 0.0884937, 0.120572, 0.198294, 0.378151", \
            "0.0758325, 0.0820854, 0.0963971, 0.128466, 0.20625, 0.38613", \
            "0.0964128, 0.102586, 0.116764, 0.148759, 0.226662, 0.406778", \
            "0.137562, 0.144093, 0.158654, 0.190791, 0.268664, 0.448962", \
            "0.201435, 0.209303, 0.225492, 0.258561, 0.336701, 0.517229", \
            "0.289956, 0.300887, 0.321893, 0.359012, 0.438064, 0.618548" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246711, 0.0316551, 0.0494941, 0.0938083, 0.206662, 0.470831", \
            "0.0246737, 0.03166, 0.0494993, 0.0938256, 0.206632, 0.470828", \
            "0.0248075, 0.0317886, 0.0496011, 0.0938313, 0.206612, 0.470704", \
            "0.0280186, 0.0345772, 0.0515515, 0.0946664, 0.206747, 0.470747", \
            "0.0368433, 0.0427348, 0.0577861, 0.0980886, 0.208219, 0.471413", \
            "0.0533366, 0.0599703, 0.073934, 0.108729, 0.211989, 0.473023" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798016, 0.0850894, 0.0961165, 0.117635, 0.164076, 0.267238", \
            "0.0870862, 0.0923638, 0.103388, 0.124923, 0.171381, 0.274553", \
            "0.107008, 0.112245, 0.123239, 0.144822, 0.191372, 0.294604", \
            "0.151024, 0.156692, 0.168423, 0.190754, 0.237747, 0.341122", \
            "0.2151, 0.222285, 0.236515, 0.262254, 0.312776, 0.418145", \
            "0.289336, 0.29899, 0.317834, 0.349893, 0.40665, 0.514886" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194661, 0.0236037, 0.0332019, 0.0550613, 0.109949, 0.242649", \
            "0.0194748, 0.0236162, 0.0332135, 0.0550547, 0.109948, 0.242607", \
            "0.0195785, 0.0237343, 0.03333, 0.0551249, 0.10997, 0.242666", \
            "0.0225736, 0.0266671, 0.0359147, 0.0568341, 0.110524, 0.242771", \
            "0.0318262, 0.0360591, 0.0453262, 0.0657824, 0.117443, 0.246032", \
            "0.047001, 0.0522271, 0.0626382, 0.0826592, 0.130416, 0.252796" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.008256, 0.0083748, 0.00859312, 0.00885264, 0.00903792, 0.0091168", \
            "0.008056, 0.00816994, 0.00837856, 0.00863824, 0.0088392, 0.0089248", \
            "0.00774635, 0.00783486, 0.00800288, 0.00824208, 0.0084832, 0.0086224", \
            "0.00754826, 0.00760304, 0.00771968, 0.00791648, 0.0081696, 0.0083712", \
            "0.0078872, 0.00790632, 0.00796144, 0.00808528, 0.008296, 0.0085168", \
            "0.00960389, 0.00958736, 0.00957568, 0.00960384, 0.00972096, 0.0099088" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140862, 0.0142286, 0.0144604, 0.0146931, 0.0148444, 0.0149167", \
            "0.0138621, 0.0140001, 0.0142293, 0.0144673, 0.0146257, 0.0147009", \
            "0.01361, 0.0137268, 0.0139341, 0.0141832, 0.0143814, 0.0144875", \
            "0.0135159, 0.0136, 0.0137706, 0.0140226, 0.0142821, 0.0144531", \
            "0.0140829, 0.0141215, 0.0142267, 0.0144299, 0.0147033, 0.0149329", \
            "0.0161403, 0.0161131, 0.0161226, 0.0162307, 0.0164541, 0.0167011" \
          );
        }
      }
    }
  }
  cell (cbuf_ao) {
    area : 11.2608;
    always_on : true;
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
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
    }
    pin (X) {
      direction : output;
      max_capacitance : 0.06;
      max_transition : 1.2;
      function : "A";
      power_down_function : "!KAPWR + VGND";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.0680303, 0.0742973, 0.0886395, 0.120718, 0.19844, 0.378297", \
            "0.0759829, 0.0822338, 0.0965445, 0.128615, 0.206398, 0.38628", \
            "0.0965643, 0.102737, 0.116915, 0.148909, 0.226812, 0.406928", \
            "0.13776, 0.144288, 0.158849, 0.190984, 0.268855, 0.449154", \
            "0.201728, 0.20959, 0.225774, 0.258844, 0.336984, 0.517511", \
            "0.290385, 0.301302, 0.322306, 0.359426, 0.43848, 0.618963" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0247511, 0.0317314, 0.0495735, 0.0938816, 0.206725, 0.470896", \
            "0.0247515, 0.03174, 0.0495796, 0.0938949, 0.206705, 0.470893", \
            "0.0248825, 0.0318587, 0.0496762, 0.0939057, 0.206685, 0.470776", \
            "0.0280829, 0.0346387, 0.0516289, 0.0947322, 0.206818, 0.470818", \
            "0.0369072, 0.0428032, 0.0578503, 0.0981738, 0.208283, 0.471476", \
            "0.0534287, 0.0600544, 0.0740068, 0.108814, 0.212066, 0.473089" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.079977, 0.0852629, 0.0962915, 0.117818, 0.16427, 0.267435", \
            "0.0872621, 0.0925385, 0.103564, 0.125107, 0.171574, 0.27475", \
            "0.107183, 0.112418, 0.123415, 0.145004, 0.191565, 0.294799", \
            "0.151242, 0.156905, 0.168635, 0.190965, 0.237966, 0.341346", \
            "0.215435, 0.222614, 0.23684, 0.262581, 0.313113, 0.418488", \
            "0.289837, 0.299478, 0.318312, 0.350376, 0.407157, 0.515408" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0195216, 0.0236622, 0.0332559, 0.0551182, 0.110002, 0.242684", \
            "0.0195351, 0.0236767, 0.0332733, 0.0551168, 0.11, 0.242652", \
            "0.0196365, 0.0237935, 0.0333862, 0.0551749, 0.11002, 0.242701", \
            "0.0226218, 0.0267153, 0.0359622, 0.0568853, 0.110579, 0.242808", \
            "0.0318739, 0.0361166, 0.0453799, 0.0658431, 0.117503, 0.246072", \
            "0.0470758, 0.052291, 0.0627174, 0.0827264, 0.13047, 0.252851" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00822854, 0.00834696, 0.0085648, 0.008824, 0.00900944, 0.009088", \
            "0.00802891, 0.00814251, 0.00835056, 0.00861008, 0.00881104, 0.0088976", \
            "0.00771952, 0.00780782, 0.00797552, 0.0082144, 0.00845536, 0.0085936", \
            "0.00752085, 0.00757554, 0.007692, 0.00788864, 0.00814144, 0.0083424", \
            "0.00785877, 0.00787786, 0.00793296, 0.00805664, 0.00826704, 0.008488", \
            "0.00957366, 0.00955718, 0.00954544, 0.0095736, 0.0096904, 0.0098784" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0141705, 0.0143125, 0.0145438, 0.0147764, 0.0149279, 0.0150004", \
            "0.0139467, 0.0140843, 0.014313, 0.0145509, 0.0147095, 0.0147849", \
            "0.0136947, 0.0138112, 0.0140181, 0.0142669, 0.0144651, 0.0145713", \
            "0.0135999, 0.0136839, 0.0138542, 0.0141059, 0.0143653, 0.0145364", \
            "0.014166, 0.0142046, 0.0143097, 0.0145126, 0.0147859, 0.0150155", \
            "0.0162221, 0.016195, 0.0162045, 0.0163126, 0.0165358, 0.0167827" \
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
  cell (header_2) {
    area : 7.5072;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    cell_leakage_power : 0.00171479;
    pg_pin (VPWR) {
      pg_type : "internal_power";
      voltage_name : "VPWR";
      direction : output;
      switch_function : "SLEEP";
      pg_function : "KAPWR";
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
      when : "!SLEEP";
      value : 0;
    }
    leakage_power () {
      when : "SLEEP";
      value : 0.00342958;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00277254;
      rise_capacitance : 0.00277253;
      fall_capacitance : 0.00277254;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
  cell (header_4) {
    area : 11.2608;
    switch_cell_type : coarse_grain;
    dont_touch : true;
    cell_leakage_power : 0.00342951;
    pg_pin (VPWR) {
      pg_type : "internal_power";
      voltage_name : "VPWR";
      direction : output;
      switch_function : "SLEEP";
      pg_function : "KAPWR";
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
      when : "!SLEEP";
      value : 0;
    }
    leakage_power () {
      when : "SLEEP";
      value : 0.00685902;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00545203;
      rise_capacitance : 0.00545202;
      fall_capacitance : 0.00545204;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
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
      value : 0.00666666;
    }
    leakage_power () {
      when : "A";
      value : 2.82386;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00264824;
      rise_capacitance : 0.00264823;
      fall_capacitance : 0.00264825;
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
            "0.0263285, 0.0337604, 0.0515987, 0.0933846, 0.197003, 0.43831", \
            "0.0336768, 0.0410283, 0.0589956, 0.101092, 0.204983, 0.446446", \
            "0.0513053, 0.0607468, 0.0790335, 0.121025, 0.225139, 0.466832", \
            "0.0740472, 0.0902838, 0.1208, 0.170717, 0.274351, 0.51607", \
            "0.100685, 0.127153, 0.178542, 0.263879, 0.399387, 0.640552", \
            "0.126955, 0.166093, 0.244768, 0.382241, 0.607425, 0.932064" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230863, 0.0332721, 0.0587331, 0.119856, 0.272633, 0.629123", \
            "0.0232489, 0.0332696, 0.0587332, 0.119851, 0.272636, 0.629108", \
            "0.0350446, 0.0414299, 0.0617207, 0.119866, 0.272644, 0.62908", \
            "0.0608146, 0.071298, 0.091227, 0.134318, 0.273048, 0.629086", \
            "0.104595, 0.12315, 0.15725, 0.211859, 0.317672, 0.632512", \
            "0.174882, 0.204462, 0.262365, 0.356244, 0.500371, 0.746212" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0205555, 0.0254946, 0.0373914, 0.065362, 0.134837, 0.296713", \
            "0.028324, 0.0333473, 0.0454534, 0.0736593, 0.143293, 0.305244", \
            "0.044383, 0.0519318, 0.06636, 0.0946931, 0.16453, 0.326616", \
            "0.0671203, 0.0797221, 0.10387, 0.144169, 0.215929, 0.378065", \
            "0.100335, 0.12105, 0.160995, 0.228036, 0.337045, 0.507553", \
            "0.145035, 0.177655, 0.241092, 0.348776, 0.525438, 0.786346" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136386, 0.0197925, 0.0351641, 0.0720892, 0.164435, 0.379978", \
            "0.014238, 0.0198805, 0.0351642, 0.0720864, 0.164428, 0.380009", \
            "0.0236975, 0.0285793, 0.0396436, 0.0725608, 0.164441, 0.380024", \
            "0.0422523, 0.049882, 0.0646483, 0.0909707, 0.167912, 0.380033", \
            "0.0776004, 0.089887, 0.113389, 0.153223, 0.221321, 0.393515", \
            "0.14301, 0.162402, 0.199424, 0.261695, 0.36539, 0.526326" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00725693, 0.00735509, 0.0074624, 0.0075368, 0.00757648, 0.0075888", \
            "0.00702224, 0.00711898, 0.00726928, 0.0074176, 0.00751792, 0.0075632", \
            "0.00693733, 0.00698142, 0.00708112, 0.00724096, 0.00740544, 0.0075056", \
            "0.00710946, 0.0070959, 0.00709408, 0.00714464, 0.00727488, 0.0074128", \
            "0.00786389, 0.00777664, 0.00763904, 0.00748144, 0.0073752, 0.0073856", \
            "0.0100163, 0.00980818, 0.00945968, 0.00898256, 0.00841616, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121712, -0.00113824, -0.0010568, -0.00100358, -0.000974994, -0.000959302", \
            "-0.00149067, -0.00137504, -0.00122096, -0.00109317, -0.0010161, -0.000977371", \
            "-0.0017216, -0.00162736, -0.00145756, -0.00125847, -0.00110353, -0.00101829", \
            "-0.00173694, -0.00171102, -0.00162654, -0.00145516, -0.0012453, -0.00109485", \
            "-0.00120248, -0.001297, -0.0014021, -0.00143677, -0.00134216, -0.00118457", \
            "0.000758624, 0.000460952, -1.07902e-05, -0.000526029, -0.000900651, -0.00102924" \
          );
        }
      }
    }
  }
  cell (isolo) {
    area : 13.1376;
    is_isolation_cell : true;
    cell_leakage_power : 3.53587;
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
      when : "!A&!SLEEP_B";
      value : 2.82755;
    }
    leakage_power () {
      when : "!A&SLEEP_B";
      value : 2.83052;
    }
    leakage_power () {
      when : "A&!SLEEP_B";
      value : 2.8311;
    }
    leakage_power () {
      when : "A&SLEEP_B";
      value : 5.65429;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00272057;
      rise_capacitance : 0.00272055;
      fall_capacitance : 0.00272058;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin (SLEEP_B) {
      direction : input;
      capacitance : 0.00266661;
      rise_capacitance : 0.00268364;
      fall_capacitance : 0.00264958;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_enable_pin : true;
    }
    pin (X) {
      direction : output;
      max_capacitance : 0.06;
      max_transition : 1.2;
      function : "A & SLEEP_B";
      power_down_function : "!KAPWR + VGND";
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.108091, 0.118118, 0.139554, 0.184242, 0.28896, 0.530629", \
            "0.114736, 0.124759, 0.14619, 0.190888, 0.295631, 0.537296", \
            "0.132991, 0.142983, 0.164347, 0.208992, 0.313774, 0.555481", \
            "0.177403, 0.187509, 0.208937, 0.25358, 0.358437, 0.600315", \
            "0.253284, 0.264883, 0.288261, 0.334586, 0.440728, 0.682733", \
            "0.360583, 0.375948, 0.404638, 0.455101, 0.562166, 0.805228" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0351989, 0.0447859, 0.0681224, 0.125565, 0.275354, 0.631134", \
            "0.0351658, 0.044785, 0.0681191, 0.125564, 0.275367, 0.631143", \
            "0.0351916, 0.0448099, 0.068148, 0.125585, 0.275319, 0.631131", \
            "0.0368705, 0.0461906, 0.0690821, 0.125991, 0.275448, 0.631179", \
            "0.0455615, 0.0542643, 0.0757664, 0.130569, 0.277607, 0.631573", \
            "0.0629897, 0.0723039, 0.091898, 0.140568, 0.281523, 0.634343" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.089554, 0.097178, 0.113023, 0.144648, 0.215832, 0.377991", \
            "0.0970109, 0.104631, 0.120486, 0.152132, 0.223326, 0.385482", \
            "0.116638, 0.124208, 0.140048, 0.171773, 0.243063, 0.405277", \
            "0.161552, 0.169566, 0.185966, 0.218183, 0.289791, 0.452162", \
            "0.228774, 0.238642, 0.258115, 0.294154, 0.368836, 0.532239", \
            "0.305915, 0.319046, 0.34415, 0.38708, 0.467623, 0.6331" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0233303, 0.0296962, 0.0445793, 0.0792941, 0.168269, 0.382086", \
            "0.0233374, 0.0297024, 0.0445891, 0.0792991, 0.168266, 0.382174", \
            "0.0234384, 0.0298251, 0.0446964, 0.0793345, 0.168279, 0.382127", \
            "0.0260118, 0.0322052, 0.0465124, 0.0802565, 0.168504, 0.38214", \
            "0.0351013, 0.0415507, 0.0559204, 0.0886227, 0.173818, 0.383718", \
            "0.0506628, 0.0582759, 0.0734602, 0.10473, 0.184339, 0.388825" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.115326, 0.125353, 0.146789, 0.191481, 0.296199, 0.537795", \
            "0.122876, 0.132902, 0.154337, 0.199039, 0.303773, 0.545371", \
            "0.139556, 0.149565, 0.17096, 0.215631, 0.320407, 0.562069", \
            "0.177478, 0.187593, 0.209059, 0.253759, 0.35861, 0.600395", \
            "0.248451, 0.259854, 0.283194, 0.329609, 0.435445, 0.677381", \
            "0.354316, 0.368744, 0.396548, 0.447181, 0.55485, 0.797644" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0352108, 0.0447629, 0.0681177, 0.125548, 0.275326, 0.631142", \
            "0.0352052, 0.0447868, 0.0681092, 0.125564, 0.275341, 0.631146", \
            "0.0352109, 0.0447855, 0.0681322, 0.125564, 0.275369, 0.631186", \
            "0.036401, 0.0457819, 0.0688023, 0.125863, 0.275427, 0.631179", \
            "0.0426936, 0.0521579, 0.074601, 0.129864, 0.277044, 0.631395", \
            "0.0569614, 0.0667573, 0.0882409, 0.139503, 0.281344, 0.633191" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0993175, 0.107045, 0.123119, 0.155113, 0.226719, 0.38922", \
            "0.10692, 0.114646, 0.130727, 0.162734, 0.234345, 0.396852", \
            "0.126883, 0.13457, 0.150626, 0.182673, 0.254346, 0.416888", \
            "0.17452, 0.182342, 0.198583, 0.230874, 0.302779, 0.465466", \
            "0.251983, 0.261497, 0.280452, 0.315966, 0.39039, 0.553843", \
            "0.34533, 0.357876, 0.381909, 0.423538, 0.503158, 0.668571" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0239816, 0.0303845, 0.0452845, 0.0799746, 0.168896, 0.382664", \
            "0.0239844, 0.0303784, 0.0452942, 0.0799722, 0.168893, 0.382668", \
            "0.0240439, 0.030447, 0.0453511, 0.0800246, 0.168917, 0.382617", \
            "0.0254301, 0.0316663, 0.0462106, 0.0804709, 0.169041, 0.382605", \
            "0.0335895, 0.0400176, 0.0545043, 0.0875519, 0.173264, 0.383922", \
            "0.0480859, 0.0554037, 0.0703514, 0.101936, 0.182735, 0.388471" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00667318, 0.00674507, 0.00688896, 0.00707888, 0.0072312, 0.0073104", \
            "0.00649123, 0.00656254, 0.00670528, 0.00689712, 0.00705344, 0.0071328", \
            "0.00623341, 0.00629926, 0.00642752, 0.00660688, 0.00677312, 0.0068672", \
            "0.00604509, 0.00608547, 0.00617456, 0.00632352, 0.0065024, 0.0066352", \
            "0.00629907, 0.00630845, 0.00634608, 0.00643936, 0.00659456, 0.0067504", \
            "0.00773155, 0.0077077, 0.00768592, 0.0077008, 0.00778896, 0.0079264" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0152853, 0.0154127, 0.015601, 0.0157672, 0.0158653, 0.0159117", \
            "0.0151042, 0.0152302, 0.0154207, 0.0155923, 0.015693, 0.015739", \
            "0.0148237, 0.0149329, 0.0151114, 0.015299, 0.0154274, 0.0154904", \
            "0.0146492, 0.0147304, 0.0148839, 0.0150873, 0.015271, 0.0153804", \
            "0.0150931, 0.0151358, 0.0152388, 0.0154152, 0.0156244, 0.0157828", \
            "0.0169213, 0.0169112, 0.016941, 0.0170504, 0.0172357, 0.0174171" \
          );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00669771, 0.00676962, 0.00691408, 0.0071056, 0.00725488, 0.007328", \
            "0.00654704, 0.00661867, 0.00676272, 0.00695648, 0.00710992, 0.0071824", \
            "0.00630901, 0.00637757, 0.00651312, 0.00669984, 0.00686144, 0.0069424", \
            "0.00607184, 0.00612362, 0.00623216, 0.00640016, 0.0065768, 0.006688", \
            "0.00607526, 0.00609979, 0.00616352, 0.00628816, 0.0064624, 0.006608", \
            "0.00697915, 0.00697067, 0.00697648, 0.0070288, 0.00715312, 0.0073072" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0174152, 0.0175384, 0.0177384, 0.0179464, 0.0181053, 0.0182101", \
            "0.0172723, 0.0173949, 0.0175955, 0.0178062, 0.0179664, 0.018071", \
            "0.0170896, 0.0172, 0.0173883, 0.0176042, 0.017781, 0.0178973", \
            "0.0169667, 0.0170514, 0.017213, 0.0174365, 0.0176584, 0.0178157", \
            "0.0173933, 0.0174405, 0.0175517, 0.0177448, 0.0179877, 0.0181914", \
            "0.0191954, 0.0191922, 0.0192314, 0.019355, 0.019568, 0.0197912" \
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
