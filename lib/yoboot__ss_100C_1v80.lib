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
}
