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
            "0.067881, 0.0741502, 0.0884939, 0.120576, 0.198295, 0.378154", \
            "0.0758325, 0.0820857, 0.0963968, 0.128472, 0.206244, 0.386155", \
            "0.0964129, 0.102586, 0.116765, 0.148755, 0.226662, 0.406765", \
            "0.137561, 0.144093, 0.158655, 0.190793, 0.268667, 0.448964", \
            "0.201436, 0.209304, 0.225491, 0.258557, 0.336706, 0.517235", \
            "0.289955, 0.30088, 0.321894, 0.359009, 0.438067, 0.618551" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246719, 0.0316524, 0.0494917, 0.0937957, 0.206685, 0.470826", \
            "0.0246774, 0.0316605, 0.0495011, 0.0938221, 0.206609, 0.470803", \
            "0.0248095, 0.0317899, 0.0495915, 0.0938527, 0.206616, 0.470777", \
            "0.0280073, 0.0345794, 0.0515518, 0.0946437, 0.206742, 0.470731", \
            "0.0368224, 0.0427281, 0.0577886, 0.0980789, 0.208215, 0.471397", \
            "0.0533214, 0.0599565, 0.0739171, 0.108705, 0.211965, 0.472976" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798018, 0.0850896, 0.0961169, 0.117635, 0.16408, 0.267239", \
            "0.0870862, 0.0923638, 0.103386, 0.124922, 0.171381, 0.274549", \
            "0.107009, 0.112244, 0.123238, 0.144821, 0.19137, 0.294604", \
            "0.151024, 0.156692, 0.168423, 0.190753, 0.237747, 0.341123", \
            "0.215099, 0.222286, 0.236516, 0.262261, 0.312776, 0.418144", \
            "0.289331, 0.298979, 0.317833, 0.349885, 0.40665, 0.514891" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194621, 0.0236042, 0.0332045, 0.0550629, 0.109941, 0.242648", \
            "0.0194755, 0.0236165, 0.0332163, 0.0550542, 0.109957, 0.242649", \
            "0.0195805, 0.0237369, 0.0333324, 0.0551308, 0.109965, 0.24266", \
            "0.0225717, 0.0266671, 0.0359116, 0.0568419, 0.11056, 0.242738", \
            "0.031824, 0.0360687, 0.0453281, 0.0658027, 0.117453, 0.24598", \
            "0.0469904, 0.0522311, 0.0626388, 0.0826483, 0.130421, 0.25287" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.008256, 0.00837475, 0.00859312, 0.00885264, 0.00903792, 0.0091168", \
            "0.00805597, 0.00817002, 0.00837856, 0.00863824, 0.0088392, 0.0089248", \
            "0.00774635, 0.00783498, 0.00800272, 0.00824208, 0.00848304, 0.0086224", \
            "0.00754827, 0.00760302, 0.00771968, 0.00791648, 0.0081696, 0.0083712", \
            "0.00788712, 0.00790638, 0.00796144, 0.00808528, 0.008296, 0.0085168", \
            "0.0096039, 0.00958736, 0.00957568, 0.009604, 0.00972096, 0.0099088" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140862, 0.0142286, 0.0144604, 0.0146932, 0.0148444, 0.0149167", \
            "0.0138621, 0.0140001, 0.0142292, 0.0144673, 0.0146257, 0.014701", \
            "0.01361, 0.0137268, 0.0139342, 0.0141833, 0.0143814, 0.0144874", \
            "0.0135159, 0.0136, 0.0137705, 0.0140226, 0.0142821, 0.014453", \
            "0.0140828, 0.0141215, 0.0142267, 0.0144299, 0.0147034, 0.0149327", \
            "0.0161403, 0.0161131, 0.0161229, 0.0162306, 0.0164541, 0.0167013" \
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
            "0.0680297, 0.0742972, 0.0886398, 0.120722, 0.198441, 0.378303", \
            "0.0759828, 0.082234, 0.0965441, 0.128618, 0.206393, 0.386305", \
            "0.0965643, 0.102736, 0.116915, 0.148907, 0.226812, 0.406915", \
            "0.13776, 0.144288, 0.15885, 0.190985, 0.26886, 0.449155", \
            "0.201727, 0.209589, 0.225773, 0.258843, 0.336989, 0.517517", \
            "0.290387, 0.301304, 0.322304, 0.359424, 0.438486, 0.618968" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.02475, 0.0317269, 0.0495717, 0.0938704, 0.206756, 0.470891", \
            "0.0247511, 0.0317328, 0.049581, 0.0938935, 0.206668, 0.470867", \
            "0.0248881, 0.0318675, 0.0496601, 0.093921, 0.206674, 0.47084", \
            "0.0280791, 0.0346399, 0.0516259, 0.0947173, 0.206803, 0.470803", \
            "0.0369166, 0.0428069, 0.0578684, 0.0981421, 0.208278, 0.471465", \
            "0.0534255, 0.0600498, 0.073979, 0.108781, 0.212044, 0.473048" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0799768, 0.0852631, 0.0962917, 0.117818, 0.164272, 0.267436", \
            "0.087262, 0.0925385, 0.103562, 0.125106, 0.171575, 0.274746", \
            "0.107184, 0.112418, 0.123414, 0.145004, 0.191562, 0.294799", \
            "0.151241, 0.156905, 0.168635, 0.190964, 0.237966, 0.341345", \
            "0.215434, 0.222612, 0.236837, 0.262589, 0.313114, 0.418487", \
            "0.289828, 0.299462, 0.318314, 0.350372, 0.407156, 0.515412" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0195227, 0.0236611, 0.0332625, 0.0551126, 0.109985, 0.242683", \
            "0.0195341, 0.0236767, 0.0332703, 0.0551162, 0.110008, 0.242684", \
            "0.0196344, 0.0237944, 0.033387, 0.0551878, 0.110018, 0.242695", \
            "0.0226202, 0.0267154, 0.0359601, 0.0568828, 0.110604, 0.242772", \
            "0.0318766, 0.0361249, 0.045381, 0.065853, 0.117502, 0.246008", \
            "0.0470657, 0.0522908, 0.0627068, 0.0827369, 0.130475, 0.252931" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00822854, 0.00834693, 0.0085648, 0.008824, 0.00900944, 0.009088", \
            "0.00802888, 0.00814258, 0.00835072, 0.00861008, 0.00881104, 0.008896", \
            "0.00771952, 0.00780794, 0.00797536, 0.0082144, 0.00845536, 0.0085952", \
            "0.00752088, 0.0075755, 0.007692, 0.00788864, 0.0081416, 0.0083424", \
            "0.00785867, 0.00787792, 0.0079328, 0.00805664, 0.00826704, 0.008488", \
            "0.0095737, 0.00955718, 0.00954544, 0.00957376, 0.0096904, 0.0098784" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0141705, 0.0143125, 0.0145438, 0.0147764, 0.0149279, 0.0150004", \
            "0.0139467, 0.0140843, 0.014313, 0.0145509, 0.0147094, 0.0147849", \
            "0.0136946, 0.0138112, 0.0140182, 0.014267, 0.0144651, 0.0145712", \
            "0.0135999, 0.0136839, 0.0138541, 0.0141059, 0.0143654, 0.0145363", \
            "0.0141659, 0.0142045, 0.0143096, 0.0145126, 0.014786, 0.0150153", \
            "0.0162221, 0.016195, 0.0162048, 0.0163125, 0.0165357, 0.0167829" \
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
            "0.0263278, 0.0337604, 0.051598, 0.0933846, 0.197, 0.438309", \
            "0.0336768, 0.0410281, 0.0589948, 0.101091, 0.204982, 0.446436", \
            "0.0513042, 0.0607446, 0.0790335, 0.121024, 0.225142, 0.466828", \
            "0.0740713, 0.0902853, 0.1208, 0.170717, 0.274356, 0.516069", \
            "0.100676, 0.127139, 0.178541, 0.263878, 0.39939, 0.640544", \
            "0.126957, 0.166094, 0.244769, 0.38224, 0.607424, 0.932054" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230769, 0.0332659, 0.0587326, 0.11987, 0.272642, 0.629122", \
            "0.0232467, 0.0332685, 0.0587333, 0.119851, 0.272642, 0.629118", \
            "0.0350455, 0.0414332, 0.0617137, 0.119859, 0.272637, 0.629088", \
            "0.0608111, 0.0712959, 0.0912843, 0.13433, 0.273026, 0.629117", \
            "0.104583, 0.123135, 0.157263, 0.211865, 0.317662, 0.632489", \
            "0.174882, 0.204428, 0.262327, 0.356243, 0.500371, 0.746232" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0205556, 0.0254946, 0.0373916, 0.0653624, 0.134838, 0.296712", \
            "0.028324, 0.0333474, 0.0454536, 0.0736598, 0.143294, 0.305246", \
            "0.0443831, 0.05193, 0.0663592, 0.0946931, 0.16453, 0.326618", \
            "0.0671191, 0.0797191, 0.10387, 0.144169, 0.21593, 0.378065", \
            "0.100335, 0.121048, 0.160994, 0.228037, 0.337041, 0.507555", \
            "0.145034, 0.177655, 0.241094, 0.34878, 0.525442, 0.786379" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136391, 0.0197944, 0.0351649, 0.0720921, 0.164428, 0.380004", \
            "0.0142318, 0.019874, 0.0351652, 0.0720862, 0.164408, 0.380055", \
            "0.0236988, 0.0285832, 0.0396464, 0.0725633, 0.164442, 0.38007", \
            "0.0422542, 0.0498812, 0.0646485, 0.0909793, 0.167888, 0.38002", \
            "0.0775967, 0.0898911, 0.113372, 0.153213, 0.221317, 0.39357", \
            "0.143007, 0.16241, 0.199424, 0.261711, 0.365371, 0.526317" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00725691, 0.00735512, 0.0074624, 0.0075368, 0.00757648, 0.0075888", \
            "0.00702226, 0.00711899, 0.00726928, 0.0074176, 0.00751792, 0.0075632", \
            "0.00693731, 0.00698144, 0.00708112, 0.00724096, 0.00740544, 0.0075056", \
            "0.00710946, 0.0070959, 0.00709408, 0.00714464, 0.00727488, 0.0074128", \
            "0.00786384, 0.00777662, 0.00763888, 0.00748144, 0.00737536, 0.0073856", \
            "0.0100163, 0.00980816, 0.00945968, 0.00898256, 0.008416, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121712, -0.00113824, -0.0010568, -0.00100358, -0.000974994, -0.000959304", \
            "-0.00149067, -0.00137503, -0.00122096, -0.00109317, -0.0010161, -0.000977373", \
            "-0.00172158, -0.00162736, -0.00145756, -0.00125847, -0.00110353, -0.00101829", \
            "-0.00173694, -0.00171102, -0.00162654, -0.00145516, -0.00124531, -0.00109485", \
            "-0.00120248, -0.001297, -0.0014021, -0.00143677, -0.00134216, -0.00118457", \
            "0.00075865, 0.000460933, -1.07861e-05, -0.000526022, -0.000900664, -0.00102923" \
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
      capacitance : 0.00272056;
      rise_capacitance : 0.00272055;
      fall_capacitance : 0.00272057;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin (SLEEP_B) {
      direction : input;
      capacitance : 0.0026666;
      rise_capacitance : 0.00268364;
      fall_capacitance : 0.00264957;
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
            "0.108091, 0.118118, 0.139554, 0.18424, 0.288972, 0.530627", \
            "0.114736, 0.124758, 0.14619, 0.190885, 0.295622, 0.537289", \
            "0.132991, 0.142984, 0.164348, 0.208987, 0.313777, 0.555504", \
            "0.177403, 0.187509, 0.208937, 0.253572, 0.358431, 0.60031", \
            "0.253283, 0.264887, 0.28826, 0.334588, 0.440729, 0.682706", \
            "0.360587, 0.375949, 0.404639, 0.455095, 0.562175, 0.805213" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0351934, 0.0447775, 0.0681205, 0.125566, 0.275376, 0.631117", \
            "0.0352011, 0.0447765, 0.0681181, 0.125562, 0.275345, 0.631096", \
            "0.0352038, 0.0447776, 0.0681668, 0.125573, 0.275332, 0.63111", \
            "0.0368693, 0.0462033, 0.0690863, 0.125957, 0.275392, 0.631174", \
            "0.0455712, 0.0542786, 0.0757301, 0.130559, 0.277614, 0.631549", \
            "0.0629712, 0.0723044, 0.0919239, 0.140593, 0.281472, 0.634336" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0895541, 0.0971776, 0.113023, 0.144649, 0.215833, 0.377991", \
            "0.0970109, 0.104631, 0.120486, 0.152132, 0.223327, 0.385483", \
            "0.116638, 0.124208, 0.140049, 0.171771, 0.243061, 0.405277", \
            "0.161552, 0.169566, 0.185966, 0.218184, 0.289794, 0.452159", \
            "0.228773, 0.23864, 0.258115, 0.294154, 0.368833, 0.532238", \
            "0.305916, 0.319045, 0.34415, 0.387078, 0.467623, 0.633104" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0233309, 0.0296937, 0.0445835, 0.0792925, 0.168269, 0.382093", \
            "0.0233401, 0.0297027, 0.044593, 0.0792941, 0.168271, 0.382091", \
            "0.0234441, 0.0298249, 0.0446876, 0.0793365, 0.16827, 0.382134", \
            "0.0260126, 0.0322, 0.0465124, 0.0802398, 0.168521, 0.382157", \
            "0.0351018, 0.041548, 0.0559193, 0.0886416, 0.173814, 0.383765", \
            "0.0506501, 0.058285, 0.0734862, 0.104735, 0.184343, 0.388793" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.115325, 0.125352, 0.146789, 0.191483, 0.296202, 0.537792", \
            "0.122877, 0.132902, 0.154337, 0.199037, 0.303769, 0.545384", \
            "0.139557, 0.149564, 0.170961, 0.215638, 0.320409, 0.562039", \
            "0.177477, 0.187593, 0.209059, 0.25375, 0.358602, 0.600391", \
            "0.248449, 0.259852, 0.283193, 0.32962, 0.435445, 0.677405", \
            "0.354319, 0.368746, 0.396548, 0.447176, 0.554858, 0.797655" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.035209, 0.0447812, 0.0681133, 0.125534, 0.275367, 0.631155", \
            "0.0351816, 0.0447699, 0.0681069, 0.125553, 0.275319, 0.631175", \
            "0.0351761, 0.0447978, 0.0681491, 0.125574, 0.275375, 0.631152", \
            "0.0364042, 0.0457987, 0.0688082, 0.125834, 0.275366, 0.631174", \
            "0.0427085, 0.0521351, 0.0746274, 0.129855, 0.277043, 0.631311", \
            "0.0569779, 0.0667586, 0.0882425, 0.13953, 0.281362, 0.63327" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0993172, 0.107044, 0.123119, 0.155114, 0.226718, 0.38922", \
            "0.10692, 0.114646, 0.130726, 0.162733, 0.234345, 0.396847", \
            "0.126882, 0.134569, 0.150627, 0.182671, 0.254345, 0.416889", \
            "0.17452, 0.182342, 0.198583, 0.230873, 0.302776, 0.465471", \
            "0.251983, 0.261497, 0.280452, 0.315965, 0.390391, 0.553849", \
            "0.34533, 0.357874, 0.381907, 0.423538, 0.503157, 0.668572" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0239851, 0.0303806, 0.0452878, 0.0799901, 0.168913, 0.38266", \
            "0.0239894, 0.0303778, 0.0452946, 0.0799736, 0.168907, 0.382659", \
            "0.0240396, 0.0304475, 0.0453596, 0.080009, 0.168897, 0.382632", \
            "0.0254277, 0.031659, 0.0462161, 0.080449, 0.169031, 0.382685", \
            "0.0335895, 0.0400136, 0.0545063, 0.0875486, 0.173276, 0.383872", \
            "0.0480886, 0.055416, 0.0703551, 0.101933, 0.182733, 0.388527" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00667318, 0.00674506, 0.00688896, 0.00707904, 0.00723136, 0.0073104", \
            "0.00649123, 0.00656254, 0.00670528, 0.00689728, 0.00705344, 0.0071328", \
            "0.00623341, 0.00629926, 0.00642752, 0.00660688, 0.00677312, 0.0068672", \
            "0.00604509, 0.00608547, 0.00617456, 0.00632368, 0.0065024, 0.0066352", \
            "0.00629904, 0.00630845, 0.00634592, 0.00643936, 0.00659456, 0.0067504", \
            "0.00773157, 0.00770768, 0.00768592, 0.0077008, 0.00778896, 0.0079264" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0152853, 0.0154127, 0.015601, 0.0157672, 0.0158653, 0.0159117", \
            "0.0151042, 0.0152302, 0.0154206, 0.0155924, 0.015693, 0.0157391", \
            "0.0148237, 0.0149329, 0.0151114, 0.0152991, 0.0154274, 0.0154904", \
            "0.0146492, 0.0147304, 0.0148838, 0.0150874, 0.015271, 0.0153803", \
            "0.0150931, 0.0151357, 0.0152388, 0.0154152, 0.0156245, 0.0157826", \
            "0.0169213, 0.0169112, 0.0169411, 0.0170504, 0.0172355, 0.0174171" \
          );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00669771, 0.00676962, 0.00691408, 0.0071056, 0.00725504, 0.007328", \
            "0.00654704, 0.00661867, 0.00676272, 0.00695648, 0.00710992, 0.0071824", \
            "0.00630899, 0.00637755, 0.00651312, 0.00669984, 0.00686144, 0.0069424", \
            "0.00607184, 0.00612362, 0.00623216, 0.00640016, 0.0065768, 0.006688", \
            "0.00607523, 0.00609979, 0.00616352, 0.00628816, 0.0064624, 0.006608", \
            "0.00697918, 0.00697067, 0.00697648, 0.00702896, 0.00715312, 0.0073072" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0174152, 0.0175384, 0.0177384, 0.0179464, 0.0181053, 0.0182101", \
            "0.0172723, 0.0173949, 0.0175955, 0.0178062, 0.0179664, 0.018071", \
            "0.0170894, 0.0172, 0.0173883, 0.0176043, 0.017781, 0.0178973", \
            "0.0169667, 0.0170514, 0.017213, 0.0174365, 0.0176584, 0.0178157", \
            "0.0173933, 0.0174405, 0.0175517, 0.0177448, 0.0179878, 0.0181912", \
            "0.0191954, 0.0191922, 0.0192312, 0.019355, 0.019568, 0.0197912" \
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
