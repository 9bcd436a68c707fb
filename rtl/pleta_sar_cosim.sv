// pleta_sar_logic as one d_cosim instance
`timescale 1ns/1ps

module pleta_sar_cosim (
    input  logic [4:0]  in_v,
    output logic [25:0] out_v,
    output logic [8:0]  trim_v
);

    logic [9:0] dn_unused;
    logic [7:0] trim;
    logic       smpb, smpt;

    // d_cosim joins the ports of each direction in declaration order and maps
    // the first node of each port to its highest bit, so the subcircuit lists
    // in_v = {CLK, RST_N, TEST, CAL, Q},
    // out_v = {SMPB_N, SMPT_N, DP[9:0], CLKC, TESTEN, DOUT[9:0], DONE, CMP} and
    // trim_v = {TRIM7_N, TRIM[6:0], TRIMH} left to right.
    // The Icarus shim of d_cosim handles at most 32 bits on a port, so the trim
    // lines take a second output port, and DN is made from DP by kit inverters.
    // ngspice solves the operating point with every bridge output low, so the
    // sampling controls and TRIM7 travel inverted: all low is then the reset
    // state, with the top plates held at VCM, no plate floating and the
    // comparator on its middle trim code.
    pleta_sar_logic logic_core (
        .CLK    (in_v[4]),
        .RST_N  (in_v[3]),
        .TEST   (in_v[2]),
        .CAL    (in_v[1]),
        .Q      (in_v[0]),
        .SMPB   (smpb),
        .SMPT   (smpt),
        .DP     (out_v[23:14]),
        .DN     (dn_unused),
        .CLKC   (out_v[13]),
        .TESTEN (out_v[12]),
        .DOUT   (out_v[11:2]),
        .DONE   (out_v[1]),
        .CMP    (out_v[0]),
        .TRIM   (trim),
        .TRIMH  (trim_v[0])
    );

    assign out_v[25] = ~smpb;
    assign out_v[24] = ~smpt;
    assign trim_v[8:1] = {~trim[7], trim[6:0]};

endmodule
