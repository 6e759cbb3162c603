// Calibration of naiadc_digital on an ideal pipeline with stage-1 errors and noise
`timescale 1ns/1ps

module tb_calibration;

    localparam real PERIOD = 50.0;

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

    // errors, in units of Vref; plusargs pick the case
    real side_error [0:1][0:8];
    real offset = 0.0;
    real gain = 1.0;
    real noise = 0.13 / 128;
    int seed = 7;

    function automatic real side_dac(int side, int level);
        return level / 2.0 + side_error[side][level + 4];
    endfunction

    function automatic int ones(logic [7:0] bits);
        int c = 0;
        for (int i = 0; i < 8; i++) c += bits[i];
        return c;
    endfunction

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

    real r1, r2, r3, r4, r5;
    real x = 0.0;

    always @(negedge clk) if (rst_n) begin
        int c;
        real dac, thermal;
        #2;
        c = count_half(r4);  comp[19:18] <= 2'(thermometer(c)); r5 = 2 * r4 - (c - 1);
        c = count_half(r2);  comp[15:14] <= 2'(thermometer(c)); r3 = 2 * r2 - (c - 1);
        thermal = $dist_normal(seed, 0, 1000000) / 1.0e6 * noise;
        if (cal_en) begin
            comp[7:0] <= 8'h0f;
            r1 = offset + thermal
               - (side_dac(0, ones(cal_p2) - 4) - side_dac(0, ones(cal_p1) - 4))
               - (side_dac(1, 4 - ones(cal_n2)) - side_dac(1, 4 - ones(cal_n1)));
        end else begin
            c = count_stage1(x);
            comp[7:0] <= thermometer(c);
            dac = side_dac(0, c - 4) + side_dac(1, c - 4);
            r1 = 4 * x - dac + offset + thermal;
        end
        r1 = r1 * gain;
    end

    always @(posedge clk) if (rst_n) begin
        int c;
        #2;
        c = count_flash(r5, fine);  comp[26:20] <= 7'(thermometer(c));
        c = count_half(r3);  comp[17:16] <= 2'(thermometer(c)); r4 = 2 * r3 - (c - 1);
        c = count_stage2(r1);  comp[13:8]  <= 6'(thermometer(c)); r2 = 4 * r1 - (c - 3);
    end

    int failures = 0;

    // unrounded weights as the sequencer stores them, in LSB
    real measured [0:8];
    always @(posedge clk)
        if (dut.cal_store && !weight_we)
            measured[dut.cal_address] = dut.measurement == 0 ? 0.0 : dut.step_total / 256.0;

    initial begin
        real worst = 0.0;
        r1 = 0; r2 = 0; r3 = 0; r4 = 0; r5 = 0;
        for (int side = 0; side < 2; side++)
            for (int i = 0; i < 9; i++)
                side_error[side][i] = 0.0;
        if ($test$plusargs("errors")) begin
            // a few percent of a level on each side, unequal steps both ways
            side_error[0][0] = -0.031; side_error[0][1] = 0.012; side_error[0][2] = -0.008;
            side_error[0][3] = 0.004;  side_error[0][5] = 0.007;  side_error[0][6] = -0.015;
            side_error[0][7] = 0.022;  side_error[0][8] = 0.036;
            side_error[1][0] = 0.018;  side_error[1][1] = -0.021; side_error[1][2] = 0.005;
            side_error[1][3] = -0.011; side_error[1][5] = -0.004; side_error[1][6] = 0.019;
            side_error[1][7] = -0.009; side_error[1][8] = -0.027;
        end
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("gain=%f", gain));
        void'($value$plusargs("seed=%d", seed));

        #(2 * PERIOD) rst_n = 1'b1;
        wait (!cal_busy);
        repeat (10) @(posedge clk);

        for (int i = 0; i < 9; i++) begin
            real truth, error;
            truth = 128 * gain * (side_dac(0, i - 4) + side_dac(1, i - 4)
                                  - side_dac(0, 0) - side_dac(1, 0));
            error = measured[i] - truth;
            if (i != 4 && (error > 0.1 * (i > 4 ? i - 4 : 4 - i) || error < -0.1 * (i > 4 ? i - 4 : 4 - i)))
                failures++;
            $display("weight %0d: stored %8.3f measured %8.3f true %8.3f", i - 4, dut.weight[i] / 4.0, measured[i], truth);
        end
        $display("valid = %b, cal_en = %b", valid, cal_en);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
