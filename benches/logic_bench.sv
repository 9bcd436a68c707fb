// Self-checking bench of the conversion control around the ideal model
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD_NS = 1000.0 / 1.2;
    localparam real VREF = 1.0;
    localparam real COMMON_MODE = VREF / 2.0;
    localparam real LSB_V = 2.0 * VREF / 1024.0;
    localparam real SETTLE_NS = 5.0;
    localparam integer WATCHDOG_CYCLES = 4000;
    localparam integer CAL_CYCLES = 153;
    localparam integer TRIAL_CYCLES = 17;

    localparam logic TEST_START = 1'b0;
    `include "model_harness.svh"

    real vd = 0.0;

    // Logic outputs inside the model
    logic       smpb, smpt, clkc, testen, q, trimh;
    logic [9:0] dp, dn;
    logic [44:0] outputs;

    assign smpb = dut.smpb;
    assign smpt = dut.smpt;
    assign clkc = dut.clkc;
    assign testen = dut.testen;
    assign q = dut.q;
    assign dp = dut.dp;
    assign dn = dut.dn;
    assign trimh = dut.logic_core.TRIMH;

    // Icarus 13 reports $isunknown of a concatenation as 1, so we test a vector
    assign outputs = {smpb, smpt, dp, dn, clkc, testen, dout, done, cmp, trim, trimh};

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

    // Trim weights, read from the model's parameter file
    real trim_weight [8];
    real trim_half = -1.0;

    task automatic read_trim_weights();
        reg [8*512-1:0] path;
        reg [8*64-1:0]  name;
        real            value;
        integer         file;
        integer         count;
        integer         bit_index;

        for (int index = 0; index < 8; index++)
            trim_weight[index] = -1.0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "logic_bench: no +params=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_bench: cannot open %0s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                if (name == "trim_half")
                    trim_half = value;
                else if ($sscanf(name, "trim_%d", bit_index) == 1 && bit_index >= 0 && bit_index < 8)
                    trim_weight[bit_index] = value;
            end
        end
        $fclose(file);
        if (trim_half <= 0.0)
            $fatal(1, "logic_bench: no trim_half in %0s", path);
        for (int index = 0; index < 8; index++)
            if (trim_weight[index] <= 0.0)
                $fatal(1, "logic_bench: no trim_%0d in %0s", index, path);
    endtask

    // Trip point of the model's comparator at a trim code
    function automatic real trip_point(input int code, input bit half);
        real shift;
        shift = half ? trim_half : 0.0;
        for (int index = 0; index < 8; index++)
            if (code[index])
                shift += trim_weight[index];
        return dut.offset + shift - trim_weight[7];
    endfunction

    // The code whose trip point lies nearest to zero
    function automatic int ideal_trim();
        int best;
        best = 0;
        for (int code = 1; code < 256; code++)
            if ($abs(trip_point(code, 1'b0)) < $abs(trip_point(best, 1'b0)))
                best = code;
        return best;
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

    // Calibration reference
    // CAL and TEST reach the logic two rising edges late. A calibration
    // starts at a boundary (the start of cycle 11 after a conversion or a
    // calibration) with CAL high, no test mode coming, and CAL seen low since
    // the last calibration, reset or test mode.
    logic [1:0] cal_seen = 2'b00;
    logic [1:0] test_seen = 2'b00;
    logic   cal_armed = 1'b0;
    logic   calibrating = 1'b0;
    logic   cal_finished = 1'b0;
    integer cal_cycle = 0;
    integer votes = 0;
    integer calibrations = 0;
    integer cal_starts = 0;
    logic [7:0] trim_expected = 8'd128;
    logic   trimh_expected = 1'b0;
    real    cal_end_time = -1.0;

    task automatic calibration_edge();
        logic cal_sync, test_sync, boundary, start, keep;
        int   step, phase;
        logic [7:0] step_bit;

        cal_sync = cal_seen[1];
        test_sync = test_seen[1];
        cal_seen = {cal_seen[0], cal};
        test_seen = {test_seen[0], test};
        cal_finished = calibrating && cal_cycle == CAL_CYCLES - 1;
        boundary = cycle == 10 || cal_finished;
        start = boundary && !test_sync && cal_armed && cal_sync;

        if (start || testen || (boundary && test_sync))
            cal_armed = 1'b0;
        else if (!cal_sync)
            cal_armed = 1'b1;

        if (calibrating) begin
            step = cal_cycle / TRIAL_CYCLES;
            phase = cal_cycle % TRIAL_CYCLES;
            if (phase != 0)
                votes += q_at_edge;
            if (phase == TRIAL_CYCLES - 1) begin
                keep = votes >= 9;
                votes = 0;
                if (step == 8) begin
                    if (keep && trim_expected != 8'd255)
                        trim_expected++;
                    trimh_expected = 1'b0;
                end else begin
                    step_bit = 8'd128 >> step;
                    trim_expected = (keep ? trim_expected : trim_expected & ~step_bit) | (step_bit >> 1);
                    trimh_expected = step == 7;
                end
            end
            cal_cycle++;
            if (cal_finished) begin
                calibrating = 1'b0;
                calibrations++;
                cal_end_time = $realtime;
            end
        end

        if (start) begin
            calibrating = 1'b1;
            cal_starts++;
            cal_cycle = 0;
            votes = 0;
            trim_expected = 8'd128;
            trimh_expected = 1'b0;
        end
    endtask

    // The comparator's trip point adds to the input, so a conversion reads
    // the held input plus the trip point of the trim code in use.
    real held_trip = 0.0;

    always @(negedge smpt) begin
        held = vd;
        held_trip = trip_point(trim_expected, trimh_expected);
    end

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
        cal_seen = 2'b11;
        test_seen = 2'b00;
        cal_armed = 1'b0;
        calibrating = 1'b0;
        trim_expected = 8'd128;
        trimh_expected = 1'b0;
    end

    // The cycle count rests at 11 through a calibration
    always @(posedge clk) begin
        logic was_calibrating;
        q_at_edge = q;
        if (rst_n) begin
            was_calibrating = calibrating;
            calibration_edge();
            if (!was_calibrating)
                cycle = (cycle == 11) ? 0 : cycle + 1;
            done_expected = ((cycle == 11) && converting) || cal_finished;
            if ((cycle == 11) && converting)
                dout_expected = 10'(expected_code(held + held_trip));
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
    // A calibration that ends in test mode lets SMPT fall at its last edge.
    always @(negedge smpt) begin
        if ($realtime == cal_end_time) begin
            #0.001;
            check(testen, "SMPT falls at the end of a calibration only into test mode");
        end else begin
            smpt_falls++;
            check(cycle == 0 && !clk && $realtime == clk_fall_time,
                  "SMPT falls exactly at the falling CLK edge of cycle 0");
        end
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
            check(cmp == (decided_vd > trip_point(trim_expected, 1'b0)),
                  $sformatf("test-mode CMP %b at %f V", cmp, decided_vd));
        decision_pending = 1'b0;
        check(done == done_expected, $sformatf("DONE %b, expected %b", done, done_expected));
        check(dout == dout_expected, $sformatf("DOUT %0d, expected %0d", dout, dout_expected));
        check(trim == trim_expected, $sformatf("TRIM %0d, expected %0d", trim, trim_expected));
        check(trimh == trimh_expected, $sformatf("TRIMH %b, expected %b", trimh, trimh_expected));
        if (calibrating) begin
            check(!smpb && smpt && !testen, "SMPB low, SMPT high and TESTEN low in a calibration");
            check(dp == 10'd512, "DP at mid-code in a calibration");
        end else if (testen) begin
            check(!smpb && !smpt, "SMPB and SMPT low in test mode");
            check(dp == 10'd512, "DP at mid-code in test mode");
        end else begin
            check(smpb == (cycle == 11 || cycle == 0), "SMPB high in cycles 11 and 0 only");
            check(smpt == (cycle == 11 || cycle == 0), "SMPT high in cycles 11 and 0 only");
            if (cycle >= 1 && cycle <= 10)
                check(dp == expected_trial(expected_code(held + held_trip), cycle),
                      $sformatf("trial code %0d, expected %0d", dp,
                                expected_trial(expected_code(held + held_trip), cycle)));
        end
    endtask

    // Cycle table, second half
    task automatic check_second_half();
        check(dn == ~dp, "DN is the complement of DP");
        check(trim == trim_expected && trimh == trimh_expected, "trim lines hold through the cycle");
        if (calibrating) begin
            check(!smpb && smpt && !testen, "SMPB low, SMPT high and TESTEN low in a calibration");
            check(clkc == 1'b1, "CLKC on every cycle of a calibration");
        end else if (testen) begin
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
        end while (cycle != number || calibrating);
    endtask

    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Sets the input in cycle 11, ahead of the sampling instant in cycle 0
    task automatic convert(input real volts, input int code);
        if (cycle != 11 || calibrating)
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
    integer calibrations_before;
    logic [7:0] trim_before;

    // Input at the middle of a code, with the trip point in use taken off
    function automatic real centre(input int code);
        return (code - 511) * LSB_V - trip_point(trim_expected, 1'b0);
    endfunction

    // Calibration
    // The comparator gets its new offset at the start of the calibration,
    // after the conversion before it has finished.
    task automatic finish_calibration(input real offset_v);
        int ideal;
        check(calibrating, $sformatf("calibration at %f mV started", offset_v * 1e3));
        dut.offset = offset_v;
        while (calibrating) begin
            @(posedge clk);
            #1;
        end
        #(2.0 * SETTLE_NS);
        ideal = ideal_trim();
        check(done, "DONE at the end of a calibration");
        check(int'(trim) >= ideal - 1 && int'(trim) <= ideal + 1,
              $sformatf("calibration at %f mV gives %0d, ideal %0d", offset_v * 1e3, trim, ideal));
        $display("calibrated %0.2f mV: trim %0d, ideal %0d", offset_v * 1e3, trim, ideal);
    endtask

    // CAL lowered during a conversion and raised in its cycle 11, so the
    // calibration follows the next conversion.
    task automatic calibrate(input real offset_v);
        int code;
        code = 256 + 37 * calibrations;
        cal = 1'b0;
        convert(centre(code), code);
        cal = 1'b1;
        set_input(centre(code + 300));
        wait_cycle(10);
        @(posedge clk);
        #(2.0 * SETTLE_NS);
        check(done && dout == 10'(code + 300), "the conversion before a calibration finishes");
        finish_calibration(offset_v);
    endtask

    always @(posedge clkc) if (testen) clkc_pulses++;
    always @(cmp) if (testen) cmp_changes++;

    initial begin
        #(WATCHDOG_CYCLES * PERIOD_NS);
        $display("error: the bench did not finish in %0d cycles", WATCHDOG_CYCLES);
        $fatal(1);
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);
        read_trim_weights();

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

        // Calibration requested in cycle 4
        // The conversion in progress finishes, and CAL held high past the end
        // starts no second calibration.
        dut.noise = 60e-6;
        convert(centre(700), 700);
        set_input(centre(300));
        wait_cycle(4);
        #(PERIOD_NS / 3.0);
        cal = 1'b1;
        wait_cycle(10);
        @(posedge clk);
        #(2.0 * SETTLE_NS);
        check(done && dout == 10'd300, $sformatf("conversion ahead of a calibration gives %0d", dout));
        check(!smpb && smpt && !testen, "calibration starts at cycle 11");
        finish_calibration(3.1e-3);
        calibrations_before = calibrations;
        wait_cycles(40);
        check(calibrations == calibrations_before && cal_starts == calibrations,
              "CAL held high starts one calibration");
        convert(centre(123), 123);
        convert(centre(900), 900);

        // Offsets of both signs and beyond the trim range
        calibrate(-7.4e-3);
        convert(centre(640), 640);
        calibrate(0.26e-3);
        calibrate(20e-3);
        check(trim == 8'd0, "offset beyond the range takes the lowest code");
        calibrate(-20e-3);
        check(trim == 8'd255, "offset beyond the range saturates at the top code");
        calibrate(-1.3e-3);
        convert(centre(77), 77);

        // CAL in test mode
        // CAL raised in test mode and still high when it ends is ignored.
        cal = 1'b0;
        wait_cycle(2);
        test = 1'b1;
        wait_cycle(11);
        check(testen, "test mode for the CAL check");
        calibrations_before = calibrations;
        trim_before = trim;
        wait_cycles(5);
        cal = 1'b1;
        wait_cycles(30);
        test = 1'b0;
        do
            wait_cycle(11);
        while (testen);
        convert(centre(555), 555);
        convert(centre(444), 444);
        check(!testen && cal_starts == calibrations_before && trim == trim_before,
              "CAL raised in test mode starts no calibration");

        // Reset during a calibration
        // CAL stays high through the reset and must not restart it.
        cal = 1'b0;
        convert(centre(600), 600);
        cal = 1'b1;
        wait_cycle(10);
        @(posedge clk);
        #1;
        check(calibrating, "calibration before the reset");
        dut.offset = 5e-3;
        wait_cycles(60);
        #(PERIOD_NS / 3.0);
        rst_n = 1'b0;
        #1;
        check(smpb && smpt && !clkc && !done && !testen && trim == 8'd128 && !trimh,
              "reset stops a calibration and clears the trim code");
        dut.offset = 0.0;
        #(2.0 * PERIOD_NS);
        rst_n = 1'b1;
        calibrations_before = cal_starts;
        convert(centre(350), 350);
        convert(centre(351), 351);
        check(cal_starts == calibrations_before && trim == 8'd128,
              "conversions resume after the reset without a calibration");

        // TEST raised during a calibration
        // The calibration finishes and test mode starts at its end.
        cal = 1'b0;
        convert(centre(200), 200);
        cal = 1'b1;
        wait_cycle(10);
        @(posedge clk);
        #1;
        check(calibrating, "calibration before TEST");
        dut.offset = 3.1e-3;
        wait_cycles(80);
        test = 1'b1;
        finish_calibration(3.1e-3);
        check(testen && !smpb && !smpt, "test mode starts at the end of the calibration");
        wait_cycles(15);
        test = 1'b0;
        cal = 1'b0;
        do
            wait_cycle(11);
        while (testen);

        convert(centre(511), 511);
        check(calibrations == 7 && cal_starts == 8,
              $sformatf("%0d calibrations finished of %0d started, 7 of 8 planned", calibrations, cal_starts));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
