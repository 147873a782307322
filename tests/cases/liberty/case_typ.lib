/* A small Liberty library written by hand for tests/test_verilog.py: 3 x 3 tables whose
   middle entries (index_1[1], index_2[1]) differ between rise and fall, a table that takes
   its index_2 from its template, a `when` arc and a three-state output. Only cell_rise and
   cell_fall, which the Verilog generator reads; not characterised, not for OpenSTA. */
library (case_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.002, 0.02, 0.1");
  }
  cell (case_ebufn) {
    area : 14.5152;
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.003;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1");
          values ("0.061, 0.102, 0.251", "0.072, 0.113, 0.262", "0.121, 0.162, 0.311");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.051, 0.083, 0.203", \
                  "0.060, 0.094, 0.212", \
                  "0.101, 0.135, 0.253");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1");
          values ("0.081, 0.122, 0.271", "0.092, 0.133, 0.282", "0.141, 0.182, 0.331");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1");
          values ("0.071, 0.104, 0.223", "0.080, 0.115, 0.232", "0.121, 0.156, 0.273");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1");
          values ("0.041, 0.042, 0.045", "0.047, 0.048, 0.051", "0.071, 0.072, 0.075");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.02, 0.1");
          values ("0.036, 0.037, 0.040", "0.043, 0.044, 0.047", "0.066, 0.067, 0.070");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.004;
    }
  }
  cell (case_mux2) {
    area : 14.5152;
    pin (X) {
      direction : output;
      function : "(!S&A0)|(S&A1)";
      timing () {
        related_pin : "A0 A1";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.05, 0.09, 0.24", "0.06, 0.10, 0.25", "0.11, 0.15, 0.30");
        }
        cell_fall (delay_3x3) {
          values ("0.04, 0.07, 0.19", "0.05, 0.08, 0.20", "0.09, 0.12, 0.24");
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A0&!A1";
        cell_rise (delay_3x3) {
          values ("0.07, 0.11, 0.26", "0.08, 0.124, 0.27", "0.13, 0.17, 0.32");
        }
        cell_fall (delay_3x3) {
          values ("0.06, 0.09, 0.21", "0.07, 0.097, 0.22", "0.11, 0.14, 0.26");
        }
      }
    }
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.003;
    }
  }
}
