/* Three-state, latch, flip-flop and statetable cells for the classification tests */
library (classify_groups) {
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

  cell (group_einvp_1) {
    area : 5;
    pin (A) {
      direction : input;
    }
    pin (TE) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "!TE";
    }
  }

  cell (group_einvn_1) {
    area : 5;
    pin (A) {
      direction : input;
    }
    pin (TE_B) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "TE_B";
    }
  }

  cell (group_dlrtn_1) {
    area : 15;
    latch (IQ, IQ_N) {
      clear : "!RESET_B";
      data_in : "D";
      enable : "!GATE_N";
    }
    pin (D) {
      direction : input;
    }
    pin (GATE_N) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  cell (group_dfbbn_1) {
    area : 30;
    ff (IQ, IQ_N) {
      clear : "!RESET_B";
      clear_preset_var1 : "L";
      clear_preset_var2 : "H";
      clocked_on : "!CLK_N";
      next_state : "D";
      preset : "SET";
    }
    pin (CLK_N) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (SET) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQ_N";
    }
  }

  cell (group_dlclkp_1) {
    area : 17.5;
    statetable ("CLK GATE", "M0") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N";
    }
    pin (CLK) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    pin (M0) {
      direction : internal;
      internal_node : "M0";
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK M0";
    }
  }
}
