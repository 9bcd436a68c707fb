// SAR control for PLETA. A cycle counter runs through twelve CLK cycles per
// conversion: the arrays sample in cycles 11 and 0, the top plates open at the
// falling edge of cycle 0, and cycles 1 to 10 each set one trial bit and read the
// comparator at the next rising edge. Test mode is entered and left only at the
// start of cycle 11, so a conversion always finishes on the mode it started in.

module pleta_sar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       Q,
    output logic       SMPB,
    output logic       SMPT,
    output logic [9:0] DP,
    output logic [9:0] DN,
    output logic       CLKC,
    output logic       TESTEN,
    output logic [9:0] DOUT,
    output logic       DONE,
    output logic       CMP
);

    localparam logic [3:0] LAST_CYCLE = 4'd11;
    localparam logic [9:0] MID_CODE = 10'd512;

    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       test_meta;
    logic       test_sync;
    logic       next_testen;
    logic       conversion_end;
    logic       compare_enable;
    logic       top_open;
    logic [9:0] trial;
    logic [9:0] trial_bit;

    // Cycle and mode decode
    assign next_cycle     = (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
    assign conversion_end = (cycle == 4'd10);
    assign next_testen    = conversion_end ? test_sync : TESTEN;
    assign trial_bit      = MID_CODE >> (cycle - 4'd1);

    // Test mode synchroniser
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
        end else begin
            test_meta <= TEST;
            test_sync <= test_meta;
        end
    end

    // Sequencer
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cycle          <= LAST_CYCLE;
            TESTEN         <= 1'b0;
            SMPB           <= 1'b1;
            compare_enable <= 1'b0;
            CMP            <= 1'b0;
        end else begin
            cycle          <= next_cycle;
            TESTEN         <= next_testen;
            SMPB           <= !next_testen && (next_cycle == LAST_CYCLE || next_cycle == 4'd0);
            compare_enable <= next_testen || (next_cycle != LAST_CYCLE && next_cycle != 4'd0);
            CMP            <= Q;
        end
    end

    // Successive approximation
    // The last decision goes straight into DOUT, so the trial code can return to
    // mid-code at the same edge and stay there through sampling and test mode.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            trial <= MID_CODE;
            DOUT  <= 10'd0;
            DONE  <= 1'b0;
        end else begin
            DONE <= conversion_end && !TESTEN;

            if (conversion_end || TESTEN) begin
                trial <= MID_CODE;
                if (!TESTEN)
                    DOUT <= {trial[9:1], !Q};
            end else if (cycle != LAST_CYCLE && cycle != 4'd0) begin
                trial <= (Q ? trial & ~trial_bit : trial) | (trial_bit >> 1);
            end
        end
    end

    // Top plates open at the falling edge of cycle 0
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            top_open <= 1'b0;
        else
            top_open <= (cycle == 4'd0);
    end

    // SMPB rises at the start of cycle 11 while top_open is low and falls at the
    // start of cycle 1 while it is high, so the AND never glitches.
    assign SMPT = SMPB && !top_open;

    // Comparator clock, the gated low phase of CLK
    assign CLKC = compare_enable && !CLK;

    assign DP = trial;
    assign DN = ~trial;

endmodule
