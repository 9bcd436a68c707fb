// The model with a 1.2 MHz clock, for the logic benches. The including module
// sets PERIOD_NS, COMMON_MODE and TEST_START first.

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic test = TEST_START;
    real  vinp = COMMON_MODE;
    real  vinn = COMMON_MODE;
    logic cal = 1'b0;
    logic [7:0] trim;

    logic       done, cmp;
    logic [9:0] dout;

    pleta_model dut (
        .CLK   (clk),
        .RST_N (rst_n),
        .TEST  (test),
        .CAL   (cal),
        .VINP  (vinp),
        .VINN  (vinn),
        .DOUT  (dout),
        .DONE  (done),
        .CMP   (cmp),
        .TRIM  (trim)
    );

    always #(PERIOD_NS / 2.0) clk = !clk;
