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
}
