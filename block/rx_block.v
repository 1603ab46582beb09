// ----------------------------------------------------------------------
// rx_block.v  routed block of the receiver slice rows
// ----------------------------------------------------------------------

// VDD, VSS, VCM and VBN join by abutment and are tied by the flow, so no
// instance lists them. The flow makes one row for each endcap_left_N and
// endcap_right_N pair, puts the N-th bias_mirror in row N and takes the
// cells whose names end in _K as slice K.
module rx_block (
    input  inp0,
    input  inn0,
    input  inp1,
    input  inn1,
    input  inp2,
    input  inn2,
    input  inp3,
    input  inn3,
    input  iref0,
    input  iref1,
    output outp0,
    output outn0,
    output outp1,
    output outn1,
    output outp2,
    output outn2,
    output outp3,
    output outn3,
    output y0,
    output y1,
    output y2,
    output y3
);

    // row ends
    rx_endcap   endcap_left_0  ();
    rx_endcap   endcap_right_0 ();
    rx_endcap   endcap_left_1  ();
    rx_endcap   endcap_right_1 ();

    // bias
    bias_mirror bias_0 (.IREF(iref0));
    bias_mirror bias_1 (.IREF(iref1));

    // slices
    rx_term     term_0 (.INP(inp0), .INN(inn0));
    rx_cml_in   cml_0  (.INP(inp0), .INN(inn0), .OUTP(outp0), .OUTN(outn0));
    cml2cmos    cmos_0 (.INP(outp0), .INN(outn0), .Y(y0));

    rx_term     term_1 (.INP(inp1), .INN(inn1));
    rx_cml_in   cml_1  (.INP(inp1), .INN(inn1), .OUTP(outp1), .OUTN(outn1));
    cml2cmos    cmos_1 (.INP(outp1), .INN(outn1), .Y(y1));

    rx_term     term_2 (.INP(inp2), .INN(inn2));
    rx_cml_in   cml_2  (.INP(inp2), .INN(inn2), .OUTP(outp2), .OUTN(outn2));
    cml2cmos    cmos_2 (.INP(outp2), .INN(outn2), .Y(y2));

    rx_term     term_3 (.INP(inp3), .INN(inn3));
    rx_cml_in   cml_3  (.INP(inp3), .INN(inn3), .OUTP(outp3), .OUTN(outn3));
    cml2cmos    cmos_3 (.INP(outp3), .INN(outn3), .Y(y3));

endmodule
