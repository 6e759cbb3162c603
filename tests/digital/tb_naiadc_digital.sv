// Self-checking testbench for naiadc_digital against an ideal pipeline with the
// converter's decision timing. Stage-1 DAC steps follow the loaded weights, so every
// output code must equal 512 + floor(512 x) exactly.
`timescale 1ns/1ps

module tb_naiadc_digital;

    localparam real PERIOD = 50.0;
    localparam int  SAMPLES = 600;
    localparam int  LATENCY = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [26:0] comp = '0;
    logic weight_we = 1'b0;
    logic [3:0] weight_addr = '0;
    logic signed [12:0] weight_data = '0;
    logic [9:0] code;
    logic ovf, unf, valid, cal_en, cal_busy;
    logic [1:0] fine;
    logic [7:0] cal_p1, cal_n1, cal_p2, cal_n2;

    naiadc_digital dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // stage-1 weights in quarter LSB: 128 d plus a few quarters of error
    int weight_q [0:8];
    real dac [0:8];
    initial begin
        int error_q [0:8];
        error_q[0] = -7; error_q[1] = 5; error_q[2] = -3; error_q[3] = 2; error_q[4] = 0;
        error_q[5] = -2; error_q[6] = 6; error_q[7] = -5; error_q[8] = 9;
        for (int i = 0; i < 9; i++) begin
            weight_q[i] = 512 * (i - 4) + error_q[i];
            dac[i] = weight_q[i] / 512.0;
        end
    end

    // thresholds in units of Vref: stage 1 at odd eighths, stage 2 at +-1, 3, 5 eighths,
    // 1.5-bit stages at +-1/4, flash at j/4 lowered by fine/16
    function automatic int count_stage1(real v);
        int c = 0;
        for (int i = -7; i <= 7; i += 2) if (v > i / 8.0) c++;
        return c;
    endfunction

    function automatic int count_stage2(real v);
        int c = 0;
        for (int i = -5; i <= 5; i += 2) if (v > i / 8.0) c++;
        return c;
    endfunction

    function automatic int count_half(real v);
        return (v > -0.25 ? 1 : 0) + (v > 0.25 ? 1 : 0);
    endfunction

    function automatic int count_flash(real v, int shift);
        int c = 0;
        for (int j = -3; j <= 3; j++) if (v > j / 4.0 - shift / 16.0) c++;
        return c;
    endfunction

    function automatic logic [7:0] thermometer(int count);
        return 8'((1 << count) - 1);
    endfunction

    // input ramp in units of Vref, past both ends of full scale
    function automatic real input_at(int k);
        return -1.1 + 2.2 * k / SAMPLES + 0.000137;
    endfunction

    real r1, r2, r3, r4, r5;
    real x [0:SAMPLES+20];
    int sample = 0;
    int failures = 0;
    int checked = 0;
    int posedges_since [0:SAMPLES+20];

    // stages deciding after ph1: 5, 3, 1, back to front
    always @(negedge clk) if (rst_n) begin
        real xin;
        int d, c;
        xin = input_at(sample);
        x[sample] = xin;
        #2;
        c = count_half(r4);  comp[19:18] <= 2'(thermometer(c)); r5 = 2 * r4 - (c - 1);
        c = count_half(r2);  comp[15:14] <= 2'(thermometer(c)); r3 = 2 * r2 - (c - 1);
        c = count_stage1(xin); comp[7:0]   <= thermometer(c);     r1 = 4 * xin - dac[c];
        sample++;
    end

    // stages deciding after ph2: flash, 4, 2
    always @(posedge clk) if (rst_n) begin
        int c;
        #2;
        c = count_flash(r5, fine);  comp[26:20] <= 7'(thermometer(c));
        c = count_half(r3);  comp[17:16] <= 2'(thermometer(c)); r4 = 2 * r3 - (c - 1);
        c = count_stage2(r1);  comp[13:8]  <= 6'(thermometer(c)); r2 = 4 * r1 - (c - 3);
    end

    // output check, LATENCY rising edges after each sample
    always @(posedge clk) if (rst_n) begin
        #5;
        for (int k = 0; k < sample; k++) begin
            posedges_since[k]++;
            if (posedges_since[k] == LATENCY && valid) begin
                int expected;
                expected = 512 + $floor(512 * x[k]);
                if (expected > 1023) expected = 1023;
                if (expected < 0) expected = 0;
                checked++;
                if (code !== 10'(expected) || ovf !== (512 + $floor(512 * x[k]) > 1023)
                        || unf !== (512 + $floor(512 * x[k]) < 0)) begin
                    failures++;
                    if (failures <= 10)
                        $display("miss: sample %0d x %f code %0d expected %0d ovf %b unf %b",
                                 k, x[k], code, expected, ovf, unf);
                end
            end
        end
    end

    initial begin
        r1 = 0; r2 = 0; r3 = 0; r4 = 0; r5 = 0;
        // samples converted before the weights are loaded are not checked
        for (int k = 0; k <= SAMPLES + 20; k++) posedges_since[k] = (k < 12) ? -1000 : 0;
        #(2 * PERIOD) rst_n = 1'b1;

        // weight load during the first cycles, before any counted output
        for (int i = 0; i < 9; i++) begin
            @(negedge clk);
            weight_we = 1'b1; weight_addr = 4'(i); weight_data = 13'(weight_q[i]);
        end
        @(negedge clk) weight_we = 1'b0;

        #(PERIOD * (SAMPLES - 12));
        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        if (checked < SAMPLES - 40) $display("failures: too few outputs checked");
        $finish;
    end

endmodule
