/* alkeep_ss_100C_1v60: Alkeep cells characterized by alkeep.liberty from their extracted netlists
   (Magic, parasitic C) with the SKY130 combined models, corner ss, 100 C, VDD 1.6 V.
   Flops (rdff): clock-to-Q (rising_edge) over clock transition x load; setup_rising and
   hold_rising over clock transition x D transition, Q loaded by 4 fF, offsets
   between 50 % crossings; pass: Q ends at the captured value and its clock-to-Q delay is at
   most 1.1 x the relaxed one (alkeep.seqchar: bracketing search to 1/256 of its bound or
   within 1 % of the limit; the passing end is written). SAVE and RESTORE idle at 0.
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
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ( \
      "0.03, 0.2, 1.2" \
    );
    index_2 ( \
      "0.03, 0.2, 1.2" \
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
      fall_capacitance : 0.0026758;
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
            "0.067882, 0.0741527, 0.0885009, 0.120563, 0.198294, 0.378154", \
            "0.0758325, 0.0820879, 0.0964041, 0.128466, 0.206247, 0.386135", \
            "0.0964126, 0.102588, 0.116767, 0.14875, 0.226659, 0.406724", \
            "0.137565, 0.144097, 0.158659, 0.190789, 0.268661, 0.448916", \
            "0.201432, 0.209308, 0.225508, 0.258571, 0.336702, 0.517228", \
            "0.289941, 0.300889, 0.321888, 0.359015, 0.438065, 0.61854" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0246705, 0.0316598, 0.0494926, 0.093788, 0.206637, 0.470791", \
            "0.0246953, 0.0316687, 0.0495039, 0.0937846, 0.206633, 0.47082", \
            "0.0248286, 0.0317876, 0.0495898, 0.0938082, 0.206594, 0.470794", \
            "0.0280289, 0.0345911, 0.0515498, 0.0946193, 0.206697, 0.470739", \
            "0.0368654, 0.0427141, 0.0577995, 0.0980727, 0.208215, 0.471401", \
            "0.0533469, 0.060007, 0.0739983, 0.108721, 0.211973, 0.472868" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0798, 0.085092, 0.0961174, 0.117634, 0.164079, 0.267228", \
            "0.0870852, 0.0923665, 0.10339, 0.124922, 0.171382, 0.274552", \
            "0.10701, 0.112248, 0.123241, 0.14482, 0.191369, 0.294616", \
            "0.151025, 0.156694, 0.168426, 0.190754, 0.237742, 0.341139", \
            "0.215077, 0.222256, 0.236521, 0.262274, 0.312776, 0.418151", \
            "0.289319, 0.298961, 0.317853, 0.349928, 0.406672, 0.514908" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0194775, 0.0236086, 0.0331881, 0.0550358, 0.1099, 0.242635", \
            "0.0194846, 0.0236288, 0.0332064, 0.0550343, 0.109896, 0.242567", \
            "0.0195999, 0.0237474, 0.0333276, 0.0551123, 0.109911, 0.242649", \
            "0.0225847, 0.0266812, 0.0359332, 0.0567967, 0.110516, 0.242675", \
            "0.031835, 0.0360958, 0.0453759, 0.0657934, 0.117373, 0.245959", \
            "0.0470179, 0.05226, 0.0627178, 0.0827242, 0.130462, 0.252756" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.0082561, 0.0083753, 0.00859472, 0.00885664, 0.00904848, 0.0091376", \
            "0.00805608, 0.00817045, 0.00838016, 0.00864256, 0.00884976, 0.0089456", \
            "0.00774648, 0.0078353, 0.00800416, 0.00824608, 0.00849376, 0.0086432", \
            "0.00754832, 0.00760354, 0.00772112, 0.00792064, 0.00818016, 0.008392", \
            "0.00788728, 0.00790686, 0.00796288, 0.00808944, 0.00830656, 0.0085408", \
            "0.0096041, 0.00958798, 0.00957728, 0.00960832, 0.00973168, 0.0099312" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0140863, 0.0142292, 0.0144621, 0.0146974, 0.0148552, 0.0149432", \
            "0.0138621, 0.0140006, 0.0142308, 0.0144715, 0.0146364, 0.0147267", \
            "0.0136102, 0.0137274, 0.0139358, 0.0141875, 0.0143922, 0.0145132", \
            "0.0135159, 0.0136004, 0.0137719, 0.0140265, 0.0142925, 0.0144787", \
            "0.0140831, 0.0141223, 0.0142287, 0.0144341, 0.0147144, 0.0149588", \
            "0.0161408, 0.0161139, 0.0161248, 0.0162354, 0.0164654, 0.0167277" \
          );
        }
      }
    }
  }
  cell (cbuf_ao) {
    area : 11.2608;
    always_on : true;
    cell_leakage_power : 0.0114332;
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
      value : 0.0126169;
    }
    leakage_power () {
      when : "A";
      value : 0.0102496;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00345166;
      rise_capacitance : 0.00345172;
      fall_capacitance : 0.00345161;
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
            "0.154382, 0.16996, 0.206746, 0.29026, 0.491983, 0.957227", \
            "0.162596, 0.178166, 0.214961, 0.298583, 0.500432, 0.965647", \
            "0.183225, 0.198668, 0.235198, 0.318672, 0.520862, 0.986406", \
            "0.231094, 0.24628, 0.282384, 0.36558, 0.568297, 1.03485", \
            "0.315309, 0.331036, 0.367818, 0.451677, 0.65436, 1.12167", \
            "0.420884, 0.437787, 0.475946, 0.560204, 0.763935, 1.23264" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0606626, 0.0778273, 0.121196, 0.22667, 0.491507, 1.10965", \
            "0.0606795, 0.0778318, 0.121204, 0.22665, 0.491507, 1.1096", \
            "0.0607071, 0.0778557, 0.121216, 0.226656, 0.491479, 1.10964", \
            "0.0610034, 0.0781008, 0.121368, 0.226668, 0.491486, 1.10961", \
            "0.0654829, 0.0822582, 0.12484, 0.228556, 0.491705, 1.10966", \
            "0.0739591, 0.0900154, 0.130638, 0.23231, 0.49543, 1.11164" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.22713, 0.236533, 0.255872, 0.291895, 0.363334, 0.509951", \
            "0.234966, 0.244382, 0.263753, 0.299816, 0.371283, 0.517914", \
            "0.25804, 0.267434, 0.286766, 0.322831, 0.394314, 0.540973", \
            "0.319762, 0.329094, 0.348345, 0.384364, 0.4559, 0.602609", \
            "0.480749, 0.490018, 0.509208, 0.545322, 0.617116, 0.764063", \
            "0.811685, 0.823217, 0.846168, 0.886987, 0.963752, 1.11346" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0394796, 0.0458271, 0.0603751, 0.0920124, 0.167086, 0.345891", \
            "0.039474, 0.0458336, 0.0603863, 0.0920115, 0.167057, 0.345954", \
            "0.0394811, 0.0458448, 0.0603891, 0.0920132, 0.167033, 0.345926", \
            "0.0395436, 0.0459096, 0.0605014, 0.0920956, 0.167109, 0.34595", \
            "0.0400835, 0.0465083, 0.0610674, 0.092562, 0.167242, 0.345959", \
            "0.0545561, 0.0607331, 0.0744951, 0.104395, 0.176287, 0.349949" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.0102377, 0.0104028, 0.0106986, 0.0110544, 0.0113154, 0.0114432", \
            "0.0101452, 0.0103096, 0.0106061, 0.0109734, 0.0112475, 0.0113744", \
            "0.0099469, 0.0100977, 0.0103664, 0.0107184, 0.0110274, 0.0111872", \
            "0.00951934, 0.00963878, 0.00985888, 0.0101805, 0.0105419, 0.0108032", \
            "0.0090648, 0.00915819, 0.00933584, 0.00961216, 0.00997248, 0.0103136", \
            "0.00882662, 0.00889725, 0.009036, 0.00926256, 0.00958704, 0.0099488" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.018621, 0.0187923, 0.0190619, 0.0193642, 0.0195722, 0.0196651", \
            "0.018387, 0.0185573, 0.0188309, 0.0191397, 0.0193509, 0.0194421", \
            "0.0180646, 0.018227, 0.018496, 0.018807, 0.0190246, 0.019117", \
            "0.0177579, 0.0179026, 0.0181499, 0.0184509, 0.0186866, 0.0187979", \
            "0.0174411, 0.0175539, 0.0177632, 0.0180555, 0.0183469, 0.0185283", \
            "0.0172562, 0.01734, 0.017509, 0.0177766, 0.0181043, 0.0183669" \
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
    cell_leakage_power : 0.000831276;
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
      value : 0.00166255;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00347737;
      rise_capacitance : 0.00347736;
      fall_capacitance : 0.00347737;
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
    cell_leakage_power : 0.00166251;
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
      value : 0.00332503;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00687125;
      rise_capacitance : 0.00687125;
      fall_capacitance : 0.00687125;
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
            "0.0263288, 0.0337595, 0.0515973, 0.0933851, 0.196998, 0.438294", \
            "0.0336772, 0.0410274, 0.0589944, 0.101092, 0.204979, 0.446443", \
            "0.0513069, 0.0607457, 0.0790337, 0.121024, 0.225139, 0.466846", \
            "0.074079, 0.0902784, 0.120802, 0.170719, 0.27436, 0.516085", \
            "0.100677, 0.127155, 0.178543, 0.263879, 0.399389, 0.640559", \
            "0.127011, 0.166091, 0.244772, 0.382242, 0.607425, 0.932063" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0230782, 0.0332867, 0.0587401, 0.119868, 0.27264, 0.629078", \
            "0.0232409, 0.0332807, 0.0587429, 0.11986, 0.272633, 0.629126", \
            "0.0350453, 0.0414244, 0.061729, 0.119859, 0.272627, 0.629084", \
            "0.060801, 0.0712621, 0.0912428, 0.134322, 0.273045, 0.629114", \
            "0.104566, 0.123135, 0.157318, 0.211855, 0.317655, 0.632478", \
            "0.174805, 0.204495, 0.262323, 0.356228, 0.500358, 0.746208" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0205559, 0.0254951, 0.0373919, 0.0653621, 0.134838, 0.296712", \
            "0.0283237, 0.0333476, 0.0454537, 0.0736601, 0.143294, 0.305247", \
            "0.044382, 0.0519326, 0.0663592, 0.0946916, 0.164527, 0.326613", \
            "0.067121, 0.0797221, 0.103869, 0.144167, 0.215928, 0.378062", \
            "0.100323, 0.121056, 0.160994, 0.228032, 0.337046, 0.507554", \
            "0.145049, 0.177665, 0.241092, 0.348775, 0.525443, 0.786355" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0136364, 0.0197869, 0.0351646, 0.072091, 0.164423, 0.379899", \
            "0.0142303, 0.0198759, 0.0351673, 0.0721003, 0.164431, 0.37994", \
            "0.0236852, 0.0285765, 0.0396476, 0.0725705, 0.164435, 0.38002", \
            "0.0422464, 0.0498822, 0.0646382, 0.0909533, 0.167885, 0.38", \
            "0.0775987, 0.0898784, 0.113391, 0.153202, 0.221327, 0.393476", \
            "0.142967, 0.162415, 0.199557, 0.261678, 0.365331, 0.526307" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00725704, 0.00735525, 0.00746256, 0.00753696, 0.00757696, 0.007592", \
            "0.00702234, 0.00711906, 0.00726928, 0.00741776, 0.00751824, 0.0075648", \
            "0.00693734, 0.00698144, 0.00708112, 0.00724112, 0.00740576, 0.0075072", \
            "0.00710931, 0.00709581, 0.00709408, 0.00714464, 0.0072752, 0.007416", \
            "0.00786408, 0.00777685, 0.00763936, 0.0074816, 0.00737584, 0.0073872", \
            "0.0100167, 0.00980853, 0.00945984, 0.00898272, 0.00841776, 0.0079424" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00121693, -0.00113762, -0.00105512, -0.000999342, -0.000964411, -0.000933946", \
            "-0.00149054, -0.00137441, -0.00121925, -0.00108892, -0.00100551, -0.000952011", \
            "-0.00172133, -0.00162669, -0.00145583, -0.00125425, -0.00109294, -0.000992933", \
            "-0.00173674, -0.0017104, -0.00162488, -0.00145092, -0.00123469, -0.00106947", \
            "-0.00120231, -0.00129642, -0.00140058, -0.00143253, -0.00133157, -0.00115914", \
            "0.0007586, 0.000461333, -9.21e-06, -0.000521845, -0.000890094, -0.00100386" \
          );
        }
      }
    }
  }
  cell (isolo) {
    area : 15.0144;
    is_isolation_cell : true;
    cell_leakage_power : 0.00916801;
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
      value : 0.00599361;
    }
    leakage_power () {
      when : "!A&SLEEP_B";
      value : 0.00662801;
    }
    leakage_power () {
      when : "A&!SLEEP_B";
      value : 0.00772932;
    }
    leakage_power () {
      when : "A&SLEEP_B";
      value : 0.0163211;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0023899;
      rise_capacitance : 0.00238989;
      fall_capacitance : 0.0023899;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin (SLEEP_B) {
      direction : input;
      capacitance : 0.00234783;
      rise_capacitance : 0.00235985;
      fall_capacitance : 0.00233582;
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
            "0.219979, 0.241883, 0.291935, 0.403842, 0.674668, 1.30033", \
            "0.2269, 0.248805, 0.298865, 0.41082, 0.681691, 1.30733", \
            "0.245302, 0.267179, 0.317158, 0.429042, 0.700002, 1.32573", \
            "0.291594, 0.313283, 0.362886, 0.474426, 0.745576, 1.3718", \
            "0.394585, 0.416779, 0.466936, 0.578442, 0.849769, 1.47671", \
            "0.547875, 0.571381, 0.623109, 0.736038, 1.00937, 1.63684" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0732353, 0.0957932, 0.152547, 0.292474, 0.648373, 1.48141", \
            "0.0732697, 0.0957838, 0.15257, 0.292495, 0.64845, 1.48143", \
            "0.073218, 0.09576, 0.152607, 0.292491, 0.64846, 1.48144", \
            "0.0733784, 0.0959042, 0.152723, 0.292584, 0.648492, 1.4814", \
            "0.0768078, 0.0990864, 0.154946, 0.293198, 0.648516, 1.48143", \
            "0.0853398, 0.106783, 0.161044, 0.297814, 0.651605, 1.48213" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.134289, 0.143849, 0.163801, 0.20389, 0.294334, 0.500184", \
            "0.143757, 0.153334, 0.173309, 0.213402, 0.303831, 0.509702", \
            "0.167569, 0.17714, 0.197149, 0.237303, 0.327768, 0.53366", \
            "0.226047, 0.235604, 0.255708, 0.296081, 0.38675, 0.592747", \
            "0.357206, 0.367986, 0.389966, 0.432353, 0.524016, 0.730232", \
            "0.570356, 0.584835, 0.61258, 0.661476, 0.758349, 0.966665" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0319461, 0.0401123, 0.0593691, 0.1043, 0.218944, 0.493949", \
            "0.0319399, 0.0400949, 0.0593545, 0.104305, 0.218927, 0.493935", \
            "0.0319968, 0.0401691, 0.0593853, 0.104321, 0.218944, 0.493903", \
            "0.0323103, 0.0404438, 0.0596195, 0.104415, 0.21896, 0.493901", \
            "0.0384028, 0.0462802, 0.0647535, 0.107872, 0.22009, 0.494055", \
            "0.0550455, 0.0632805, 0.0812038, 0.121671, 0.22856, 0.497288" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.227597, 0.249502, 0.29956, 0.411489, 0.682291, 1.30788", \
            "0.235483, 0.257388, 0.307455, 0.41943, 0.690282, 1.31586", \
            "0.252649, 0.27454, 0.324564, 0.436513, 0.707449, 1.33308", \
            "0.29231, 0.314076, 0.363851, 0.475593, 0.746712, 1.37268", \
            "0.382906, 0.405085, 0.455272, 0.56695, 0.838292, 1.46492", \
            "0.530699, 0.55431, 0.606313, 0.719353, 0.99182, 1.61909" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0732643, 0.0957565, 0.152534, 0.292531, 0.648485, 1.48144", \
            "0.0732813, 0.0957609, 0.152536, 0.292452, 0.648454, 1.48144", \
            "0.0732839, 0.0958001, 0.152593, 0.292532, 0.648483, 1.48143", \
            "0.0733251, 0.0958367, 0.152683, 0.292554, 0.648489, 1.4814", \
            "0.0762191, 0.098512, 0.154456, 0.293091, 0.648431, 1.48144", \
            "0.0839627, 0.105845, 0.160594, 0.297078, 0.650358, 1.48183" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.144605, 0.154277, 0.17446, 0.214885, 0.305694, 0.511859", \
            "0.154089, 0.16377, 0.183965, 0.224394, 0.315199, 0.521374", \
            "0.178369, 0.188044, 0.208262, 0.248731, 0.339556, 0.545756", \
            "0.237472, 0.247121, 0.26739, 0.308023, 0.399012, 0.605295", \
            "0.374573, 0.385132, 0.406807, 0.448862, 0.540581, 0.747103", \
            "0.602322, 0.616271, 0.643155, 0.691148, 0.7875, 0.995878" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0325127, 0.0406937, 0.0599563, 0.10489, 0.219469, 0.494411", \
            "0.0325054, 0.0406766, 0.0599481, 0.104877, 0.219448, 0.494362", \
            "0.0325336, 0.0407152, 0.059972, 0.104895, 0.219474, 0.494357", \
            "0.0327739, 0.0409664, 0.0601482, 0.104969, 0.219484, 0.49435", \
            "0.0375582, 0.0454536, 0.0640123, 0.107363, 0.220199, 0.494456", \
            "0.0529242, 0.0611159, 0.0790431, 0.119928, 0.227802, 0.49726" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00823677, 0.00835237, 0.00856192, 0.00883104, 0.00905456, 0.0091792", \
            "0.00813235, 0.00824778, 0.00845808, 0.00873088, 0.00895776, 0.00908", \
            "0.00794797, 0.00806117, 0.00826496, 0.00853248, 0.00876608, 0.008896", \
            "0.00770232, 0.00780037, 0.00797424, 0.0082144, 0.0084624, 0.0086288", \
            "0.00747285, 0.00755002, 0.00769248, 0.00790512, 0.00816448, 0.0083856", \
            "0.00750661, 0.0075643, 0.00767616, 0.00785424, 0.00809744, 0.0083504" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0159833, 0.0161138, 0.0162821, 0.0164122, 0.0164822, 0.016512", \
            "0.0158969, 0.0160306, 0.0162038, 0.0163355, 0.016403, 0.0164298", \
            "0.0156903, 0.0158214, 0.0159996, 0.016143, 0.0162182, 0.0162466", \
            "0.015365, 0.015485, 0.0156687, 0.0158504, 0.0159696, 0.0160226", \
            "0.0150856, 0.0151892, 0.0153688, 0.015587, 0.0157719, 0.0158749", \
            "0.0150936, 0.0151729, 0.0153246, 0.0155432, 0.0157748, 0.0159357" \
          );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00824506, 0.00836082, 0.0085712, 0.00884176, 0.0090632, 0.0091824", \
            "0.00815739, 0.00827302, 0.00848416, 0.0087584, 0.00898368, 0.0091024", \
            "0.00799814, 0.00811232, 0.00831984, 0.00859216, 0.00882368, 0.0089456", \
            "0.00777576, 0.00787974, 0.00806688, 0.00832256, 0.00856784, 0.0087152", \
            "0.00753669, 0.00762341, 0.0077816, 0.00801136, 0.00827232, 0.0084704", \
            "0.00741877, 0.00748555, 0.00761184, 0.00780672, 0.00806112, 0.008304" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0175174, 0.0176659, 0.0178699, 0.0180499, 0.0181715, 0.0182445", \
            "0.017435, 0.017585, 0.0177915, 0.0179723, 0.0180923, 0.0181635", \
            "0.0173024, 0.0174498, 0.0176584, 0.0178464, 0.0179715, 0.018044", \
            "0.0170813, 0.0172155, 0.0174229, 0.0176376, 0.0177973, 0.0178901", \
            "0.0168474, 0.016963, 0.0171627, 0.0174099, 0.0176315, 0.0177718", \
            "0.0168638, 0.0169523, 0.0171203, 0.0173629, 0.017628, 0.0178251" \
          );
        }
      }
    }
  }
  cell (rdff) {
    area : 60.0576;
    retention_cell : "rdff";
    cell_leakage_power : 4.16444;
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
      when : "!D&CLK&!SAVE&!RESTORE&!Q";
      value : 4.83739;
    }
    leakage_power () {
      when : "!D&!CLK&!SAVE&!RESTORE&!Q";
      value : 5.30263;
    }
    leakage_power () {
      when : "D&!CLK&!SAVE&!RESTORE&!Q";
      value : 4.83801;
    }
    leakage_power () {
      when : "D&CLK&!SAVE&!RESTORE&Q";
      value : 3.36832;
    }
    leakage_power () {
      when : "D&!CLK&!SAVE&!RESTORE&Q";
      value : 3.31507;
    }
    leakage_power () {
      when : "!D&!CLK&!SAVE&!RESTORE&Q";
      value : 3.32524;
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00966839;
      rise_capacitance : 0.00974115;
      fall_capacitance : 0.00959562;
      max_transition : 1.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.136555, 0.205073, 0.64389", \
            "0.182034, 0.251213, 0.690201", \
            "0.338364, 0.405359, 0.982927" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0739553, 0.145818, 0.522294", \
            "0.0152947, 0.0830524, 0.438651", \
            "-0.0820888, 0, 0.348662" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0, 0.03111, 0.265628", \
            "-0.0406369, -0.0410124, 0.0252817", \
            "-0.163977, -0.21, -0.5025" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0104304, 0.010738, 0.40951", \
            "0.0527802, -0.0112799, 0.243127", \
            "0.141562, 0.0474317, -0.1675" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0101291;
      rise_capacitance : 0.0103257;
      fall_capacitance : 0.00993251;
      max_transition : 1.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00241841;
      rise_capacitance : 0.00243262;
      fall_capacitance : 0.00240419;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      retention_pin (save, 0);
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.00114602;
      rise_capacitance : 0.00118392;
      fall_capacitance : 0.00110812;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      retention_pin (restore, 0);
    }
    pin (Q) {
      direction : output;
      max_capacitance : 0.06;
      max_transition : 1.2;
      function : "IQ";
      power_down_function : "!VPWR + VGND";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \
            "0.215913, 0.229283, 0.260604, 0.329686, 0.491771, 0.861934", \
            "0.22331, 0.236689, 0.268037, 0.337191, 0.499353, 0.869509", \
            "0.24333, 0.256674, 0.287962, 0.357114, 0.51946, 0.889782", \
            "0.291305, 0.304506, 0.335554, 0.404547, 0.56726, 0.938325", \
            "0.3911, 0.404559, 0.436125, 0.505441, 0.668338, 1.04018", \
            "0.540182, 0.554855, 0.588174, 0.659346, 0.823358, 1.19628" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.110003, 0.124814, 0.161663, 0.251156, 0.480319, 1.02281", \
            "0.110082, 0.124885, 0.161744, 0.251237, 0.480384, 1.02282", \
            "0.110265, 0.125047, 0.161923, 0.251336, 0.480316, 1.02286", \
            "0.111157, 0.125919, 0.162613, 0.251896, 0.4807, 1.02306", \
            "0.11752, 0.131788, 0.167461, 0.254885, 0.481529, 1.02334", \
            "0.135906, 0.148901, 0.181672, 0.264382, 0.486791, 1.02545" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.344037, 0.354839, 0.37888, 0.426727, 0.521739, 0.704457", \
            "0.35394, 0.364774, 0.388881, 0.436854, 0.532078, 0.715043", \
            "0.376406, 0.387272, 0.411452, 0.459573, 0.555062, 0.73838", \
            "0.428775, 0.439656, 0.46386, 0.512031, 0.607693, 0.791319", \
            "0.547134, 0.557992, 0.582155, 0.630289, 0.726014, 0.909885", \
            "0.70828, 0.719039, 0.742994, 0.790781, 0.885839, 1.06842" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0907779, 0.0984475, 0.116294, 0.155511, 0.24535, 0.448436", \
            "0.0918263, 0.0995149, 0.11737, 0.156529, 0.246428, 0.449309", \
            "0.0929918, 0.100631, 0.118541, 0.157694, 0.24775, 0.450601", \
            "0.093562, 0.101186, 0.119129, 0.158487, 0.248482, 0.451701", \
            "0.0932763, 0.10102, 0.119143, 0.158679, 0.249085, 0.452284", \
            "0.0925238, 0.100246, 0.118319, 0.157712, 0.247413, 0.450538" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.0174112, 0.0173416, 0.0175794, 0.0179203, 0.0182686, 0.0185088", \
            "0.0172493, 0.0173638, 0.0175989, 0.0179456, 0.0183, 0.0185392", \
            "0.0169842, 0.0170917, 0.0173138, 0.0176558, 0.0180314, 0.0182944", \
            "0.0165597, 0.0166432, 0.0168229, 0.0171288, 0.0175438, 0.0179024", \
            "0.0163438, 0.0164016, 0.0165326, 0.0167818, 0.0171902, 0.0176464", \
            "0.0175043, 0.017535, 0.0176114, 0.0177794, 0.0181042, 0.0185632" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0312005, 0.0314984, 0.0315176, 0.031867, 0.0323238, 0.0329186", \
            "0.0313066, 0.0314208, 0.0316206, 0.0319642, 0.0324174, 0.0328347", \
            "0.0312686, 0.0313963, 0.0316005, 0.0319426, 0.0323946, 0.0328176", \
            "0.0315466, 0.031647, 0.031843, 0.0321725, 0.0326115, 0.0330363", \
            "0.0322112, 0.0322941, 0.0324702, 0.0327709, 0.0331803, 0.0336016", \
            "0.0341784, 0.034249, 0.0344042, 0.0346776, 0.0350565, 0.0354565" \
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
  cell (tap_vpwr) {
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
