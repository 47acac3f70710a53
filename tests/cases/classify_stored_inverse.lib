/* Flip-flops and latches stored as the inverse of their data, and their twins stored directly */
library (classify_stored_inverse) {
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

  /* QN shows !D after the clock, as in direct_d_1 */
  cell (inverse_d_1) {
    area : 20;
    ff (IQN, IQ) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  cell (direct_d_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  /* Clear drives IQN low and IQ high, so QN is low while RESET_B is low. That is the preset
     of direct_preset_1, not the clear of direct_clear_1. */
  cell (inverse_clear_1) {
    area : 20;
    ff (IQN, IQ) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  cell (direct_preset_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      preset : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  cell (direct_clear_1) {
    area : 20;
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  /* RESET_B low sets Q, SET_B low clears it, and both low leave Q high and QN low, as the
     preset, clear and exchanged values of direct_both_1 do. */
  cell (inverse_both_1) {
    area : 20;
    ff (IQN, IQ) {
      clear : "!RESET_B";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
      clocked_on : "CLK";
      next_state : "!D";
      preset : "!SET_B";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (SET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  cell (direct_both_1) {
    area : 20;
    ff (IQ, IQN) {
      clear : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
      clocked_on : "CLK";
      next_state : "D";
      preset : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (SET_B) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  /* IQN | !SD is !(IQ & SD), the second clock's next state of direct_also_1 seen from IQN */
  cell (inverse_also_1) {
    area : 20;
    ff (IQN, IQ) {
      clocked_on : "CLK";
      clocked_on_also : "SCK";
      next_state : "!D";
      next_state_also : "IQN | !SD";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (SCK) {
      direction : input;
    }
    pin (SD) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  cell (direct_also_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "SCK";
      next_state : "D";
      next_state_also : "IQ & SD";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (SCK) {
      direction : input;
    }
    pin (SD) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  cell (inverse_tristate_1) {
    area : 20;
    ff (IQN, IQ) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (OE_B) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      three_state : "OE_B";
    }
  }

  cell (direct_tristate_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (OE_B) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      three_state : "OE_B";
    }
  }

  cell (inverse_latch_1) {
    area : 20;
    latch (IQN, IQ) {
      data_in : "!D";
      enable : "GATE";
    }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  cell (direct_latch_1) {
    area : 20;
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      direction : input;
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }

  /* Q shows D after the clock, so it never stands for a QN that shows !D */
  cell (inverse_q_1) {
    area : 20;
    ff (IQN, IQ) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  cell (direct_q_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  /* Q shows !D after the clock, as QN of direct_d_1 does */
  cell (flipped_q_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "!D";
    }
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
