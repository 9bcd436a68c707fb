// Test mode on the model: CMP follows VINP - VINN against the offset.
// Prints "cmp <level> <value>" at three pin differences given in mV.

`timescale 1ns / 1ps

module model_testmode_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b1;
    real        vinp = 0.5;
    real        vinn = 0.5;
    logic [9:0] dout;
    logic       done;
    logic       cmp;
    real        levels [3] = '{5.0, -5.0, 1.0};

    pleta_model dut (
        .CLK(clk), .RST_N(rst_n), .TEST(test), .CAL(1'b0), .VINP(vinp), .VINN(vinn),
        .DOUT(dout), .DONE(done), .CMP(cmp), .TRIM()
    );

    always #416.667 clk = !clk;

    initial begin
        #1000 rst_n = 1'b1;
        for (int index = 0; index < 3; index++) begin
            vinp = 0.5 + levels[index] * 1e-3 / 2;
            vinn = 0.5 - levels[index] * 1e-3 / 2;
            repeat (30) @(posedge clk);
            $display("cmp %0.1f %0d testen %0d", levels[index], cmp, dut.testen);
        end
        $finish;
    end

endmodule
