// Converts one differential input a conversion, read from +inputs=FILE, and
// writes "index input code" lines to +codes=FILE. With +calibrate=FILE the
// converter calibrates first and writes "code trip_point" of the result there.

`timescale 1ns / 1ps

module pleta_model_run;

    localparam real PERIOD = 833.333;
    localparam real RESET_RELEASE = 1000.0;
    localparam int CAL_RAISE_CYCLES = 4;
    localparam int CAL_TIMEOUT_CYCLES = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic       cal = 1'b0;
    real        vinp;
    real        vinn;
    logic [9:0] dout;
    logic       done;
    logic       cmp;
    logic [7:0] trim;

    real    inputs [$];
    real    common;
    real    value;
    integer sampled = -1;
    integer written = 0;
    integer codes;
    integer file;
    integer count;
    reg [8*512-1:0] input_path;
    reg [8*512-1:0] code_path;
    reg [8*512-1:0] trim_path;
    bit     calibrate = 1'b0;
    bit     converting = 1'b1;
    bit     half_step_seen = 1'b0;

    pleta_model dut (
        .CLK(clk), .RST_N(rst_n), .TEST(test), .CAL(cal), .VINP(vinp), .VINN(vinn),
        .DOUT(dout), .DONE(done), .CMP(cmp), .TRIM(trim)
    );

    // inputs
    initial begin
        if (!$value$plusargs("inputs=%s", input_path))
            $fatal(1, "pleta_model_run: no +inputs=FILE given");
        if (!$value$plusargs("codes=%s", code_path))
            $fatal(1, "pleta_model_run: no +codes=FILE given");
        file = $fopen(input_path, "r");
        if (file == 0)
            $fatal(1, "pleta_model_run: cannot open %0s", input_path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f\n", value);
            if (count == 1)
                inputs.push_back(value);
            else if (count != -1)
                $fatal(1, "pleta_model_run: unreadable line in %0s", input_path);
        end
        $fclose(file);
        if (inputs.size() == 0)
            $fatal(1, "pleta_model_run: %0s holds no inputs", input_path);

        codes = $fopen(code_path, "w");
        if (codes == 0)
            $fatal(1, "pleta_model_run: cannot write %0s", code_path);

        if ($value$plusargs("calibrate=%s", trim_path)) begin
            calibrate = 1'b1;
            converting = 1'b0;
        end
    end

    // Common mode at VREF/2, as on the transistor benches
    initial begin
        #0;
        #0;
        common = dut.vref / 2.0;
        vinp = common + inputs[0] / 2.0;
        vinn = common - inputs[0] / 2.0;
    end

    // clock and reset
    initial begin
        #100;
        forever #(PERIOD / 2.0) clk = !clk;
    end

    initial #(RESET_RELEASE) rst_n = 1'b1;

    // Calibration first
    // CAL rises after reset and stays high, because the logic takes it once
    // and waits for it to fall before it can start another. The calibration's
    // DONE is the first after its half-step trial. Conversions until then are
    // not recorded.
    initial begin
        #0;
        if (calibrate) begin
            #(RESET_RELEASE);
            repeat (CAL_RAISE_CYCLES) @(posedge clk);
            cal = 1'b1;
            repeat (CAL_TIMEOUT_CYCLES) @(posedge clk);
            if (!converting)
                $fatal(1, "pleta_model_run: no calibration ended within %0d cycles", CAL_TIMEOUT_CYCLES);
        end
    end

    always @(posedge dut.trimh)
        half_step_seen = 1'b1;

    always @(posedge done) begin
        if (calibrate && !converting && half_step_seen) begin
            #1;
            file = $fopen(trim_path, "w");
            if (file == 0)
                $fatal(1, "pleta_model_run: cannot write %0s", trim_path);
            $fdisplay(file, "%0d %.9e", trim, dut.trip_point());
            $fclose(file);
            converting = 1'b1;
        end
    end

    // The next input steps in as the top plates close for the next sample.
    always @(negedge dut.smpt) begin
        if (converting)
            sampled = sampled + 1;
    end

    always @(posedge dut.smpt) begin
        if (sampled + 1 < inputs.size()) begin
            vinp = common + inputs[sampled + 1] / 2.0;
            vinn = common - inputs[sampled + 1] / 2.0;
        end
    end

    always @(posedge done) begin
        if (converting && sampled >= 0) begin
            $fdisplay(codes, "%0d %.9e %0d", sampled, inputs[sampled], dout);
            written = written + 1;
            if (written == inputs.size()) begin
                $fclose(codes);
                $finish;
            end
        end
    end

endmodule
