// Self-checking bench of the conversion control around the ideal model
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD_NS = 1000.0 / 1.2;
    localparam real VREF = 1.0;
    localparam real COMMON_MODE = VREF / 2.0;
    localparam real LSB_V = 2.0 * VREF / 1024.0;
    localparam real SETTLE_NS = 5.0;
    localparam integer WATCHDOG_CYCLES = 2000;

    localparam logic TEST_START = 1'b0;
    `include "model_harness.svh"

    real vd = 0.0;

    // Logic outputs inside the model
    logic       smpb, smpt, clkc, testen, q;
    logic [9:0] dp, dn;
    logic [35:0] outputs;

    assign smpb = dut.smpb;
    assign smpt = dut.smpt;
    assign clkc = dut.clkc;
    assign testen = dut.testen;
    assign q = dut.q;
    assign dp = dut.dp;
    assign dn = dut.dn;

    // Icarus 13 reports $isunknown of a concatenation as 1, so we test a vector
    assign outputs = {smpb, smpt, dp, dn, clkc, testen, dout, done, cmp};

    // Bookkeeping
    integer checks = 0;
    integer failures = 0;
    integer cycle = 11;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %0t cycle %0d: %s", $realtime, cycle, what);
        end
    endtask

    task automatic set_input(input real volts);
        vd = volts;
        vinp = COMMON_MODE + volts / 2.0;
        vinn = COMMON_MODE - volts / 2.0;
    endtask

    // Ideal transfer of the converter
    // Trial code 512 puts the P top plate half a LSB above the N plate, so the
    // code edges lie at half-LSB points and 0 V reads 511 (the mid-code offset
    // that dc_levels removes).
    function automatic int expected_code(input real volts);
        real scaled;
        scaled = $floor(volts / LSB_V + 511.5);
        if (scaled < 0.0)
            return 0;
        if (scaled > 1023.0)
            return 1023;
        return int'(scaled);
    endfunction

    function automatic logic [9:0] expected_trial(input int code, input int cycle_number);
        int bit_index;
        bit_index = 10 - cycle_number;
        return ((code >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
    endfunction

    // Cycle reference
    // The bench counts cycles on its own, entering cycle 11 with reset.
    real    held = 0.0;
    logic   q_at_edge = 1'b0;
    logic   testen_before = 1'b0;
    logic   converting = 1'b0;
    logic   done_expected = 1'b0;
    logic   [9:0] dout_expected = 10'd0;
    real    clk_fall_time = 0.0;
    integer smpt_falls = 0;
    logic   reset_seen = 1'b0;
    real    decided_vd = 0.0;
    logic   decided_in_test = 1'b0;
    logic   decision_pending = 1'b0;

    always @(negedge smpt) held = vd;

    always @(posedge clkc) begin
        decided_vd = vd;
        decided_in_test = testen;
        decision_pending = 1'b1;
    end

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        cycle = 11;
        converting = 1'b0;
        dout_expected = 10'd0;
        decision_pending = 1'b0;
    end

    always @(posedge clk) begin
        q_at_edge = q;
        if (rst_n) begin
            cycle = (cycle == 11) ? 0 : cycle + 1;
            done_expected = (cycle == 11) && converting;
            if (done_expected)
                dout_expected = 10'(expected_code(held));
            if (cycle == 11)
                converting = 1'b0;
            if (cycle == 1)
                converting = !testen;
        end
        #(SETTLE_NS);
        if (rst_n)
            check_first_half();
    end

    always @(negedge clk) begin
        clk_fall_time = $realtime;
        #(SETTLE_NS);
        if (rst_n)
            check_second_half();
    end

    // Every output known from reset on
    always @(outputs) begin
        #0.001;
        if (reset_seen)
            check(!$isunknown(outputs), "output unknown");
    end

    // Sampling instant
    always @(negedge smpt) begin
        smpt_falls++;
        check(cycle == 0 && !clk && $realtime == clk_fall_time,
              "SMPT falls exactly at the falling CLK edge of cycle 0");
    end

    // Cycle table, first half
    task automatic check_first_half();
        check(!$isunknown(outputs), "no unknown output");
        check(testen == testen_before || cycle == 11, "TESTEN changes only at the start of cycle 11");
        testen_before = testen;
        check(clkc == 1'b0, "CLKC low in the first half");
        check(dn == ~dp, "DN is the complement of DP");
        check(cmp == q_at_edge, "CMP is Q registered");
        if (decision_pending && decided_in_test)
            check(cmp == (decided_vd > 0.0),
                  $sformatf("test-mode CMP %b at %f V", cmp, decided_vd));
        decision_pending = 1'b0;
        check(done == done_expected, $sformatf("DONE %b, expected %b", done, done_expected));
        check(dout == dout_expected, $sformatf("DOUT %0d, expected %0d", dout, dout_expected));
        if (testen) begin
            check(!smpb && !smpt, "SMPB and SMPT low in test mode");
            check(dp == 10'd512, "DP at mid-code in test mode");
        end else begin
            check(smpb == (cycle == 11 || cycle == 0), "SMPB high in cycles 11 and 0 only");
            check(smpt == (cycle == 11 || cycle == 0), "SMPT high in cycles 11 and 0 only");
            if (cycle >= 1 && cycle <= 10)
                check(dp == expected_trial(expected_code(held), cycle),
                      $sformatf("trial code %0d, expected %0d", dp,
                                expected_trial(expected_code(held), cycle)));
        end
    endtask

    // Cycle table, second half
    task automatic check_second_half();
        check(dn == ~dp, "DN is the complement of DP");
        if (testen) begin
            check(!smpb && !smpt, "SMPB and SMPT low in test mode");
            check(clkc == 1'b1, "CLKC on every cycle in test mode");
            check(dp == 10'd512, "DP at mid-code in test mode");
        end else begin
            check(smpb == (cycle == 11 || cycle == 0), "SMPB high in cycles 11 and 0 only");
            check(smpt == (cycle == 11), "SMPT low after the sampling instant");
            check(clkc == (cycle >= 1 && cycle <= 10), "CLKC in cycles 1 to 10 only");
        end
    endtask

    // Stimulus helpers
    // Step past the edge before reading the cycle count, which the checker
    // updates at the same edge.
    task automatic wait_cycle(input integer number);
        do begin
            @(posedge clk);
            #1;
        end while (cycle != number);
    endtask

    // Sets the input in cycle 11, ahead of the sampling instant in cycle 0
    task automatic convert(input real volts, input int code);
        if (cycle != 11)
            wait_cycle(11);
        #(PERIOD_NS / 8.0);
        set_input(volts);
        wait_cycle(11);
        #(2.0 * SETTLE_NS);
        check(done == 1'b1, "DONE at the end of a conversion");
        check(dout == 10'(code), $sformatf("code %0d at %f V, expected %0d", dout, volts, code));
    endtask

    // Known inputs
    // Both ends and beyond, 0 V, the code edges at +-0.5 LSB, one LSB either
    // side and a spread of levels. The expected codes are typed in, so a wrong
    // transfer function cannot hide a wrong code.
    real levels[] = '{0.0, -1.0, 1.0, -1.1, 1.1, 0.999, 0.9995, -0.999, -0.9965,
                      0.45 * LSB_V, 0.55 * LSB_V, -0.45 * LSB_V, -0.55 * LSB_V,
                      LSB_V, -LSB_V, 0.3, -0.5, 0.5, 0.123456, -0.777, 0.62};
    int codes[] = '{511, 0, 1023, 0, 1023, 1022, 1023, 0, 1,
                    511, 512, 511, 510,
                    512, 510, 665, 255, 767, 574, 113, 828};
    integer test_mode_cycles;
    integer clkc_pulses;
    integer cmp_changes;

    always @(posedge clkc) if (testen) clkc_pulses++;
    always @(cmp) if (testen) cmp_changes++;

    initial begin
        #(WATCHDOG_CYCLES * PERIOD_NS);
        $display("error: the bench did not finish in %0d cycles", WATCHDOG_CYCLES);
        $fatal(1);
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Reset
        // RST_N starts unknown so that its fall is an edge for the flops.
        #0.2;
        rst_n = 1'b0;
        #1;
        check(!$isunknown(outputs), "outputs known during reset");
        check(smpb && smpt && !clkc && !done && dout == 10'd0 && !testen,
              "reset enters cycle 11 with DOUT cleared");
        #(3.3 * PERIOD_NS);
        rst_n = 1'b1;

        // Codes across full scale
        foreach (levels[i]) begin
            check(expected_code(levels[i]) == codes[i],
                  $sformatf("transfer gives %0d at %f V, typed %0d", expected_code(levels[i]), levels[i], codes[i]));
            convert(levels[i], codes[i]);
        end
        check(smpt_falls == levels.size(),
              $sformatf("%0d sampling instants in %0d conversions", smpt_falls, levels.size()));

        // Reset in the middle of a conversion
        set_input(-0.2);
        wait_cycle(5);
        #(PERIOD_NS / 3.0);
        rst_n = 1'b0;
        #1;
        check(smpb && smpt && !clkc && !done && dout == 10'd0 && !testen,
              "asynchronous reset in cycle 5");
        #(2.0 * PERIOD_NS);
        rst_n = 1'b1;
        wait_cycle(11);
        #(2.0 * SETTLE_NS);
        check(done && dout == 10'd409, $sformatf("first conversion after reset gives %0d, expected 409", dout));

        // Test mode entered in cycle 2
        convert(0.3, 665);
        wait_cycle(2);
        #(PERIOD_NS / 3.0);
        test = 1'b1;
        do begin
            @(posedge clk);
            #(2.0 * SETTLE_NS);
            if (cycle != 11)
                check(!testen, "TESTEN low until the conversion ends");
        end while (cycle != 11);
        check(testen, "TESTEN rises at the start of cycle 11");
        check(done && dout == 10'd665, $sformatf("interrupted conversion gives %0d", dout));

        // In test mode
        // The pins change at each rising edge and the comparator reads them in
        // the second half, so CMP follows them one cycle later.
        clkc_pulses = 0;
        cmp_changes = 0;
        for (test_mode_cycles = 0; test_mode_cycles < 30; test_mode_cycles++) begin
            @(posedge clk);
            set_input((test_mode_cycles % 3 == 0) ? -0.004 : 0.004);
        end
        check(clkc_pulses == 30, $sformatf("%0d CLKC pulses in 30 test-mode cycles", clkc_pulses));
        check(cmp_changes >= 10, "CMP follows Q in test mode");
        check(dout == 10'd665, "DOUT holds in test mode");

        // Leave test mode with a new input
        set_input(-0.45);
        wait_cycle(5);
        test = 1'b0;
        wait_cycle(11);
        #(2.0 * SETTLE_NS);
        check(!testen && !done, "TESTEN falls at the start of cycle 11, no DONE");
        wait_cycle(11);
        #(2.0 * SETTLE_NS);
        check(done && dout == 10'd281,
              $sformatf("first conversion after test mode gives %0d, expected 281", dout));

        convert(0.0, 511);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
