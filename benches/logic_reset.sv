// Reset test of the conversion control inside the model: unknown outputs after reset
`timescale 1ns/1ps

module logic_reset;

    localparam real PERIOD_NS = 1000.0 / 1.2;
    localparam real COMMON_MODE = 0.5;
    localparam integer SIGNALS = 16;
    localparam integer WATCHDOG_CYCLES = 800;

    localparam logic TEST_START = 1'bx;
    `include "model_harness.svh"

    // Watched signals
    // Every output of the logic at its own ports, its comparator input and the
    // model's pins. Each is tested on its own because Icarus 13 reports
    // $isunknown of a concatenation as 1.
    string names [SIGNALS] = '{"SMPB", "SMPT", "DP", "DN", "CLKC", "TESTEN", "DOUT", "DONE", "CMP",
                               "Q", "pin DOUT", "pin DONE", "pin CMP", "TRIM", "TRIMH", "pin TRIM"};
    bit unknown [SIGNALS];
    integer samples = 0;
    integer unknown_count = 0;
    logic reset_seen = 1'b0;

    function automatic bit is_unknown(input integer index);
        case (index)
            0: return $isunknown(dut.logic_core.SMPB);
            1: return $isunknown(dut.logic_core.SMPT);
            2: return $isunknown(dut.logic_core.DP);
            3: return $isunknown(dut.logic_core.DN);
            4: return $isunknown(dut.logic_core.CLKC);
            5: return $isunknown(dut.logic_core.TESTEN);
            6: return $isunknown(dut.logic_core.DOUT);
            7: return $isunknown(dut.logic_core.DONE);
            8: return $isunknown(dut.logic_core.CMP);
            9: return $isunknown(dut.logic_core.Q);
            10: return $isunknown(dout);
            11: return $isunknown(done);
            12: return $isunknown(cmp);
            13: return $isunknown(dut.logic_core.TRIM);
            14: return $isunknown(dut.logic_core.TRIMH);
            15: return $isunknown(trim);
            default: return 1'b1;
        endcase
    endfunction

    task automatic sample_outputs(input string where);
        samples++;
        for (int index = 0; index < SIGNALS; index++)
            if (is_unknown(index)) begin
                if (!unknown[index])
                    $display("UNKNOWN %0t %s: %s", $realtime, where, names[index]);
                unknown[index] = 1'b1;
            end
    endtask

    // Sampling
    // After the first reset edge, at every change of a watched signal and
    // shortly after every clock edge.
    always @(dut.logic_core.SMPB or dut.logic_core.SMPT or dut.logic_core.DP or dut.logic_core.DN
             or dut.logic_core.CLKC or dut.logic_core.TESTEN or dut.logic_core.DOUT
             or dut.logic_core.DONE or dut.logic_core.CMP or dut.logic_core.Q or dout or done or cmp
             or dut.logic_core.TRIM or dut.logic_core.TRIMH or trim) begin
        #0.001;
        if (reset_seen)
            sample_outputs("after a change");
    end

    always @(clk) begin
        #0.01;
        if (reset_seen)
            sample_outputs("after a clock edge");
    end

    task automatic wait_cycles(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_testen(input logic level);
        integer cycles;
        cycles = 0;
        while (dut.testen !== level && cycles < 30) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (dut.testen !== level) begin
            $display("error: TESTEN did not reach %b in 30 cycles", level);
            $fatal(1);
        end
    endtask

    task automatic wait_calibrating(input logic level);
        integer cycles;
        cycles = 0;
        while (dut.logic_core.calibrating !== level && cycles < 200) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        if (dut.logic_core.calibrating !== level) begin
            $display("error: the calibration did not reach %b in 200 cycles", level);
            $fatal(1);
        end
    endtask

    // Reset pulse
    // TEST and CAL are unknown while RST_N is low and known half a cycle
    // before the release, so no output may depend on them during reset.
    task automatic reset_pulse(input logic test_after, input logic cal_after);
        rst_n = 1'b0;
        reset_seen = 1'b1;
        #1;
        sample_outputs("in reset");
        test = 1'bx;
        cal = 1'bx;
        #(2.0 * PERIOD_NS);
        sample_outputs("in reset");
        test = test_after;
        cal = cal_after;
        #(PERIOD_NS / 2.0);
        rst_n = 1'b1;
    endtask

    initial begin
        #(WATCHDOG_CYCLES * PERIOD_NS);
        $display("error: the reset test did not finish in %0d cycles", WATCHDOG_CYCLES);
        $fatal(1);
    end

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // From power-up
        // RST_N starts unknown so that its fall is an edge for the flops.
        #0.2;
        reset_pulse(1'b0, 1'b0);
        vinp = COMMON_MODE + 0.15;
        vinn = COMMON_MODE - 0.15;
        wait_cycles(14);

        // During a conversion
        wait_cycles(5);
        #(PERIOD_NS / 3.0);
        reset_pulse(1'b0, 1'b0);
        wait_cycles(26);

        // In test mode, and released with TEST still high
        test = 1'b1;
        wait_testen(1'b1);
        wait_cycles(5);
        #(PERIOD_NS / 5.0);
        reset_pulse(1'b1, 1'b0);
        wait_testen(1'b1);
        wait_cycles(3);

        // Leave test mode and convert once more
        test = 1'b0;
        wait_testen(1'b0);
        wait_cycles(14);

        // During a calibration, released with CAL still high
        cal = 1'b1;
        wait_calibrating(1'b1);
        wait_cycles(40);
        #(PERIOD_NS / 4.0);
        reset_pulse(1'b0, 1'b1);
        wait_cycles(26);

        // A whole calibration and a conversion after it
        cal = 1'b0;
        wait_cycles(3);
        cal = 1'b1;
        wait_calibrating(1'b1);
        wait_calibrating(1'b0);
        wait_cycles(14);

        for (int index = 0; index < SIGNALS; index++)
            unknown_count += unknown[index];
        $display("reset_checks = %0d", samples);
        $display("unknown_outputs = %0d", unknown_count);
        $finish;
    end

endmodule
