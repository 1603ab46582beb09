/* ----------------------------------------------------------------------
   power_ss.lib  standing power read by the tests of char/power_check.tcl
   ---------------------------------------------------------------------- */

library (ciopadslice_ss) {
  leakage_power_unit : "1pW";
  default_cell_leakage_power : 0;
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (rx_term) {
    cell_leakage_power : 0;
  }
  cell (bias_mirror) {
    area : 827.3664;
    cell_leakage_power : 6.912e+08;
    dont_use : true;
  }
  cell (rx_cml_in) {
    area : 645.9264;
    cell_leakage_power : 8.1e+08;
    leakage_power () {
      when : "INP&!INN";
      value : 8.1e+08;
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
    cell_leakage_power : 4.32e+08;
  }
}
