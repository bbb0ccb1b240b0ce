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
    index_1 ("1.20000, 2.40000, 4.80000");
    index_2 ("0.00200, 0.00500, 0.01000");
  }
  /* models: tt corner; characterised by yoboot.charact.timing */
  cell (BN_BUF_1) {
    area : 32.5312;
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
      capacitance : 0.000668;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("4.00000"); }
        fall_constraint (scalar) { values ("4.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.06250"); }
        fall_constraint (scalar) { values ("0.06250"); }
      }
    }
    pin (INB) {
      direction : input;
      capacitance : 0.000668;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("4.00000"); }
        fall_constraint (scalar) { values ("4.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.06250"); }
        fall_constraint (scalar) { values ("0.06250"); }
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
          values("0.05794, 0.11286, 0.20215",\
               "0.04838, 0.09581, 0.17330",\
               "0.04294, 0.08557, 0.15582");
        }
        rise_transition(delay_template) {
          values("1.24906, 1.29716, 1.38882",\
               "2.43261, 2.46734, 2.52148",\
               "4.82460, 4.85273, 4.89751");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.06035, 0.12226, 0.23181",\
               "0.04901, 0.09831, 0.18169",\
               "0.04315, 0.08643, 0.15867");
        }
        fall_transition(delay_template) {
          values("1.14534, 1.10074, 1.05526",\
               "2.36546, 2.32716, 2.27146",\
               "4.77482, 4.74532, 4.69692");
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
          values("0.05794, 0.11286, 0.20215",\
               "0.04838, 0.09581, 0.17330",\
               "0.04294, 0.08557, 0.15582");
        }
        rise_transition(delay_template) {
          values("1.24906, 1.29716, 1.38882",\
               "2.43261, 2.46734, 2.52148",\
               "4.82460, 4.85273, 4.89751");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.06035, 0.12226, 0.23181",\
               "0.04901, 0.09831, 0.18169",\
               "0.04315, 0.08643, 0.15867");
        }
        fall_transition(delay_template) {
          values("1.14534, 1.10074, 1.05526",\
               "2.36546, 2.32716, 2.27146",\
               "4.77482, 4.74532, 4.69692");
        }
      }
    }
  }
}
