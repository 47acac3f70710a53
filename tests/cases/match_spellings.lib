/* Named classes spelled with '&', '*' and juxtaposition, for the matching tests */
library (match_spellings) {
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

  cell (amp_nand2_1) {
    area : 3.75;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
    }
  }

  cell (amp_nand4_1) {
    area : 6.25;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C&D)";
    }
  }

  cell (amp_a21oi_1) {
    area : 5;
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
    }
  }

  cell (amp_mux2_1) {
    area : 11.25;
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
    }
  }

  cell (amp_edfxtp_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&DE)|(IQ&!DE)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (DE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  cell (star_nand2_1) {
    area : 3.75;
    pin (X1) {
      direction : input;
    }
    pin (X2) {
      direction : input;
    }
    pin (Z) {
      direction : output;
      function : "!(X1*X2)";
    }
  }

  cell (star_nand4_1) {
    area : 6.25;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B*C*D)";
    }
  }

  cell (star_a21oi_1) {
    area : 5;
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+B1)";
    }
  }

  cell (star_mux2_1) {
    area : 11.25;
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(A0*!S)+(A1*S)";
    }
  }

  cell (star_edfxtp_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D*DE)+(IQ*!DE)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (DE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }

  cell (juxt_nand2_1) {
    area : 3.75;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A B)";
    }
  }

  cell (juxt_nand4_1) {
    area : 6.25;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A B C D)";
    }
  }

  cell (juxt_a21oi_1) {
    area : 5;
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B1) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!(A1 A2+B1)";
    }
  }

  cell (juxt_mux2_1) {
    area : 11.25;
    pin (A0) {
      direction : input;
    }
    pin (A1) {
      direction : input;
    }
    pin (S) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A0 S'+A1 S";
    }
  }

  cell (juxt_edfxtp_1) {
    area : 20;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D DE+IQ DE'";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (DE) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
  }
}
