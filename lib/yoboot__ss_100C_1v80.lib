library (yoboot__ss_100C_1v80) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.8;
  operating_conditions (ss_100C_1v80) {
    process : 1;
    temperature : 100;
    voltage : 1.8;
  }
  default_operating_conditions : ss_100C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("6.00000, 8.40000, 12.00000");
    index_2 ("0.00200, 0.00500, 0.01000");
  }
  /* models: ss corner; characterised by yoboot.charact.timing */
  cell (BN_AND2_1) {
    area : 40.0384;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    latch (IQ, IQN) {
      enable : "phi0";
      data_in : "A&B";
    }
    pin (phi0) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (phi2) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (phi3) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004979;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("13.56250"); }
        fall_constraint (scalar) { values ("13.56250"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.00000"); }
        fall_constraint (scalar) { values ("0.00000"); }
      }
    }
    pin (AN) {
      direction : input;
      capacitance : 0.002684;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14.00000"); }
        fall_constraint (scalar) { values ("14.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21875"); }
        fall_constraint (scalar) { values ("0.21875"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.004531;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("13.56250"); }
        fall_constraint (scalar) { values ("13.56250"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.00000"); }
        fall_constraint (scalar) { values ("0.00000"); }
      }
    }
    pin (BN) {
      direction : input;
      capacitance : 0.001853;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14.00000"); }
        fall_constraint (scalar) { values ("14.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21875"); }
        fall_constraint (scalar) { values ("0.21875"); }
      }
    }
    pin (OUT) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : rising_edge;
        cell_rise(delay_template) {
          values("0.05487, 0.08238, 0.12748",\
               "0.05007, 0.07537, 0.11709",\
               "0.04609, 0.06951, 0.10829");
        }
        rise_transition(delay_template) {
          values("6.10745, 6.16066, 6.24133",\
               "8.48308, 8.52694, 8.59528",\
               "12.06523, 12.10139, 12.15911");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.06094, 0.09211, 0.14397",\
               "0.05462, 0.08259, 0.12909",\
               "0.04967, 0.07511, 0.11744");
        }
        fall_transition(delay_template) {
          values("5.83810, 5.75309, 5.62381",\
               "8.28595, 8.22285, 8.12071",\
               "11.91556, 11.86788, 11.78965");
        }
      }
    }
    pin (OUTB) {
      direction : output;
      function : "IQN";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : rising_edge;
        cell_rise(delay_template) {
          values("0.05172, 0.07721, 0.11912",\
               "0.04793, 0.07173, 0.11104",\
               "0.04465, 0.06693, 0.10386");
        }
        rise_transition(delay_template) {
          values("6.09258, 6.13886, 6.20987",\
               "8.47443, 8.51373, 8.57548",\
               "12.06037, 12.09355, 12.14684");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.05490, 0.08269, 0.12899",\
               "0.05013, 0.07546, 0.11767",\
               "0.04625, 0.06960, 0.10849");
        }
        fall_transition(delay_template) {
          values("5.88043, 5.81600, 5.71435",\
               "8.31090, 8.26156, 8.18053",\
               "11.93107, 11.89225, 11.82822");
        }
      }
    }
  }
  cell (BN_BUF_1) {
    area : 30.0288;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    latch (IQ, IQN) {
      enable : "phi0";
      data_in : "IN";
    }
    pin (phi0) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (phi2) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (phi3) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (IN) {
      direction : input;
      capacitance : 0.005825;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14.00000"); }
        fall_constraint (scalar) { values ("14.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21875"); }
        fall_constraint (scalar) { values ("0.21875"); }
      }
    }
    pin (INB) {
      direction : input;
      capacitance : 0.004913;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14.00000"); }
        fall_constraint (scalar) { values ("14.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21875"); }
        fall_constraint (scalar) { values ("0.21875"); }
      }
    }
    pin (OUT) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : rising_edge;
        cell_rise(delay_template) {
          values("0.06172, 0.09236, 0.14232",\
               "0.05558, 0.08347, 0.12936",\
               "0.05065, 0.07623, 0.11853");
        }
        rise_transition(delay_template) {
          values("6.15299, 6.22449, 6.33115",\
               "8.51514, 8.57311, 8.66204",\
               "12.08805, 12.13516, 12.20939");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.07065, 0.10667, 0.16655",\
               "0.06203, 0.09360, 0.14636",\
               "0.05556, 0.08391, 0.13108");
        }
        fall_transition(delay_template) {
          values("5.73696, 5.61022, 5.43127",\
               "8.22535, 8.13186, 7.98172",\
               "11.87787, 11.81028, 11.69917");
        }
      }
    }
    pin (OUTB) {
      direction : output;
      function : "IQN";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : rising_edge;
        cell_rise(delay_template) {
          values("0.06128, 0.09167, 0.14130",\
               "0.05526, 0.08300, 0.12865",\
               "0.05039, 0.07589, 0.11801");
        }
        rise_transition(delay_template) {
          values("6.14943, 6.21936, 6.32421",\
               "8.51272, 8.56974, 8.65730",\
               "12.08635, 12.13288, 12.20606");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.07158, 0.10813, 0.16902",\
               "0.06268, 0.09469, 0.14803",\
               "0.05602, 0.08470, 0.13234");
        }
        fall_transition(delay_template) {
          values("5.72795, 5.59829, 5.41514",\
               "8.22022, 8.12304, 7.97014",\
               "11.87508, 11.80544, 11.69172");
        }
      }
    }
  }
  cell (BN_BUF_2) {
    area : 30.0288;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    latch (IQ, IQN) {
      enable : "phi0";
      data_in : "IN";
    }
    pin (phi0) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (phi2) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (phi3) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (IN) {
      direction : input;
      capacitance : 0.005935;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14.00000"); }
        fall_constraint (scalar) { values ("14.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21875"); }
        fall_constraint (scalar) { values ("0.21875"); }
      }
    }
    pin (INB) {
      direction : input;
      capacitance : 0.005031;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14.00000"); }
        fall_constraint (scalar) { values ("14.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21875"); }
        fall_constraint (scalar) { values ("0.21875"); }
      }
    }
    pin (OUT) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : rising_edge;
        cell_rise(delay_template) {
          values("0.05652, 0.08446, 0.13029",\
               "0.05164, 0.07739, 0.11984",\
               "0.04758, 0.07144, 0.11094");
        }
        rise_transition(delay_template) {
          values("6.12082, 6.17895, 6.26698",\
               "8.49383, 8.54200, 8.61678",\
               "12.07379, 12.11366, 12.17711");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.06355, 0.09572, 0.14931",\
               "0.05694, 0.08573, 0.13362",\
               "0.05173, 0.07791, 0.12148");
        }
        fall_transition(delay_template) {
          values("5.80706, 5.70841, 5.56134",\
               "8.26509, 8.19190, 8.07361",\
               "11.90121, 11.84634, 11.75612");
        }
      }
    }
    pin (OUTB) {
      direction : output;
      function : "IQN";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : rising_edge;
        cell_rise(delay_template) {
          values("0.05618, 0.08397, 0.12948",\
               "0.05139, 0.07702, 0.11929",\
               "0.04739, 0.07115, 0.11051");
        }
        rise_transition(delay_template) {
          values("6.11821, 6.17542, 6.26189",\
               "8.49210, 8.53957, 8.61337",\
               "12.07260, 12.11194, 12.17459");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.06428, 0.09694, 0.15123",\
               "0.05748, 0.08660, 0.13511",\
               "0.05213, 0.07857, 0.12255");
        }
        fall_transition(delay_template) {
          values("5.80053, 5.69880, 5.54883",\
               "8.26141, 8.18587, 8.06407",\
               "11.89892, 11.84275, 11.75046");
        }
      }
    }
  }
  cell (BN_BUF_4) {
    area : 36.2848;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    latch (IQ, IQN) {
      enable : "phi0";
      data_in : "IN";
    }
    pin (phi0) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (phi2) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (phi3) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (IN) {
      direction : input;
      capacitance : 0.007328;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14.00000"); }
        fall_constraint (scalar) { values ("14.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21875"); }
        fall_constraint (scalar) { values ("0.21875"); }
      }
    }
    pin (INB) {
      direction : input;
      capacitance : 0.005689;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("14.00000"); }
        fall_constraint (scalar) { values ("14.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.21875"); }
        fall_constraint (scalar) { values ("0.21875"); }
      }
    }
    pin (OUT) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : rising_edge;
        cell_rise(delay_template) {
          values("0.06045, 0.07944, 0.11072",\
               "0.05470, 0.07204, 0.10074",\
               "0.05008, 0.06605, 0.09254");
        }
        rise_transition(delay_template) {
          values("6.11149, 6.14639, 6.20077",\
               "8.48499, 8.51337, 8.55855",\
               "12.06622, 12.08937, 12.12689");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.06692, 0.08843, 0.12418",\
               "0.05930, 0.07838, 0.11012",\
               "0.05355, 0.07078, 0.09947");
        }
        fall_transition(delay_template) {
          values("5.83723, 5.78398, 5.70057",\
               "8.28703, 8.24789, 8.18412",\
               "11.91711, 11.88768, 11.83922");
        }
      }
    }
    pin (OUTB) {
      direction : output;
      function : "IQN";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : rising_edge;
        cell_rise(delay_template) {
          values("0.05997, 0.07878, 0.10977",\
               "0.05439, 0.07161, 0.10012",\
               "0.04987, 0.06576, 0.09213");
        }
        rise_transition(delay_template) {
          values("6.10860, 6.14277, 6.19608",\
               "8.48325, 8.51113, 8.55559",\
               "12.06512, 12.08795, 12.12500");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.06810, 0.09005, 0.12653",\
               "0.06013, 0.07952, 0.11178",\
               "0.05418, 0.07164, 0.10072");
        }
        fall_transition(delay_template) {
          values("5.82907, 5.77357, 5.68704",\
               "8.28239, 8.24172, 8.17537",\
               "11.91426, 11.88388, 11.83386");
        }
      }
    }
  }
}
