/* One a21oi-like cell whose B1 arc has a fast and a slow when group, and an inverter whose delay follows its
   input slew, made-up tables in ns and pF */
library (paths_when) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }

  lu_table_template (slew_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.01");
  }

  cell (test_inv) {
    area : 2;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slew_2x2) {
          values ("0.01, 0.02", \
                  "1.01, 1.02");
        }
        rise_transition (slew_2x2) {
          values ("0.01, 0.02", \
                  "0.03, 0.04");
        }
        cell_fall (slew_2x2) {
          values ("0.01, 0.02", \
                  "1.01, 1.02");
        }
        fall_transition (slew_2x2) {
          values ("0.01, 0.02", \
                  "0.03, 0.04");
        }
      }
    }
  }

  cell (test_a21oi) {
    area : 5;
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";

      /* Fast state */
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "A1 == 1'b1 && A2 == 1'b0";
        cell_rise (delay_2x2) {
          values ("0.018, 0.036", \
                  "0.045, 0.072");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.03", \
                  "0.04, 0.05");
        }
        cell_fall (delay_2x2) {
          values ("0.027, 0.045", \
                  "0.054, 0.09");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.03", \
                  "0.04, 0.05");
        }
      }

      /* Slow state */
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1&A2";
        sdf_cond : "A1 == 1'b0 && A2 == 1'b1";
        cell_rise (delay_2x2) {
          values ("0.18, 0.36", \
                  "0.45, 0.72");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.3", \
                  "0.4, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.36, 0.54", \
                  "0.63, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.3", \
                  "0.4, 0.5");
        }
      }

      /* Default group, equal to the slow state */
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.18, 0.36", \
                  "0.45, 0.72");
        }
        rise_transition (delay_2x2) {
          values ("0.2, 0.3", \
                  "0.4, 0.5");
        }
        cell_fall (delay_2x2) {
          values ("0.36, 0.54", \
                  "0.63, 0.9");
        }
        fall_transition (delay_2x2) {
          values ("0.2, 0.3", \
                  "0.4, 0.5");
        }
      }
    }
  }
}
