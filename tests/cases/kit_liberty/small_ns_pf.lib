/* ----------------------------------------------------------------------
   small_ns_pf.lib  reader test library in ns and pF
   ---------------------------------------------------------------------- */
library (small_ns_pf) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.20;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010, 0.030");
    index_2 ("0.002, 0.006");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.010, 0.030");
    index_2 ("0.002, 0.006");
  }
  cell (rise_slow) {
    cell_leakage_power : 100;
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ("0.010, 0.030", \
                  "0.020, 0.060");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.010, 0.030");
          index_2 ("0.002, 0.006");
          values ("0.012, 0.024", \
                  "0.016, 0.040");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.004, 0.006", "0.008, 0.010");
        }
        fall_power (energy_2x2) {
          values ("0.002, 0.002", "0.004, 0.006");
        }
      }
    }
  }
  cell (fall_slow) {
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.012, 0.024", "0.016, 0.040");
        }
        cell_fall (delay_2x2) {
          values ("0.010, 0.030", "0.020, 0.060");
        }
      }
    }
  }
  cell (two_arcs) {
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (X) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.010, 0.030", "0.020, 0.060");
        }
        cell_fall (delay_2x2) {
          values ("0.012, 0.024", "0.016, 0.040");
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.008, 0.020", "0.010, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.020, 0.040", "0.030, 0.050");
        }
      }
    }
  }
  cell (two_arcs_swapped) {
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (X) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay_2x2) {
          values ("0.008, 0.020", "0.010, 0.030");
        }
        cell_fall (delay_2x2) {
          values ("0.020, 0.040", "0.030, 0.050");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) {
          values ("0.010, 0.030", "0.020, 0.060");
        }
        cell_fall (delay_2x2) {
          values ("0.012, 0.024", "0.016, 0.040");
        }
      }
    }
  }
}
