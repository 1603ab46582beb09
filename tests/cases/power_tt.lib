/* ----------------------------------------------------------------------
   power_tt.lib  standing power read by the tests of char/power_check.tcl
   ---------------------------------------------------------------------- */

library (ciopadslice_tt) {
  leakage_power_unit : "1pW";
  default_cell_leakage_power : 0;
  nom_temperature : 25;
  nom_voltage : 1.20;
  cell (rx_term) {
    cell_leakage_power : 0;
  }
  cell (bias_mirror) {
    area : 827.3664;
    cell_leakage_power : 7.92e+08;
    dont_use : true;
  }
  cell (rx_cml_in) {
    area : 645.9264;
    cell_leakage_power : 9.6e+08;
    leakage_power () {
      when : "INP&!INN";
      value : 9.6e+08;
    }
    pin (OUTP) {
      timing () {
        cell_rise (rx_cml_in_delay) {
          values ("0.005, 0.006");
        }
      }
    }
  }
  cell (cml2cmos) {
    area : 362.88;
    cell_leakage_power : 5.4e+08;
  }
}
