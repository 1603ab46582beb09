/* ----------------------------------------------------------------------
   small_ps_ff.lib  reader test library in ps and fF
   ---------------------------------------------------------------------- */
library (small_ps_ff) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  nom_voltage : 1.20;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30");
    index_2 ("2, 6");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 30");
    index_2 ("2, 6");
  }
  cell (rise_slow) {
    cell_leakage_power : 0.1;
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("10, 30", \
                  "20, 60");
        }
        cell_fall (delay_2x2) {
          index_1 ("10, 30");
          index_2 ("2, 6");
          values ("12, 24", \
                  "16, 40");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("4, 6", "8, 10");
        }
        fall_power (energy_2x2) {
          values ("2, 2", "4, 6");
        }
      }
    }
  }
  cell (fall_slow) {
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("12, 24", "16, 40");
        }
        cell_fall (delay_2x2) {
          values ("10, 30", "20, 60");
        }
      }
    }
  }
  cell (two_arcs) {
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (B) {
      direction : input;
      capacitance : 2.5;
    }
    pin (X) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) {
          values ("10, 30", "20, 60");
        }
        cell_fall (delay_2x2) {
          values ("12, 24", "16, 40");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_2x2) {
          values ("8, 20", "10, 30");
        }
        cell_fall (delay_2x2) {
          values ("20, 40", "30, 50");
        }
      }
    }
  }
  cell (two_arcs_swapped) {
    pin (A) {
      direction : input;
      capacitance : 2.5;
    }
    pin (B) {
      direction : input;
      capacitance : 2.5;
    }
    pin (X) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_2x2) {
          values ("8, 20", "10, 30");
        }
        cell_fall (delay_2x2) {
          values ("20, 40", "30, 50");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) {
          values ("10, 30", "20, 60");
        }
        cell_fall (delay_2x2) {
          values ("12, 24", "16, 40");
        }
      }
    }
  }
}
