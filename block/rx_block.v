// ----------------------------------------------------------------------
// rx_block.v  routed block of the receiver slice rows
// ----------------------------------------------------------------------

// VDD, VSS, VCM and VBN join by abutment and are tied by the flow, so no
// instance lists them. The flow puts endcap_left_N and endcap_right_N at
// the ends of row N and makes one row for each pair.
module rx_block (
    input  inp0,
    input  inn0,
    input  inp1,
    input  inn1,
    input  inp2,
    input  inn2,
    input  inp3,
    input  inn3
);

    // row ends
    rx_endcap endcap_left_0  ();
    rx_endcap endcap_right_0 ();
    rx_endcap endcap_left_1  ();
    rx_endcap endcap_right_1 ();

    // terminations
    rx_term   term_0 (.INP(inp0), .INN(inn0));
    rx_term   term_1 (.INP(inp1), .INN(inn1));
    rx_term   term_2 (.INP(inp2), .INN(inn2));
    rx_term   term_3 (.INP(inp3), .INN(inn3));

endmodule
