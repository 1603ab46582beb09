/* ----------------------------------------------------------------------
   unclosed.lib  reader test library whose cell group is not closed
   ---------------------------------------------------------------------- */
library (unclosed) {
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
  cell (rise_slow) {
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (X) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.010, 0.030", \
                  "0.020, 0.060");
        }
        cell_fall (delay_2x2) {
          values ("0.012, 0.024", "0.016, 0.040");
        }
      }
    }
  }
