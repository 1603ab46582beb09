// ----------------------------------------------------------------------
// rx_term.v  input termination, no logic
// ----------------------------------------------------------------------

`celldefine
module rx_term ();
endmodule
`endcelldefine
