library (yoboot__tt_025C_1v80) {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4.80000, 7.20000, 9.60000");
    index_2 ("0.00200, 0.00500, 0.01000");
  }
  /* models: tt corner; characterised by yoboot.charact.timing */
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
      capacitance : 0.004975;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("11.62500"); }
        fall_constraint (scalar) { values ("11.62500"); }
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
      capacitance : 0.002699;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.18750"); }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.004537;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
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
      capacitance : 0.001868;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.18750"); }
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
          values("0.03713, 0.05617, 0.08748",\
               "0.03365, 0.05102, 0.07976",\
               "0.03170, 0.04813, 0.07536");
        }
        rise_transition(delay_template) {
          values("4.87381, 4.91175, 4.97005",\
               "7.25537, 7.28561, 7.33346",\
               "9.64635, 9.67247, 9.71445");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.04120, 0.06272, 0.09854",\
               "0.03664, 0.05576, 0.08762",\
               "0.03423, 0.05210, 0.08185");
        }
        fall_transition(delay_template) {
          values("4.68734, 4.62384, 4.52330",\
               "7.12442, 7.08153, 7.01001",\
               "9.53941, 9.50471, 9.44733");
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
          values("0.03442, 0.05174, 0.08032",\
               "0.03180, 0.04792, 0.07463",\
               "0.03027, 0.04566, 0.07121");
        }
        rise_transition(delay_template) {
          values("4.85989, 4.89107, 4.93974",\
               "7.24742, 7.27337, 7.31479",\
               "9.64089, 9.66381, 9.70089");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.03652, 0.05537, 0.08683",\
               "0.03320, 0.05030, 0.07880",\
               "0.03138, 0.04751, 0.07440");
        }
        fall_transition(delay_template) {
          values("4.72306, 4.67957, 4.60795",\
               "7.14394, 7.11208, 7.05912",\
               "9.55329, 9.52653, 9.48221");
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
      capacitance : 0.005838;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.18750"); }
      }
    }
    pin (INB) {
      direction : input;
      capacitance : 0.004926;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.18750"); }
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
          values("0.03909, 0.05900, 0.09168",\
               "0.03522, 0.05331, 0.08320",\
               "0.03309, 0.05014, 0.07841");
        }
        rise_transition(delay_template) {
          values("4.88745, 4.93122, 4.99800",\
               "7.26457, 7.29912, 7.35341",\
               "9.65359, 9.68323, 9.73067");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.04422, 0.06728, 0.10564",\
               "0.03891, 0.05916, 0.09289",\
               "0.03616, 0.05497, 0.08629");
        }
        fall_transition(delay_template) {
          values("4.65279, 4.57115, 4.44729",\
               "7.10634, 7.05321, 6.96452",\
               "9.52668, 9.48499, 9.41578");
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
          values("0.03882, 0.05859, 0.09104",\
               "0.03502, 0.05303, 0.08277",\
               "0.03294, 0.04991, 0.07807");
        }
        rise_transition(delay_template) {
          values("4.88521, 4.92805, 4.99349",\
               "7.26319, 7.29719, 7.35059",\
               "9.65260, 9.68174, 9.72852");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.04474, 0.06813, 0.10706",\
               "0.03929, 0.05977, 0.09386",\
               "0.03647, 0.05547, 0.08712");
        }
        fall_transition(delay_template) {
          values("4.64774, 4.56305, 4.43598",\
               "7.10371, 7.04896, 6.95783",\
               "9.52490, 9.48226, 9.41128");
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
      capacitance : 0.005949;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.18750"); }
      }
    }
    pin (INB) {
      direction : input;
      capacitance : 0.005045;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.18750"); }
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
          values("0.03700, 0.05572, 0.08656",\
               "0.03370, 0.05088, 0.07931",\
               "0.03185, 0.04813, 0.07514");
        }
        rise_transition(delay_template) {
          values("4.87528, 4.91342, 4.97232",\
               "7.25729, 7.28806, 7.33682",\
               "9.64831, 9.67508, 9.71806");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.04139, 0.06276, 0.09845",\
               "0.03697, 0.05603, 0.08781",\
               "0.03460, 0.05245, 0.08217");
        }
        fall_transition(delay_template) {
          values("4.68063, 4.61379, 4.50784",\
               "7.11958, 7.07428, 6.99851",\
               "9.53540, 9.49881, 9.43820");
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
          values("0.03677, 0.05538, 0.08603",\
               "0.03355, 0.05066, 0.07896",\
               "0.03172, 0.04795, 0.07486");
        }
        rise_transition(delay_template) {
          values("4.87354, 4.91099, 4.96884",\
               "7.25622, 7.28656, 7.33456",\
               "9.64752, 9.67392, 9.71638");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.04185, 0.06349, 0.09969",\
               "0.03730, 0.05659, 0.08869",\
               "0.03489, 0.05291, 0.08293");
        }
        fall_transition(delay_template) {
          values("4.67629, 4.60763, 4.49822",\
               "7.11736, 7.07067, 6.99308",\
               "9.53383, 9.49633, 9.43426");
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
      capacitance : 0.007340;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.18750"); }
      }
    }
    pin (INB) {
      direction : input;
      capacitance : 0.005702;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.00000"); }
        fall_constraint (scalar) { values ("12.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.18750"); }
        fall_constraint (scalar) { values ("0.18750"); }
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
          values("0.03904, 0.05163, 0.07244",\
               "0.03523, 0.04668, 0.06567",\
               "0.03315, 0.04396, 0.06192");
        }
        rise_transition(delay_template) {
          values("4.86702, 4.88921, 4.92430",\
               "7.25010, 7.26765, 7.29598",\
               "9.64204, 9.65716, 9.68183");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.04297, 0.05711, 0.08066",\
               "0.03797, 0.05047, 0.07128",\
               "0.03541, 0.04705, 0.06645");
        }
        fall_transition(delay_template) {
          values("4.70383, 4.66994, 4.61477",\
               "7.13504, 7.11167, 7.07307",\
               "9.54766, 9.52863, 9.49710");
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
          values("0.03875, 0.05122, 0.07183",\
               "0.03505, 0.04643, 0.06530",\
               "0.03302, 0.04378, 0.06166");
        }
        rise_transition(delay_template) {
          values("4.86519, 4.88687, 4.92124",\
               "7.24908, 7.26632, 7.29420",\
               "9.64132, 9.65624, 9.68057");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.04373, 0.05816, 0.08222",\
               "0.03850, 0.05120, 0.07234",\
               "0.03584, 0.04764, 0.06731");
        }
        fall_transition(delay_template) {
          values("4.69861, 4.66300, 4.60510",\
               "7.13235, 7.10806, 7.06786",\
               "9.54584, 9.52615, 9.49356");
        }
      }
    }
  }
}
