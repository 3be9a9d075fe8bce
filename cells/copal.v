// =============================================================================
// copal.v
// COPAL macro ports for a chip netlist
// =============================================================================
module copal (
    inout  vdd,
    inout  vss,
    input  in1,
    input  in2,
    input  in3,
    output out,
    input  iref,
    input  code3,
    input  code2,
    input  code1,
    input  code0,
    input  pd
);
endmodule
