library (yoboot__ss_100C_1v60) {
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
  nom_voltage : 1.6;
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  voltage_map (VPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VNB, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.40000, 3.60000, 4.80000, 7.20000, 9.60000");
    index_2 ("0.00200, 0.00500, 0.01000");
  }
  /* models: ss corner; characterised by yoboot.charact.timing */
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
      capacitance : 0.000642;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("8.00000"); }
        fall_constraint (scalar) { values ("8.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.12500"); }
        fall_constraint (scalar) { values ("0.12500"); }
      }
    }
    pin (INB) {
      direction : input;
      capacitance : 0.000642;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "phi0";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("8.00000"); }
        fall_constraint (scalar) { values ("8.00000"); }
      }
      timing () {
        related_pin : "phi0";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0.12500"); }
        fall_constraint (scalar) { values ("0.12500"); }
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
          values("0.18696, 0.34559, 0.61517",\
               "0.15362, 0.29076, 0.50690",\
               "0.13701, 0.26326, 0.46293",\
               "0.11997, 0.23372, 0.41619",\
               "0.11079, 0.21719, 0.38946");
        }
        rise_transition(delay_template) {
          values("2.82592, 3.37017, 4.52900",\
               "3.84746, 4.06602, 4.50731",\
               "4.99387, 5.16021, 5.42683",\
               "7.34592, 7.48013, 7.67859",\
               "9.72199, 9.84048, 10.01739");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.21965, 0.45241, 0.79357",\
               "0.16355, 0.32716, 0.62772",\
               "0.14209, 0.28097, 0.52170",\
               "0.12219, 0.24154, 0.44051",\
               "0.11207, 0.22185, 0.40389");
        }
        fall_transition(delay_template) {
          values("2.00245, 1.87626, 1.99605",\
               "3.31361, 3.11218, 2.91416",\
               "4.57758, 4.39362, 4.16243",\
               "7.04083, 6.88630, 6.66794",\
               "9.47088, 9.33831, 9.13641");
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
          values("0.18696, 0.34559, 0.61517",\
               "0.15362, 0.29076, 0.50690",\
               "0.13701, 0.26326, 0.46293",\
               "0.11997, 0.23372, 0.41619",\
               "0.11079, 0.21719, 0.38946");
        }
        rise_transition(delay_template) {
          values("2.82592, 3.37017, 4.52900",\
               "3.84746, 4.06602, 4.50731",\
               "4.99387, 5.16021, 5.42683",\
               "7.34592, 7.48013, 7.67859",\
               "9.72199, 9.84048, 10.01739");
        }
      }
      timing () {
        related_pin : "phi0";
        timing_type : falling_edge;
        cell_fall(delay_template) {
          values("0.21965, 0.45241, 0.79357",\
               "0.16355, 0.32716, 0.62772",\
               "0.14209, 0.28097, 0.52170",\
               "0.12219, 0.24154, 0.44051",\
               "0.11207, 0.22185, 0.40389");
        }
        fall_transition(delay_template) {
          values("2.00245, 1.87626, 1.99605",\
               "3.31361, 3.11218, 2.91416",\
               "4.57758, 4.39362, 4.16243",\
               "7.04083, 6.88630, 6.66794",\
               "9.47088, 9.33831, 9.13641");
        }
      }
    }
  }
}
