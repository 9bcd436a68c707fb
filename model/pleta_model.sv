// Real-number model of the PLETA converter around the silicon's SAR logic.
// Each side's top plate is worked out from the charge taken when SMPT falls
// and the bottom-plate levels that the trial code sets, with every bit's own
// capacitance and the fixed top-plate parasitic. The comparator decides at
// the rising edge of CLKC on the top-plate difference (the pins in test mode)
// plus seeded Gaussian noise, against a trip point set by its offset and the
// trim code that the logic drives.

`timescale 1ns / 1ps

module pleta_model (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       CAL,
    input  real        VINP,
    input  real        VINN,
    output logic [9:0] DOUT,
    output logic       DONE,
    output logic       CMP,
    output logic [7:0] TRIM
);

    localparam int BITS = 10;
    localparam int TRIM_BITS = 8;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real DECISION_DELAY = 5.0;
    localparam int NAMED = 11;
    localparam int PARAMETERS = NAMED + 2 * BITS + TRIM_BITS;

    // parameters, read from +params=FILE
    real vdd;
    real vref;
    real temperature;
    real offset;
    real pedestal;
    real noise;
    real trim_half;
    real trim_weight [TRIM_BITS];
    real cap_p [BITS];
    real cap_n [BITS];
    real cap_p_dummy;
    real cap_n_dummy;
    real cap_p_parasitic;
    real cap_n_parasitic;

    bit  parameters_read = 1'b0;
    real vcm;
    real total_p;
    real total_n;
    integer seed;

    // held input and top plates
    real sampled_p;
    real sampled_n;
    real ktc_p;
    real ktc_n;
    real top_p;
    real top_n;
    real difference;

    logic       q;
    logic       smpb;
    logic       smpt;
    logic [9:0] dp;
    logic [9:0] dn;
    logic       clkc;
    logic       testen;
    logic       trimh;

    pleta_sar_logic logic_core (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .CAL(CAL), .Q(q),
        .SMPB(smpb), .SMPT(smpt), .DP(dp), .DN(dn), .CLKC(clkc), .TESTEN(testen),
        .DOUT(DOUT), .DONE(DONE), .CMP(CMP), .TRIM(TRIM), .TRIMH(trimh)
    );

    // Gaussian draw
    // Two 24-bit uniforms from $random make one Box-Muller sample.
    function automatic real uniform();
        integer draw;
        draw = $random(seed);
        return (($unsigned(draw) % 32'd16777216) + 0.5) / 16777216.0;
    endfunction

    function automatic real gaussian(input real sigma);
        real first;
        real second;
        if (sigma == 0.0)
            return 0.0;
        first = uniform();
        second = uniform();
        return sigma * $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // parameter file
    function automatic string parameter_name(input integer index);
        string names [NAMED] = '{"vdd", "vref", "temperature", "offset", "pedestal", "noise", "trim_half",
                                 "cap_p_dummy", "cap_n_dummy", "cap_p_parasitic", "cap_n_parasitic"};
        if (index < NAMED)
            return names[index];
        if (index < NAMED + BITS)
            return $sformatf("cap_p_%0d", index - NAMED);
        if (index < NAMED + 2 * BITS)
            return $sformatf("cap_n_%0d", index - NAMED - BITS);
        return $sformatf("trim_%0d", index - NAMED - 2 * BITS);
    endfunction

    task automatic read_parameters();
        reg [8*512-1:0] path;
        reg [8*64-1:0]  name;
        real            value;
        integer         file;
        integer         count;
        integer         index;
        bit             found [PARAMETERS];
        reg [8*64-1:0]  key;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "pleta_model: no +params=FILE given");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "pleta_model: no +seed=N given");

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pleta_model: cannot open %0s", path);
        for (index = 0; index < PARAMETERS; index = index + 1)
            found[index] = 1'b0;

        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == 2) begin
                index = -1;
                for (int candidate = 0; candidate < PARAMETERS; candidate++) begin
                    $sformat(key, "%0s", parameter_name(candidate));
                    if (name == key)
                        index = candidate;
                end
                if (index < 0)
                    $fatal(1, "pleta_model: unknown parameter %0s in %0s", name, path);
                found[index] = 1'b1;
                case (index)
                    0: vdd = value;
                    1: vref = value;
                    2: temperature = value;
                    3: offset = value;
                    4: pedestal = value;
                    5: noise = value;
                    6: trim_half = value;
                    7: cap_p_dummy = value;
                    8: cap_n_dummy = value;
                    9: cap_p_parasitic = value;
                    10: cap_n_parasitic = value;
                    default:
                        if (index < NAMED + BITS)
                            cap_p[index - NAMED] = value;
                        else if (index < NAMED + 2 * BITS)
                            cap_n[index - NAMED - BITS] = value;
                        else
                            trim_weight[index - NAMED - 2 * BITS] = value;
                endcase
            end else if (count != -1) begin
                $fatal(1, "pleta_model: unreadable line in %0s", path);
            end
        end
        $fclose(file);

        for (index = 0; index < PARAMETERS; index = index + 1)
            if (!found[index])
                $fatal(1, "pleta_model: %0s lacks %0s", path, parameter_name(index));
        if (vref <= 0.0 || vdd <= 0.0 || temperature < 0.0 || noise < 0.0)
            $fatal(1, "pleta_model: vdd, vref, temperature or noise out of range in %0s", path);
        if (trim_half < 0.0)
            $fatal(1, "pleta_model: trim_half is negative in %0s", path);
        for (index = 0; index < TRIM_BITS; index = index + 1)
            if (trim_weight[index] < 0.0)
                $fatal(1, "pleta_model: trim_%0d is negative in %0s", index, path);
    endtask

    initial begin
        read_parameters();
        parameters_read = 1'b1;
        vcm = vdd / 2.0;
        total_p = cap_p_dummy + cap_p_parasitic;
        total_n = cap_n_dummy + cap_n_parasitic;
        for (int index = 0; index < BITS; index++) begin
            total_p += cap_p[index];
            total_n += cap_n[index];
        end
        sampled_p = vcm;
        sampled_n = vcm;
        ktc_p = 0.0;
        ktc_n = 0.0;
        q = 1'b0;
    end

    // Sampling
    // The top plates hold the pins' charge from the falling edge of SMPT on,
    // and their own kT/C noise from the whole top-plate capacitance.
    always @(negedge smpt) begin
        sampled_p = VINP;
        sampled_n = VINN;
        if (temperature > 0.0) begin
            ktc_p = gaussian($sqrt(BOLTZMANN * temperature / total_p));
            ktc_n = gaussian($sqrt(BOLTZMANN * temperature / total_n));
        end
    end

    // Charge redistribution
    // A high DP bit puts its P plate at VREF, and a high DN bit its N plate.
    // The dummy goes to VSS. Until SMPT falls the top plates sit at VCM.
    function automatic real top_plate(input bit positive);
        real charge;
        real bottom;
        real sampled;
        real pin;
        logic [9:0] code;

        if (smpt)
            return vcm;
        sampled = positive ? sampled_p : sampled_n;
        pin = positive ? VINP : VINN;
        code = positive ? dp : dn;

        charge = (positive ? cap_p_dummy : cap_n_dummy) * ((smpb ? pin : 0.0) - sampled);
        for (int index = 0; index < BITS; index++) begin
            bottom = smpb ? pin : (code[index] ? vref : 0.0);
            charge += (positive ? cap_p[index] : cap_n[index]) * (bottom - sampled);
        end
        return vcm + charge / (positive ? total_p : total_n)
            + (positive ? ktc_p : ktc_n);
    endfunction

    // Trip point
    // The offset holds at the middle code 128, so bit 7's weight comes off. An
    // unknown trim bit (before reset) counts as low.
    function automatic real trip_point();
        real shift;
        shift = 0.0;
        for (int index = 0; index < TRIM_BITS; index++)
            if (TRIM[index] === 1'b1)
                shift += trim_weight[index];
        shift -= trim_weight[TRIM_BITS - 1];
        if (trimh === 1'b1)
            shift += trim_half;
        return offset + shift;
    endfunction

    // A run without a measured trim array writes zero weights, which a
    // calibration would turn into a code of 0 or 255, so it stops instead.
    always @(posedge CAL) begin
        wait (parameters_read);
        if (trim_weight[TRIM_BITS - 1] <= 0.0)
            $fatal(1, "pleta_model: CAL raised but the parameters hold no trim array");
    end

    // Comparator
    // Q high clears the trial bit, so Q is high when the P input is above the
    // N input by more than the trip point. The sampling pedestal appears when
    // SMPT falls, and a calibration, with SMPT high, sees both plates at VCM.
    always @(posedge clkc) begin
        top_p = top_plate(1'b1);
        top_n = top_plate(1'b0);
        if (testen)
            difference = VINP - VINN;
        else
            difference = top_p - top_n + (smpt ? 0.0 : pedestal);
        q <= #(DECISION_DELAY) (difference + gaussian(noise) > trip_point());
    end

endmodule
