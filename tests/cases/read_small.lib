/* Two-cell library in ns and pF for the reader tests */
library (read_small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 0.9;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.6;
  voltage_map (VDD, 0.9);
  voltage_map (VSS, 0);

  /* load on the first axis */
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.7");
    index_2 ("0.002, 0.08");
  }

  cell (small_einv) {
    area : 3.75;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (load_first) {
          index_1 ("0.003, 0.01, 0.05");
          index_2 ("0.02, 0.1, 0.4");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        rise_transition (slew_first) {
          index_1 ("0.03, 0.2, 0.9");
          index_2 ("0.001, 0.02, 0.03");
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9");
        }
        cell_fall (slew_first) {
          values ("1, 2", "3, 4");
        }
        fall_transition (scalar) {
          values ("0.5");
        }
      }
    }
  }

  cell (small_dff) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 0.0018;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
