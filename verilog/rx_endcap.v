// ----------------------------------------------------------------------
// rx_endcap.v  row end cap, no logic
// ----------------------------------------------------------------------

`celldefine
module rx_endcap ();
endmodule
`endcelldefine
