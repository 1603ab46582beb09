/* ----------------------------------------------------------------------
   load_first.lib  reader test library with the load as variable_1
   ---------------------------------------------------------------------- */
library (load_first) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  nom_voltage : 1.20;
  lu_table_template (delay_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.002, 0.006");
    index_2 ("0.010, 0.030");
  }
  power_lut_template (energy_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("0.002, 0.006");
    index_2 ("0.010, 0.030");
  }
  cell (rise_slow) {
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
          values ("0.010, 0.020", \
                  "0.030, 0.060");
        }
        cell_fall (delay_2x2) {
          values ("0.012, 0.016", \
                  "0.024, 0.040");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.004, 0.008", "0.006, 0.010");
        }
        fall_power (energy_2x2) {
          values ("0.002, 0.004", "0.002, 0.006");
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
          values ("0.012, 0.016", "0.024, 0.040");
        }
        cell_fall (delay_2x2) {
          values ("0.010, 0.020", "0.030, 0.060");
        }
      }
    }
  }
}
