// pleta_sar_logic as one d_cosim instance
`timescale 1ns/1ps

module pleta_sar_cosim (
    input  logic [3:0]  in_v,
    output logic [25:0] out_v
);

    logic [9:0] dn_unused;
    logic       smpb, smpt;

    // d_cosim maps the first node of each vector to its highest bit, so the
    // subcircuit lists in_v = {CLK, RST_N, TEST, Q} and
    // out_v = {SMPB_N, SMPT_N, DP[9:0], CLKC, TESTEN, DOUT[9:0], DONE, CMP} left to right.
    // ngspice solves the operating point with every bridge output low, so the
    // sampling controls travel inverted: all low is then the reset state, with
    // the top plates held at VCM and no plate floating.
    // DN is made from DP by kit inverters, because the Icarus shim of d_cosim
    // handles at most 32 bits on a port and all outputs would need 36.
    pleta_sar_logic logic_core (
        .CLK    (in_v[3]),
        .RST_N  (in_v[2]),
        .TEST   (in_v[1]),
        .Q      (in_v[0]),
        .SMPB   (smpb),
        .SMPT   (smpt),
        .DP     (out_v[23:14]),
        .DN     (dn_unused),
        .CLKC   (out_v[13]),
        .TESTEN (out_v[12]),
        .DOUT   (out_v[11:2]),
        .DONE   (out_v[1]),
        .CMP    (out_v[0])
    );

    assign out_v[25] = ~smpb;
    assign out_v[24] = ~smpt;

endmodule
