/* alkeep_tt_025C_1v80: Alkeep cells characterized by alkeep.liberty from their extracted netlists
   (Magic, parasitic C) with the SKY130 combined models, corner tt, 25 C, VDD 1.8 V.
   Flops (rdff): clock-to-Q (rising_edge) over clock transition x load; setup_rising and
   hold_rising over clock transition x D transition, Q loaded by 4 fF, offsets
   between 50 % crossings; pass: Q ends at the captured value and its clock-to-Q delay is at
   most 1.1 x the relaxed one (alkeep.seqchar: bracketing search to 1/256 of its bound or
   within 1 % of the limit; the passing end is written). SAVE and RESTORE idle at 0.
   Generated: do not edit; `alkeep liberty` regenerates it (equal within relative 0.001). */
library (alkeep_tt_025C_1v80) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  default_operating_conditions : "tt_025C_1v80";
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
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (VBN, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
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
    cell_leakage_power : 0.53411;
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
      value : 0.560047;
    }
    leakage_power () {
      when : "A";
      value : 0.508173;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00271791;
      rise_capacitance : 0.0027179;
      fall_capacitance : 0.00271792;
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
            "0.0463836, 0.0510938, 0.0620805, 0.087123, 0.148043, 0.28885", \
            "0.0535747, 0.0582569, 0.0691781, 0.0941666, 0.155149, 0.296018", \
            "0.0707716, 0.0754239, 0.086217, 0.111059, 0.172093, 0.313159", \
            "0.095614, 0.100733, 0.111962, 0.136876, 0.197934, 0.339041", \
            "0.125689, 0.132293, 0.145332, 0.171003, 0.231766, 0.373044", \
            "0.151291, 0.160438, 0.178183, 0.20871, 0.270851, 0.412228" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0174272, 0.0229306, 0.0371309, 0.0723058, 0.161286, 0.369084", \
            "0.0174364, 0.0229428, 0.0371454, 0.0722983, 0.161256, 0.369148", \
            "0.0182396, 0.0235479, 0.0374262, 0.0723527, 0.161283, 0.369163", \
            "0.0219864, 0.0267711, 0.0396147, 0.0734518, 0.161631, 0.369175", \
            "0.0303036, 0.0349264, 0.0460908, 0.0764693, 0.162559, 0.369858", \
            "0.0437779, 0.0499545, 0.0620328, 0.0884645, 0.167479, 0.37176" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.056542, 0.0603124, 0.0680609, 0.0828957, 0.114231, 0.18288", \
            "0.0635673, 0.0673223, 0.0750558, 0.0899006, 0.121255, 0.189926", \
            "0.0831124, 0.0868494, 0.0945797, 0.109488, 0.140932, 0.209681", \
            "0.119062, 0.123519, 0.132394, 0.148685, 0.18137, 0.250329", \
            "0.169963, 0.17582, 0.187356, 0.207125, 0.243001, 0.313763", \
            "0.240717, 0.248242, 0.263157, 0.288829, 0.331705, 0.406327" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0133906, 0.0162209, 0.0226643, 0.0370625, 0.0728084, 0.159538", \
            "0.0134106, 0.0162483, 0.0226885, 0.0370713, 0.0728113, 0.159544", \
            "0.0136615, 0.0164952, 0.0229009, 0.0371968, 0.0728424, 0.159563", \
            "0.0180312, 0.0208396, 0.0270066, 0.0406956, 0.0749032, 0.160032", \
            "0.0262846, 0.0296915, 0.0364918, 0.0496757, 0.0816451, 0.163866", \
            "0.0379072, 0.0421259, 0.0506833, 0.0657997, 0.0960335, 0.171248" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00976491, 0.00991625, 0.0102082, 0.0105862, 0.0108826, 0.011025", \
            "0.00947646, 0.00961322, 0.0098721, 0.0102276, 0.0105536, 0.0107298", \
            "0.00910359, 0.00919174, 0.00937566, 0.00967698, 0.010042, 0.010314", \
            "0.00910753, 0.0091458, 0.00924534, 0.0094536, 0.00978192, 0.010107", \
            "0.0103289, 0.0103189, 0.0103271, 0.0104074, 0.0106218, 0.010926", \
            "0.0150337, 0.0149688, 0.0148783, 0.0148003, 0.0148237, 0.0149976" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0175632, 0.0177374, 0.0180234, 0.0183121, 0.0185, 0.0185897", \
            "0.0172136, 0.0173741, 0.0176471, 0.0179418, 0.0181469, 0.0182468", \
            "0.0169612, 0.0170883, 0.017329, 0.0176433, 0.0179173, 0.0180736", \
            "0.0172803, 0.0173556, 0.0175324, 0.0178239, 0.0181528, 0.0183847", \
            "0.0191079, 0.0190883, 0.0191506, 0.0193529, 0.0196675, 0.0199523", \
            "0.0244307, 0.0242478, 0.0240854, 0.0241081, 0.0243238, 0.024606" \
          );
        }
      }
    }
  }
  cell (cbuf_ao) {
    area : 11.2608;
    always_on : true;
    cell_leakage_power : 0.000183661;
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
      value : 0.000259208;
    }
    leakage_power () {
      when : "A";
      value : 0.000108113;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00355022;
      rise_capacitance : 0.00355021;
      fall_capacitance : 0.00355022;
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
            "0.0987474, 0.109169, 0.133795, 0.189725, 0.324424, 0.634438", \
            "0.106344, 0.116747, 0.141323, 0.197258, 0.332089, 0.642155", \
            "0.125324, 0.135558, 0.159803, 0.215464, 0.350567, 0.661126", \
            "0.163089, 0.173445, 0.197609, 0.253014, 0.388252, 0.699497", \
            "0.212645, 0.223373, 0.248036, 0.303797, 0.439727, 0.751173", \
            "0.252943, 0.264878, 0.291004, 0.347274, 0.482568, 0.794978" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0381504, 0.0496937, 0.0789631, 0.150073, 0.328464, 0.744723", \
            "0.0381545, 0.0496989, 0.0789818, 0.150089, 0.328456, 0.744724", \
            "0.0381953, 0.0497524, 0.0790057, 0.150066, 0.328454, 0.74473", \
            "0.0397127, 0.0510186, 0.0797346, 0.150209, 0.328464, 0.744749", \
            "0.0433534, 0.0543128, 0.082359, 0.152267, 0.329768, 0.74492", \
            "0.0517908, 0.0620156, 0.0881357, 0.154988, 0.331072, 0.747091" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.145343, 0.151771, 0.16486, 0.189046, 0.23681, 0.334729", \
            "0.153116, 0.159534, 0.172625, 0.196832, 0.244615, 0.342553", \
            "0.176735, 0.18312, 0.196159, 0.220337, 0.268129, 0.366095", \
            "0.238567, 0.244896, 0.257862, 0.282029, 0.329905, 0.427952", \
            "0.389715, 0.396677, 0.410616, 0.435904, 0.484628, 0.583068", \
            "0.660222, 0.669829, 0.68846, 0.719741, 0.77478, 0.877544" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0251085, 0.0293064, 0.0388571, 0.059667, 0.108887, 0.226046", \
            "0.0251095, 0.0293101, 0.0388741, 0.059665, 0.108857, 0.226035", \
            "0.0251221, 0.0293321, 0.0388983, 0.0596709, 0.10887, 0.226034", \
            "0.0252193, 0.0294564, 0.0390585, 0.059814, 0.108932, 0.226024", \
            "0.0296452, 0.0336512, 0.0427275, 0.06254, 0.11026, 0.226433", \
            "0.0446795, 0.0493374, 0.0587311, 0.0774464, 0.122491, 0.234002" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.0122224, 0.012445, 0.0128525, 0.013369, 0.0137693, 0.0139608", \
            "0.0120466, 0.0122652, 0.0126626, 0.0131803, 0.0136066, 0.0138096", \
            "0.0116606, 0.0118446, 0.0121761, 0.0126412, 0.0131224, 0.0134226", \
            "0.0110555, 0.0111987, 0.0114671, 0.0118744, 0.0123809, 0.0128106", \
            "0.0105988, 0.0107057, 0.0109143, 0.0112489, 0.0117124, 0.0122058", \
            "0.0105706, 0.010645, 0.0107984, 0.0110614, 0.0114601, 0.011943" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0234029, 0.0236086, 0.0239747, 0.0243875, 0.0246708, 0.0247981", \
            "0.0229741, 0.0231786, 0.0235454, 0.0239647, 0.0242534, 0.0243794", \
            "0.0225175, 0.0227115, 0.023062, 0.0234752, 0.0237757, 0.0239101", \
            "0.0221395, 0.0223061, 0.0226123, 0.0230096, 0.0233548, 0.0235411", \
            "0.0217953, 0.0219224, 0.0221749, 0.0225578, 0.0229822, 0.0232796", \
            "0.0218644, 0.0219506, 0.0221377, 0.022462, 0.0229012, 0.0232904" \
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
    cell_leakage_power : 0.000947099;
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
      value : 0.0018942;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00358733;
      rise_capacitance : 0.00358733;
      fall_capacitance : 0.00358734;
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
    cell_leakage_power : 0.00189416;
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
      value : 0.00378832;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.00709119;
      rise_capacitance : 0.00709117;
      fall_capacitance : 0.00709122;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      switch_pin : true;
    }
  }
  cell (inv) {
    area : 5.6304;
    cell_leakage_power : 0.254002;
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
      value : 0.000226948;
    }
    leakage_power () {
      when : "A";
      value : 0.507778;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00269035;
      rise_capacitance : 0.00269034;
      fall_capacitance : 0.00269036;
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
            "0.0201232, 0.0260113, 0.0401394, 0.0730106, 0.154176, 0.342951", \
            "0.0275993, 0.0332137, 0.0472, 0.0802353, 0.161686, 0.35067", \
            "0.0418544, 0.050496, 0.0669581, 0.0994879, 0.180893, 0.370073", \
            "0.06052, 0.0744894, 0.101382, 0.146352, 0.228486, 0.417251", \
            "0.0881959, 0.108853, 0.150566, 0.223425, 0.343727, 0.537664", \
            "0.132365, 0.160893, 0.219721, 0.327817, 0.517199, 0.803785" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0171483, 0.025152, 0.0451573, 0.0931438, 0.213122, 0.493055", \
            "0.0187384, 0.0256593, 0.0451562, 0.0931438, 0.21312, 0.493052", \
            "0.0312276, 0.0373395, 0.0514506, 0.0939051, 0.213115, 0.493046", \
            "0.052073, 0.0622458, 0.0812968, 0.115363, 0.217084, 0.493033", \
            "0.086976, 0.103358, 0.135398, 0.187802, 0.275843, 0.507173", \
            "0.151061, 0.173184, 0.220082, 0.304973, 0.442744, 0.65042" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0140802, 0.0173622, 0.0252421, 0.0437055, 0.0895022, 0.196173", \
            "0.0206273, 0.0245191, 0.0325031, 0.0511022, 0.0970091, 0.203737", \
            "0.0292874, 0.0359332, 0.0486405, 0.0700002, 0.115924, 0.222705", \
            "0.038198, 0.0488797, 0.0695445, 0.104436, 0.161915, 0.268521", \
            "0.0439858, 0.060762, 0.0934445, 0.149503, 0.242844, 0.383143", \
            "0.0354288, 0.0607217, 0.110547, 0.196905, 0.343016, 0.565352" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.00849468, 0.0125005, 0.0224917, 0.046511, 0.10656, 0.246738", \
            "0.0113179, 0.0142509, 0.0229198, 0.0465063, 0.106535, 0.246695", \
            "0.0203937, 0.0246185, 0.0328755, 0.050813, 0.10658, 0.246716", \
            "0.0363645, 0.0430298, 0.0559009, 0.0778964, 0.121246, 0.2475", \
            "0.0678528, 0.0780033, 0.0978509, 0.132249, 0.190472, 0.290353", \
            "0.130048, 0.144918, 0.17448, 0.225973, 0.314966, 0.453223" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.00858105, 0.00873783, 0.00893862, 0.009099, 0.00919296, 0.0092358", \
            "0.00833414, 0.00843176, 0.00861948, 0.00885996, 0.00906102, 0.0091728", \
            "0.00840668, 0.00841858, 0.00847458, 0.00862344, 0.00885636, 0.0090504", \
            "0.00901737, 0.00894332, 0.00883746, 0.00875124, 0.00877626, 0.0089226", \
            "0.0110161, 0.0108049, 0.0104625, 0.0100102, 0.00952362, 0.0092124", \
            "0.0163577, 0.0159021, 0.0151364, 0.0140872, 0.0127435, 0.0113616" \
          );
        }
        fall_power (power_template) {
          values ( \
            "-0.00158138, -0.00146637, -0.00134157, -0.00125729, -0.00121249, -0.00119043", \
            "-0.00192683, -0.00178493, -0.0015797, -0.00139457, -0.00127729, -0.00121931", \
            "-0.00213977, -0.00205175, -0.00186943, -0.00162239, -0.00140682, -0.001282", \
            "-0.00190346, -0.00195529, -0.00194909, -0.00181537, -0.00158236, -0.00138632", \
            "-0.000243797, -0.000594146, -0.0010802, -0.00144721, -0.00153868, -0.00143753", \
            "0.00490637, 0.00416788, 0.00286459, 0.00119062, -0.000185535, -0.00082834" \
          );
        }
      }
    }
  }
  cell (isolo) {
    area : 15.0144;
    is_isolation_cell : true;
    cell_leakage_power : 0.00147948;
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
      value : 5.89591e-05;
    }
    leakage_power () {
      when : "!A&SLEEP_B";
      value : 0.000161312;
    }
    leakage_power () {
      when : "A&!SLEEP_B";
      value : 0.000140216;
    }
    leakage_power () {
      when : "A&SLEEP_B";
      value : 0.00555744;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00243518;
      rise_capacitance : 0.00243517;
      fall_capacitance : 0.00243519;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      isolation_cell_data_pin : true;
    }
    pin (SLEEP_B) {
      direction : input;
      capacitance : 0.00239586;
      rise_capacitance : 0.0024082;
      fall_capacitance : 0.00238352;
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
            "0.132036, 0.146391, 0.179208, 0.252763, 0.430774, 0.841735", \
            "0.138335, 0.152685, 0.185485, 0.259043, 0.4371, 0.848069", \
            "0.155082, 0.169366, 0.201989, 0.275356, 0.453498, 0.864664", \
            "0.194223, 0.208432, 0.240861, 0.314015, 0.492332, 0.904014", \
            "0.254155, 0.269014, 0.302254, 0.376208, 0.555176, 0.967198", \
            "0.320387, 0.336904, 0.371859, 0.446169, 0.625044, 1.0389" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.045555, 0.0605165, 0.098344, 0.191527, 0.428117, 0.981345", \
            "0.0455336, 0.0604949, 0.0983236, 0.191564, 0.428163, 0.981314", \
            "0.0455631, 0.0605415, 0.0983856, 0.191575, 0.428144, 0.981271", \
            "0.0463973, 0.061174, 0.0987587, 0.191676, 0.428174, 0.98135", \
            "0.0503709, 0.0649165, 0.101836, 0.194101, 0.4292, 0.981283", \
            "0.0601374, 0.0734532, 0.107675, 0.196253, 0.430878, 0.98354" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.0926072, 0.0993305, 0.113138, 0.140346, 0.200759, 0.3374", \
            "0.101106, 0.107835, 0.121661, 0.148883, 0.209297, 0.345948", \
            "0.123267, 0.129972, 0.143819, 0.171114, 0.23159, 0.368289", \
            "0.177009, 0.183869, 0.197969, 0.225589, 0.286313, 0.42313", \
            "0.278292, 0.286985, 0.303862, 0.334492, 0.397439, 0.534875", \
            "0.437161, 0.44922, 0.471921, 0.509672, 0.578085, 0.717302" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0207811, 0.0261619, 0.0387446, 0.0677784, 0.141511, 0.318991", \
            "0.0207874, 0.0261784, 0.0387428, 0.0677758, 0.1415, 0.319008", \
            "0.0208731, 0.0262517, 0.0388163, 0.0678007, 0.141512, 0.319002", \
            "0.0220851, 0.0272975, 0.0395488, 0.0681803, 0.141622, 0.318987", \
            "0.0300528, 0.0353277, 0.0471004, 0.0741588, 0.144956, 0.319845", \
            "0.0442094, 0.0505836, 0.0633382, 0.0888674, 0.15387, 0.323426" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.136773, 0.151129, 0.183949, 0.257519, 0.435513, 0.846431", \
            "0.143046, 0.157399, 0.190214, 0.263797, 0.441839, 0.852761", \
            "0.157293, 0.171604, 0.204301, 0.277774, 0.455897, 0.86695", \
            "0.189784, 0.204054, 0.236591, 0.309871, 0.488156, 0.899612", \
            "0.245537, 0.260447, 0.293744, 0.367518, 0.546218, 0.958102", \
            "0.310674, 0.327101, 0.362218, 0.436847, 0.615604, 1.02854" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0455143, 0.0605002, 0.0983384, 0.191562, 0.42817, 0.981341", \
            "0.0455554, 0.0605085, 0.0983302, 0.191568, 0.428146, 0.981346", \
            "0.04555, 0.060497, 0.098361, 0.191542, 0.428165, 0.981303", \
            "0.0462541, 0.0610556, 0.0986732, 0.191658, 0.42816, 0.98133", \
            "0.0498376, 0.0644779, 0.101391, 0.193329, 0.42875, 0.981349", \
            "0.057897, 0.0718832, 0.107042, 0.196016, 0.430017, 0.982492" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.100013, 0.106814, 0.120788, 0.148235, 0.20889, 0.345706", \
            "0.108772, 0.115579, 0.129565, 0.157022, 0.217678, 0.354506", \
            "0.131376, 0.138168, 0.152163, 0.179672, 0.240374, 0.377246", \
            "0.186247, 0.193089, 0.207219, 0.234947, 0.29585, 0.432826", \
            "0.29442, 0.302897, 0.319419, 0.349722, 0.41252, 0.549982", \
            "0.46498, 0.476747, 0.498804, 0.535627, 0.603354, 0.742494" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0212535, 0.0266223, 0.0392026, 0.068183, 0.141845, 0.319234", \
            "0.0212569, 0.0266197, 0.0392098, 0.0681915, 0.141844, 0.319251", \
            "0.0213091, 0.0266862, 0.0392729, 0.0682017, 0.141841, 0.31925", \
            "0.0219667, 0.0272889, 0.0396842, 0.0684301, 0.141896, 0.319235", \
            "0.0293406, 0.0345312, 0.0463223, 0.0735498, 0.144662, 0.31989", \
            "0.0433127, 0.0493889, 0.0616547, 0.0870862, 0.152775, 0.323172" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00995233, 0.0101091, 0.0103972, 0.0107717, 0.0110797, 0.0112554", \
            "0.00977188, 0.00992777, 0.0102134, 0.0105889, 0.0109031, 0.0110808", \
            "0.00949037, 0.00963639, 0.00989496, 0.0102418, 0.0105691, 0.0107748", \
            "0.00915304, 0.00926818, 0.0094788, 0.0097866, 0.0101385, 0.0104184", \
            "0.00906419, 0.00914976, 0.00931482, 0.0095751, 0.00991584, 0.0102528", \
            "0.00963961, 0.00969676, 0.00981648, 0.0100231, 0.0103289, 0.0106776" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0199982, 0.0201818, 0.0204268, 0.0206204, 0.0207252, 0.0207697", \
            "0.0197734, 0.0199588, 0.0202099, 0.0204095, 0.020515, 0.0205573", \
            "0.0194087, 0.0195809, 0.0198324, 0.0200576, 0.0201901, 0.0202455", \
            "0.0190107, 0.019163, 0.0194153, 0.0196945, 0.0199026, 0.0200063", \
            "0.0189279, 0.0190485, 0.0192731, 0.0195743, 0.0198576, 0.0200313", \
            "0.019561, 0.0196452, 0.0198198, 0.0200968, 0.0204192, 0.0206615" \
          );
        }
      }
      internal_power () {
        related_pin : "SLEEP_B";
        related_pg_pin : "KAPWR";
        rise_power (power_template) {
          values ( \
            "0.00996889, 0.0101257, 0.0104146, 0.010791, 0.0110966, 0.0112662", \
            "0.00981405, 0.00997034, 0.0102582, 0.0106371, 0.0109492, 0.0111186", \
            "0.00955933, 0.00970913, 0.00997902, 0.0103406, 0.0106652, 0.0108558", \
            "0.00923456, 0.00936212, 0.00959328, 0.00992178, 0.0102697, 0.0105174", \
            "0.00900922, 0.00910733, 0.00929232, 0.00957456, 0.00992556, 0.010242", \
            "0.00921713, 0.00928532, 0.00942354, 0.00965232, 0.00997542, 0.0103212" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0219294, 0.0221233, 0.0223978, 0.0226409, 0.0227983, 0.022885", \
            "0.0217744, 0.021969, 0.0222471, 0.0224941, 0.0226521, 0.0227374", \
            "0.0215404, 0.0217244, 0.0219994, 0.0222624, 0.0224399, 0.0225356", \
            "0.0212395, 0.0214015, 0.0216711, 0.0219778, 0.0222217, 0.0223616", \
            "0.0211757, 0.0213043, 0.0215428, 0.0218668, 0.0221832, 0.0223915", \
            "0.0217996, 0.02189, 0.0220756, 0.0223699, 0.022721, 0.0229979" \
          );
        }
      }
    }
  }
  cell (rdff) {
    area : 60.0576;
    retention_cell : "rdff";
    cell_leakage_power : 1.19436;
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
      value : 0.708266;
    }
    leakage_power () {
      when : "!D&!CLK&!SAVE&!RESTORE&!Q";
      value : 3.91451;
    }
    leakage_power () {
      when : "D&!CLK&!SAVE&!RESTORE&!Q";
      value : 0.704176;
    }
    leakage_power () {
      when : "D&CLK&!SAVE&!RESTORE&Q";
      value : 0.626331;
    }
    leakage_power () {
      when : "D&!CLK&!SAVE&!RESTORE&Q";
      value : 0.61283;
    }
    leakage_power () {
      when : "!D&!CLK&!SAVE&!RESTORE&Q";
      value : 0.600042;
    }
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00936014;
      rise_capacitance : 0.00940656;
      fall_capacitance : 0.00931373;
      max_transition : 1.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.086608, 0.162138, 0.532123", \
            "0.135083, 0.211748, 0.546808", \
            "0.261741, 0.338737, 0.9431" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0585064, 0.1275, 0.434387", \
            "0.00797405, 0.0788167, 0.345142", \
            "0, 0.07875, 0.335" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          values ( \
            "0.00940859, 0.0438308, 0.269603", \
            "-0.0288482, -0.0347906, 0.0387383", \
            "-0.117969, -0.18375, -0.230312" \
          );
        }
        fall_constraint (constraint_template) {
          values ( \
            "0.0065578, 0.00867231, 0.368864", \
            "0.0281129, -0.0221641, 0.115436", \
            "0.0448516, -0.0477373, -0.178857" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0102436;
      rise_capacitance : 0.0104418;
      fall_capacitance : 0.0100454;
      max_transition : 1.2;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      clock : true;
    }
    pin (SAVE) {
      direction : input;
      capacitance : 0.00254518;
      rise_capacitance : 0.00261959;
      fall_capacitance : 0.00247078;
      max_transition : 1.2;
      related_power_pin : "KAPWR";
      related_ground_pin : "VGND";
      retention_pin (save, 0);
    }
    pin (RESTORE) {
      direction : input;
      capacitance : 0.00119889;
      rise_capacitance : 0.00126617;
      fall_capacitance : 0.00113161;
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
            "0.141433, 0.150938, 0.173482, 0.224169, 0.345097, 0.622343", \
            "0.14836, 0.157859, 0.180393, 0.231103, 0.352112, 0.629395", \
            "0.166371, 0.175788, 0.198163, 0.248734, 0.369908, 0.647527", \
            "0.205721, 0.215074, 0.237311, 0.287706, 0.409037, 0.687329", \
            "0.267664, 0.27734, 0.30003, 0.350742, 0.472363, 0.750813", \
            "0.340061, 0.351071, 0.375659, 0.427728, 0.54887, 0.827326" \
          );
        }
        rise_transition (delay_template) {
          values ( \
            "0.0783979, 0.0894938, 0.117481, 0.186032, 0.360953, 0.772623", \
            "0.0784484, 0.0895378, 0.117519, 0.186064, 0.360979, 0.77259", \
            "0.0786919, 0.0897837, 0.117756, 0.186147, 0.361068, 0.772695", \
            "0.0804899, 0.0913271, 0.118883, 0.186825, 0.361313, 0.772828", \
            "0.0878025, 0.0978951, 0.124048, 0.190291, 0.362906, 0.773235", \
            "0.107006, 0.115802, 0.138509, 0.198626, 0.365774, 0.774937" \
          );
        }
        cell_fall (delay_template) {
          values ( \
            "0.221075, 0.228676, 0.245475, 0.278579, 0.34349, 0.466374", \
            "0.229733, 0.237356, 0.254209, 0.287417, 0.352504, 0.475602", \
            "0.249341, 0.256982, 0.273877, 0.307176, 0.372437, 0.495773", \
            "0.293336, 0.30095, 0.317798, 0.351052, 0.41635, 0.539832", \
            "0.377213, 0.384588, 0.401004, 0.433616, 0.498412, 0.621752", \
            "0.451688, 0.45913, 0.475687, 0.508603, 0.573547, 0.696546" \
          );
        }
        fall_transition (delay_template) {
          values ( \
            "0.0638724, 0.0689268, 0.080718, 0.106409, 0.165034, 0.296273", \
            "0.0650312, 0.0700947, 0.0818717, 0.107545, 0.166123, 0.297324", \
            "0.0657973, 0.070886, 0.0826509, 0.108348, 0.167021, 0.298264", \
            "0.0657032, 0.0708247, 0.0826796, 0.108556, 0.167325, 0.298779", \
            "0.063454, 0.0686022, 0.0805726, 0.106715, 0.166191, 0.2984", \
            "0.0642024, 0.0693758, 0.081457, 0.107604, 0.166539, 0.297602" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : "VPWR";
        rise_power (power_template) {
          values ( \
            "0.0213277, 0.021478, 0.0217849, 0.0224775, 0.0226991, 0.0232092", \
            "0.0213298, 0.0214727, 0.0217712, 0.0222365, 0.0227025, 0.022995", \
            "0.0209299, 0.0210505, 0.0213057, 0.0217314, 0.022234, 0.0226062", \
            "0.0203753, 0.0204608, 0.0206532, 0.0210143, 0.0215473, 0.0220752", \
            "0.0207607, 0.0208084, 0.0209243, 0.0211757, 0.0216257, 0.022212", \
            "0.0244616, 0.0244724, 0.0245115, 0.0246328, 0.0249253, 0.0254286" \
          );
        }
        fall_power (power_template) {
          values ( \
            "0.0397924, 0.0401287, 0.0401098, 0.0404975, 0.041209, 0.0413788", \
            "0.0399609, 0.0400565, 0.0402689, 0.0406471, 0.0411291, 0.0415291", \
            "0.0401188, 0.0402196, 0.0404366, 0.040815, 0.0412987, 0.0417103", \
            "0.0404869, 0.0405819, 0.0407891, 0.0411449, 0.0416097, 0.0420278", \
            "0.0417818, 0.0418657, 0.0420545, 0.0423882, 0.0428384, 0.0432666", \
            "0.0460501, 0.0461214, 0.0462897, 0.046597, 0.0470176, 0.0474201" \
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
