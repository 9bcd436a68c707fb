// SAR control for PLETA. A cycle counter runs through twelve CLK cycles per
// conversion: the arrays sample in cycles 11 and 0, the top plates open at the
// falling edge of cycle 0, and cycles 1 to 10 each set one trial bit and read the
// comparator at the next rising edge. A calibration holds both top plates at
// VCM and searches the comparator's trim code from the top, 16 decisions a bit,
// then tries half a step more with TRIMH, 153 cycles in all. Test mode and the
// calibration are entered only at the start of cycle 11, so a conversion always
// finishes on the mode it started in.
//
// A calibration ends with a DONE pulse at the start of cycle 11, where the mode
// can change as at the end of a conversion, so a TEST raised during a
// calibration starts test mode there. CAL is taken only after it has been seen
// low since the last calibration, reset or test mode. A CAL held high through
// any of them starts nothing, and a reset that stops a calibration does not
// restart it.

module pleta_sar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       CAL,
    input  logic       Q,
    output logic       SMPB,
    output logic       SMPT,
    output logic [9:0] DP,
    output logic [9:0] DN,
    output logic       CLKC,
    output logic       TESTEN,
    output logic [9:0] DOUT,
    output logic       DONE,
    output logic       CMP,
    output logic [7:0] TRIM,
    output logic       TRIMH
);

    localparam logic [3:0] LAST_CYCLE = 4'd11;
    localparam logic [9:0] MID_CODE = 10'd512;
    localparam logic [7:0] MID_TRIM = 8'd128;
    localparam logic [3:0] HALF_STEP = 4'd8;
    localparam logic [4:0] DECISIONS = 5'd16;
    localparam logic [4:0] MAJORITY = 5'd9;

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

    logic       cal_meta;
    logic       cal_sync;
    logic       cal_armed;
    logic       calibrating;
    logic       cal_start;
    logic       cal_finish;
    logic       cal_next;
    logic       top_hold;
    logic [3:0] cal_step;
    logic [4:0] cal_phase;
    logic [4:0] votes;
    logic       keep;
    logic [7:0] step_bit;
    logic       boundary;
    logic       search_clock;

    // Cycle and mode decode
    // The cycle counter rests at 11 through a calibration.
    assign next_cycle     = calibrating ? LAST_CYCLE :
                            (cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;
    assign conversion_end = (cycle == 4'd10);
    assign boundary       = conversion_end || cal_finish;
    assign next_testen    = boundary ? test_sync : TESTEN;
    assign trial_bit      = MID_CODE >> (cycle - 4'd1);

    assign cal_start  = boundary && !test_sync && cal_armed && cal_sync;
    assign cal_finish = calibrating && cal_step == HALF_STEP && cal_phase == DECISIONS;
    assign cal_next   = cal_start || (calibrating && !cal_finish);

    // Test mode and calibration synchronisers
    // The CAL stages reset high, so a CAL held high through reset does not
    // look low for two cycles and arm a calibration.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            test_meta <= 1'b0;
            test_sync <= 1'b0;
            cal_meta  <= 1'b1;
            cal_sync  <= 1'b1;
        end else begin
            test_meta <= TEST;
            test_sync <= test_meta;
            cal_meta  <= CAL;
            cal_sync  <= cal_meta;
        end
    end

    // CAL arms while low outside test mode and disarms when taken
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            cal_armed <= 1'b0;
        else if (cal_start || TESTEN || next_testen)
            cal_armed <= 1'b0;
        else if (!cal_sync)
            cal_armed <= 1'b1;
    end

    // Sequencer
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            cycle          <= LAST_CYCLE;
            TESTEN         <= 1'b0;
            SMPB           <= 1'b1;
            compare_enable <= 1'b0;
            CMP            <= 1'b0;
            top_hold       <= 1'b0;
        end else begin
            cycle          <= next_cycle;
            TESTEN         <= next_testen;
            SMPB           <= !next_testen && !cal_next
                              && (next_cycle == LAST_CYCLE || next_cycle == 4'd0);
            compare_enable <= next_testen || cal_next
                              || (next_cycle != LAST_CYCLE && next_cycle != 4'd0);
            CMP            <= Q;
            top_hold       <= cal_next || (calibrating && !next_testen);
        end
    end

    // Successive approximation
    // The last decision goes straight into DOUT, so the trial code can return to
    // mid-code at the same edge and stay there through sampling, test mode and
    // calibration.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            trial <= MID_CODE;
            DOUT  <= 10'd0;
            DONE  <= 1'b0;
        end else begin
            DONE <= (conversion_end && !TESTEN) || cal_finish;

            if (conversion_end || TESTEN) begin
                trial <= MID_CODE;
                if (!TESTEN)
                    DOUT <= {trial[9:1], !Q};
            end else if (cycle != LAST_CYCLE && cycle != 4'd0) begin
                trial <= (Q ? trial & ~trial_bit : trial) | (trial_bit >> 1);
            end
        end
    end

    // Trim search
    // Phase 0 of each step lets the trim lines settle and phases 1 to 16 count
    // the high decisions. Steps 0 to 7 try bits 7 to 0, step 8 the half step.
    assign keep     = (votes + {4'd0, Q}) >= MAJORITY;
    assign step_bit = MID_TRIM >> cal_step;

    // Search clock
    // The search registers change only in a calibration, so their clock is
    // gated to save their clock power in every conversion. Synthesis puts the
    // kit's clock-gating cell here, and the latch below models it.
`ifdef SYNTHESIS
    OPENROAD_CLKGATE search_gate (.CK(CLK), .E(cal_start || calibrating), .GCK(search_clock));
`else
    logic search_enable;

    always_latch
        if (!CLK)
            search_enable = cal_start || calibrating;

    assign search_clock = CLK && search_enable;
`endif

    always_ff @(posedge search_clock or negedge RST_N) begin
        if (!RST_N) begin
            calibrating <= 1'b0;
            cal_step    <= 4'd0;
            cal_phase   <= 5'd0;
            votes       <= 5'd0;
            TRIM        <= MID_TRIM;
            TRIMH       <= 1'b0;
        end else if (cal_start) begin
            calibrating <= 1'b1;
            cal_step    <= 4'd0;
            cal_phase   <= 5'd0;
            votes       <= 5'd0;
            TRIM        <= MID_TRIM;
            TRIMH       <= 1'b0;
        end else if (calibrating) begin
            if (cal_phase != DECISIONS) begin
                cal_phase <= cal_phase + 5'd1;
                if (cal_phase != 5'd0)
                    votes <= votes + {4'd0, Q};
            end else begin
                cal_phase <= 5'd0;
                votes     <= 5'd0;
                cal_step  <= cal_step + 4'd1;
                if (cal_step == HALF_STEP) begin
                    calibrating <= 1'b0;
                    TRIMH       <= 1'b0;
                    if (keep && TRIM != 8'd255)
                        TRIM <= TRIM + 8'd1;
                end else begin
                    TRIM  <= (keep ? TRIM : TRIM & ~step_bit) | (step_bit >> 1);
                    TRIMH <= (cal_step == 4'd7);
                end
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
    // start of cycle 1 while it is high, so the AND never glitches. top_hold
    // keeps the top plates at VCM through a calibration and one cycle beyond
    // it, so it never changes at the same edge as SMPB.
    assign SMPT = (SMPB && !top_open) || top_hold;

    // Comparator clock, the gated low phase of CLK
    assign CLKC = compare_enable && !CLK;

    assign DP = trial;
    assign DN = ~trial;

endmodule
