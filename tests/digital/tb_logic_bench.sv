// Calibration bench: naiadc_digital on the real-number model
`timescale 1ns/1ps

module tb_logic_bench;

    localparam real PERIOD = 50.0;
    localparam int LATENCY = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [26:0] comp;
    logic weight_we = 1'b0;
    logic [3:0] weight_addr = '0;
    logic signed [12:0] weight_data = '0;
    logic [9:0] code;
    logic ovf, unf, valid, cal_en, cal_busy;
    logic [1:0] fine;
    logic [7:0] cal_p1, cal_n1, cal_p2, cal_n2;
    real vin = 0.0;

    naiadc_digital dut (.*);
    naiadc_model model (.clk, .vin, .fine, .cal_en, .cal_p1, .cal_n1, .cal_p2, .cal_n2, .comp);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic miss(string text);
        failures++;
        $display("miss: %s", text);
    endtask

    // unrounded weights as the sequencer stores them, in LSB
    real measured [0:8];
    bit stored [0:8];
    always @(posedge clk)
        if (rst_n && dut.cal_store && !weight_we) begin
            measured[dut.cal_address] = dut.measurement == 0 ? 0.0 : dut.step_total / 256.0;
            stored[dut.cal_address] = 1'b1;
        end

    // valid must stay low through calibration and for LATENCY cycles after it
    int idle_cycles = 0;
    always @(posedge clk) begin
        #1;
        if (cal_busy || !rst_n)
            idle_cycles = 0;
        else
            idle_cycles++;
        if (rst_n && valid && idle_cycles <= LATENCY)
            miss($sformatf("valid high %0d cycles after calibration", idle_cycles));
        if (rst_n && cal_busy && !cal_en && dut.cal_state == dut.CAL_MEASURE)
            miss("cal_en low while measuring");
    end

    task automatic settle_input(real level);
        vin = level;
        repeat (LATENCY + 3) @(posedge clk);
        #2;
    endtask

    initial begin
        int reset_at = 0;
        real vref, limit;
        void'($value$plusargs("reset_at=%d", reset_at));
        vref = naiadc_model_pkg::vref();

        #(2 * PERIOD) rst_n = 1'b1;
        @(posedge clk) #1;
        if (!cal_busy) miss("cal_busy low after reset");

        // a reset in the middle of calibration starts it again from the beginning
        if (reset_at > 0) begin
            wait (cal_en);
            repeat (reset_at) @(posedge clk);
            @(negedge clk) rst_n = 1'b0;
            for (int i = 0; i < 9; i++) stored[i] = 1'b0;
            #(2 * PERIOD);
            if (!cal_busy || cal_en) miss("calibration port not back to its reset state");
            @(negedge clk) rst_n = 1'b1;
        end

        fork
            wait (!cal_busy);
            #(300us) miss("calibration did not end");
        join_any
        disable fork;
        $display("calibration_us = %.1f", $realtime / 1.0us);
        repeat (LATENCY + 2) @(posedge clk);
        #2;
        if (!valid) miss("valid low after calibration");

        // weights against the model, 0.1 LSB per step; the register adds up to 1/8 LSB
        for (int i = 0; i < 9; i++) begin
            real truth, error, steps;
            truth = model.stage1.true_weight[i];
            steps = (i > 4) ? i - 4 : 4 - i;
            error = measured[i] - truth;
            if (!stored[i])
                miss($sformatf("weight %0d never stored", i - 4));
            if (error > 0.1 * steps || error < -0.1 * steps)
                miss($sformatf("weight %0d measured %.3f LSB off", i - 4, error));
            error = dut.weight[i] / 4.0 - truth;
            if (error > 0.1 * steps + 0.125 || error < -0.1 * steps - 0.125)
                miss($sformatf("weight %0d stored %.3f LSB off", i - 4, error));
            $display("weight %2d: stored %9.3f measured %9.3f true %9.3f", i - 4,
                     dut.weight[i] / 4.0, measured[i], truth);
        end

        // overrange both ways
        limit = 9.0 / 8.0 * vref;
        settle_input(limit);
        if (code !== 10'd1023 || ovf !== 1'b1 || unf !== 1'b0 || !valid)
            miss($sformatf("+9/8 full scale: code %0d ovf %b unf %b", code, ovf, unf));
        settle_input(-limit);
        if (code !== 10'd0 || ovf !== 1'b0 || unf !== 1'b1 || !valid)
            miss($sformatf("-9/8 full scale: code %0d ovf %b unf %b", code, ovf, unf));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
