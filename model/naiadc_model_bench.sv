// Model bench: naiadc_model driving naiadc_digital, power-up calibration, then one sine record

`timescale 1ns/1ps

module naiadc_model_bench;
    import naiadc_model_pkg::*;

    localparam real PERIOD = 50.0;
    localparam int LATENCY = 5;

    logic clk = 1'b0;
    logic load_clk = 1'b0;
    logic rst_n = 1'b1;
    real vin = 0.0;

    logic [26:0] comp;
    logic        weight_we = 1'b0;
    logic [3:0]  weight_addr = '0;
    logic signed [12:0] weight_data = '0;
    logic [9:0]  code;
    logic        ovf, unf, valid;
    logic [1:0]  fine, fine_model;
    logic        cal_en, cal_busy;
    logic [7:0]  cal_p1, cal_n1, cal_p2, cal_n2;

    bit fine_off;
    assign fine_model = fine_off ? 2'b00 : fine;

    naiadc_model model (
        .clk, .vin, .fine(fine_model), .cal_en, .cal_p1, .cal_n1, .cal_p2, .cal_n2, .comp
    );

    naiadc_digital digital (
        .clk(clk | load_clk), .rst_n, .comp, .weight_we, .weight_addr, .weight_data,
        .code, .ovf, .unf, .valid, .fine, .cal_en, .cal_busy, .cal_p1, .cal_n1, .cal_p2, .cal_n2
    );

    // weights as the sequencer works them out, before the register rounds them to 1/4 LSB
    real measured [0:8];
    initial for (int i = 0; i < 9; i++) measured[i] = 128.0 * (i - 4);
    always @(posedge clk)
        if (rst_n && digital.cal_store && !weight_we)
            measured[digital.cal_address] = digital.measurement == 0 ? 0.0 : digital.step_total / 256.0;

    // record settings
    string codes_file, weights_file, weights_mode, load_file;
    int samples, cycles, handle;
    real amplitude, lsb, phase;

    // Sine at the sampling instant of sample k. vin also steps through the 2 ns before each
    // falling edge, so that the model's tracking front end sees the input's slope.
    function automatic real sine(real time_ns, int first);
        return amplitude * $sin(6.283185307179586 * cycles / samples * ((time_ns - first * PERIOD) / PERIOD) + phase);
    endfunction

    task automatic write_weight(int address, int value);
        weight_addr = 4'(address);
        weight_data = 13'(value);
        weight_we = 1'b1;
        #0.4 load_clk = 1'b1;
        #0.3 load_clk = 1'b0;
        weight_we = 1'b0;
        #0.1;
    endtask

    initial begin
        int cycle, first, recorded, guard;
        real edge_time, value;
        real queue [$];

        load();
        if (!$value$plusargs("codes=%s", codes_file)) $fatal(1, "bench: no +codes=FILE");
        if (!$value$plusargs("samples=%d", samples)) samples = 4096;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 1905;
        if (!$value$plusargs("amplitude=%g", amplitude)) amplitude = 0.891251;
        if (!$value$plusargs("weights=%s", weights_mode)) weights_mode = "sequencer";
        if (!$value$plusargs("phase=%g", phase)) phase = 0.0;
        phase = phase * 3.141592653589793 / 180.0;
        fine_off = $test$plusargs("fine_off");
        amplitude = amplitude * vref();
        lsb = 2.0 * vref() / 1024.0;

        // reset pulse, released at 1 ns as on the transistor bench
        #0.2 rst_n = 1'b0;
        #0.8 rst_n = 1'b1;
        #1;
        if (weights_mode == "ideal") begin
            for (int d = -4; d <= 4; d++) write_weight(d + 4, 512 * d);
        end else if (weights_mode == "true") begin
            for (int d = -4; d <= 4; d++) write_weight(d + 4, $rtoi(4.0 * model.stage1.true_weight[d + 4] + 1000.5) - 1000);
        end else if (weights_mode == "file") begin
            // "code weight_lsb quarter_lsb" lines, as the converter bench writes them
            int file, code_read, quarter, count;
            real weight_lsb;
            if (!$value$plusargs("weights_file=%s", load_file)) $fatal(1, "bench: no +weights_file=FILE");
            file = $fopen(load_file, "r");
            if (file == 0) $fatal(1, "bench: cannot read %s", load_file);
            count = 0;
            while ($fscanf(file, "%d %f %d", code_read, weight_lsb, quarter) == 3) begin
                if (code_read < -4 || code_read > 4) $fatal(1, "bench: code %0d in %s", code_read, load_file);
                write_weight(code_read + 4, quarter);
                count++;
            end
            $fclose(file);
            if (count != 9) $fatal(1, "bench: %s holds %0d weights, not 9", load_file, count);
        end else if (weights_mode != "sequencer") begin
            $fatal(1, "bench: weights must be sequencer, ideal, true or file, not %s", weights_mode);
        end

        // clock: rising at 10 ns + k T
        #(10.0 - $realtime);
        cycle = 0;
        guard = 0;
        while (cal_busy || !valid) begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
            cycle++;
            guard++;
            if (guard > 20000) $fatal(1, "bench: calibration did not end within 20000 cycles");
        end

        // weights in LSB: stored, as measured and as drawn. Loaded weights stand for both of
        // the first two.
        if ($value$plusargs("weights_out=%s", weights_file)) begin
            handle = $fopen(weights_file, "w");
            if (handle == 0) $fatal(1, "bench: cannot write %s", weights_file);
            $fdisplay(handle, "# code stored_lsb measured_lsb true_lsb");
            for (int d = -4; d <= 4; d++)
                $fdisplay(handle, "%0d %.4f %.4f %.4f", d, digital.weight[d + 4] / 4.0,
                          weights_mode == "sequencer" ? measured[d + 4] : digital.weight[d + 4] / 4.0,
                          model.stage1.true_weight[d + 4]);
            $fclose(handle);
        end

        // the record: the code of the sample taken at falling edge k leaves at rising edge k + 5
        handle = $fopen(codes_file, "w");
        if (handle == 0) $fatal(1, "bench: cannot write %s", codes_file);
        $fdisplay(handle, "# index input_lsb code");
        first = cycle;
        recorded = 0;
        while (recorded < samples) begin
            edge_time = 10.0 + (cycle + 0.5) * PERIOD;
            clk = 1'b1;
            #(PERIOD / 2 - 2.0);
            for (int step = 0; step < 10; step++) begin
                vin = sine($realtime / 1.0ns - 10.0 - 0.5 * PERIOD, first);
                #0.2;
            end
            value = sine($realtime / 1.0ns - 10.0 - 0.5 * PERIOD, first);
            vin = value;
            clk = 1'b0;
            queue.push_back(value);
            if (cycle - first >= LATENCY) begin
                if (!valid) $fatal(1, "bench: valid low during the record");
                $fdisplay(handle, "%0d %.6f %0d", recorded, queue.pop_front() / lsb, code);
                recorded++;
            end
            #(PERIOD / 2);
            cycle++;
        end
        $fclose(handle);
        $finish;
    end

endmodule
