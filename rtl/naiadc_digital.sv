// Back end of naiadc: aligns the 27 comparator bits of the pipeline, counts each stage's
// thermometer code and adds the calibrated stage-1 weight to the binary-weighted back end.
// Stages that decide after ph1 (1, 3, 5) are captured on the rising clock edge and those that
// decide after ph2 (2, 4, flash) on the falling edge, each half a period after its decision.
// The quarter-LSB fraction of the stage-1 weight leaves on fine[1:0] in time for that sample's
// flash decision, so the flash reads floor(r1 + fraction) and the sum is exact.
// After reset a sequencer measures the nine stage-1 weights through the back end with the
// input held at VCM, unless a weight written through the load port ends it first.

module naiadc_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [26:0] comp,
    input  logic        weight_we,
    input  logic [3:0]  weight_addr,
    input  logic signed [12:0] weight_data,
    output logic [9:0]  code,
    output logic        ovf,
    output logic        unf,
    output logic        valid,
    output logic [1:0]  fine,
    output logic        cal_en,
    output logic        cal_busy,
    output logic [7:0]  cal_p1,
    output logic [7:0]  cal_n1,
    output logic [7:0]  cal_p2,
    output logic [7:0]  cal_n2
);

    localparam int LATENCY = 5;
    localparam int SETTLE_CYCLES = 128;
    localparam int DISCARD = LATENCY + 2;
    localparam int AVERAGE = 256;
    localparam int MEASUREMENTS = 17;

    // stage-1 weights in quarter LSB, index d1 + 4
    logic signed [12:0] weight [0:8];
    logic               cal_store;
    logic [3:0]         cal_address;
    logic signed [12:0] cal_weight;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 9; i++)
                weight[i] <= 13'(signed'(512 * (i - 4)));
        end else if (weight_we) begin
            if (weight_addr < 4'd9)
                weight[weight_addr] <= weight_data;
        end else if (cal_store) begin
            weight[cal_address] <= cal_weight;
        end
    end

    // thermometer counts
    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [3:0] count;
        count = '0;
        for (int i = 0; i < 8; i++)
            count += {3'b0, bits[i]};
        return count;
    endfunction

    // a single bubble in the flash is voted away by its neighbours
    function automatic logic [6:0] debubble(input logic [6:0] t);
        logic [6:0] fixed;
        for (int i = 0; i < 7; i++) begin
            logic below, above;
            below = (i == 0) ? 1'b1 : t[i-1];
            above = (i == 6) ? 1'b0 : t[i+1];
            fixed[i] = (below & t[i]) | (t[i] & above) | (below & above);
        end
        return fixed;
    endfunction

    // rising-edge captures: stages 1, 3, 5
    logic [3:0] count1;
    logic [1:0] count3, count5;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count1 <= 4'd4;
            count3 <= 2'd1;
            count5 <= 2'd1;
        end else begin
            count1 <= ones(comp[7:0]);
            count3 <= 2'(ones({6'b0, comp[15:14]}));
            count5 <= 2'(ones({6'b0, comp[19:18]}));
        end
    end

    // falling-edge captures: stage 2, stage 4, flash
    logic [2:0] count2_n, flash_n;
    logic [1:0] count4_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count2_n <= 3'd3;
            count4_n <= 2'd1;
            flash_n  <= 3'd4;
        end else begin
            count2_n <= 3'(ones({2'b0, comp[13:8]}));
            count4_n <= 2'(ones({6'b0, comp[17:16]}));
            flash_n  <= 3'(ones({1'b0, debubble(comp[26:20])}));
        end
    end

    // fine: the fraction of this sample's weight, held from the falling edge before the
    // flash samples until the falling edge after it decides. During calibration it steps
    // through its four values from one conversion to the next instead, so that every average
    // of 256 readings holds each shift exactly 64 times.
    logic [1:0] fine_early;
    logic [8:0] cal_count;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_early <= '0;
            fine       <= '0;
        end else begin
            fine_early <= cal_busy ? cal_count[1:0] : weight[count1][1:0];
            fine       <= fine_early;
        end
    end

    // alignment on the rising edge
    logic [3:0] count1_d [1:3];
    logic [2:0] count2_d [1:3];
    logic [1:0] count3_d [1:2];
    logic [1:0] count4_d [1:2];
    logic [1:0] count5_d;
    logic [2:0] flash_d;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 1; i <= 3; i++) begin
                count1_d[i] <= 4'd4;
                count2_d[i] <= 3'd3;
            end
            for (int i = 1; i <= 2; i++) begin
                count3_d[i] <= 2'd1;
                count4_d[i] <= 2'd1;
            end
            count5_d <= 2'd1;
            flash_d  <= 3'd4;
        end else begin
            count1_d[1] <= count1;
            count1_d[2] <= count1_d[1];
            count1_d[3] <= count1_d[2];
            count2_d[1] <= count2_n;
            count2_d[2] <= count2_d[1];
            count2_d[3] <= count2_d[2];
            count3_d[1] <= count3;
            count3_d[2] <= count3_d[1];
            count4_d[1] <= count4_n;
            count4_d[2] <= count4_d[1];
            count5_d    <= count5;
            flash_d     <= flash_n;
        end
    end

    // correction adder
    logic signed [12:0] weight_aligned;
    logic signed [13:0] back_end;
    logic signed [13:0] sum;

    assign weight_aligned = weight[count1_d[3]];
    assign back_end = 14'sd32 * (14'(signed'({1'b0, count2_d[3]})) - 14'sd3)
                    + 14'sd16 * (14'(signed'({1'b0, count3_d[2]})) - 14'sd1)
                    + 14'sd8  * (14'(signed'({1'b0, count4_d[2]})) - 14'sd1)
                    + 14'sd4  * (14'(signed'({1'b0, count5_d}))    - 14'sd1)
                    + 14'(signed'({1'b0, flash_d})) - 14'sd4;
    assign sum = 14'sd512 + 14'(weight_aligned >>> 2) + back_end;

    logic [2:0] fill;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code  <= 10'd512;
            ovf   <= 1'b0;
            unf   <= 1'b0;
            valid <= 1'b0;
            fill  <= '0;
        end else begin
            ovf  <= sum > 14'sd1023;
            unf  <= sum < 14'sd0;
            if (sum > 14'sd1023)
                code <= 10'd1023;
            else if (sum < 14'sd0)
                code <= 10'd0;
            else
                code <= sum[9:0];

            if (cal_busy)
                fill <= '0;
            else if (fill != 3'(LATENCY))
                fill <= fill + 3'd1;
            valid <= !cal_busy && fill == 3'(LATENCY);
        end
    end

    // Calibration sequencer. Measurement 0 reads the stage offset with nothing moving. Then
    // 1 to 8 walk up and 9 to 16 walk down from code 0, two half steps a step, the odd one
    // moving the P side and the even one the N side. Readings are summed in units of 1/64
    // quarter LSB, and a step is twice the offset less the readings of its two halves.
    typedef enum logic [1:0] {CAL_SETTLE, CAL_MEASURE, CAL_DONE} cal_state_t;

    cal_state_t         cal_state;
    logic [4:0]         measurement;
    logic signed [16:0] offset_sum;
    logic signed [20:0] running;

    function automatic logic [7:0] thermometer(input logic signed [3:0] level);
        logic [3:0] count;
        count = 4'(level + 4'sd4);
        return 8'((9'd1 << count) - 9'd1);
    endfunction

    // DAC codes of a measurement: where both sides start, and the code the moving side takes
    function automatic logic signed [3:0] base_code(input logic [4:0] index);
        if (index == 5'd0)
            return 4'sd0;
        else if (index <= 5'd8)
            return 4'(signed'((index - 5'd1) >> 1));
        else
            return -4'(signed'((index - 5'd9) >> 1));
    endfunction

    function automatic logic signed [3:0] moved_code(input logic [4:0] index);
        if (index == 5'd0)
            return 4'sd0;
        else if (index <= 5'd8)
            return base_code(index) + 4'sd1;
        else
            return base_code(index) - 4'sd1;
    endfunction

    logic       last_reading;
    logic       step_end;
    logic [4:0] measurement_next;

    logic signed [20:0] running_next;
    logic signed [20:0] step_total;
    logic signed [14:0] rounded;

    assign last_reading = cal_state == CAL_MEASURE && cal_count == 9'(DISCARD + AVERAGE - 1);
    assign step_end = last_reading && measurement != 5'd0 && !measurement[0];
    assign cal_store = last_reading && !measurement[0];
    assign measurement_next = measurement + 5'd1;

    assign running_next = running - 21'(back_end);
    assign step_total = running_next + 21'(offset_sum) + 21'(offset_sum);
    assign rounded = 15'((step_total + 21'sd32) >>> 6);

    always_comb begin
        if (measurement <= 5'd8)
            cal_address = 4'd4 + 4'(measurement >> 1);
        else
            cal_address = 4'd4 - 4'((measurement - 5'd8) >> 1);

        if (measurement == 5'd0)
            cal_weight = '0;
        else if (rounded > 15'sd4095)
            cal_weight = 13'sd4095;
        else if (rounded < -15'sd4096)
            cal_weight = -13'sd4096;
        else
            cal_weight = 13'(rounded);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_state   <= CAL_SETTLE;
            cal_count   <= '0;
            cal_busy    <= 1'b1;
            cal_en      <= 1'b0;
            measurement <= '0;
            offset_sum  <= '0;
            running     <= '0;
            cal_p1      <= thermometer(4'sd0);
            cal_n1      <= thermometer(4'sd0);
            cal_p2      <= thermometer(4'sd0);
            cal_n2      <= thermometer(4'sd0);
        end else if (weight_we) begin
            // a loaded weight ends calibration at once
            cal_state <= CAL_DONE;
            cal_busy  <= 1'b0;
            cal_en    <= 1'b0;
        end else begin
            case (cal_state)
                CAL_SETTLE: begin
                    cal_count <= cal_count + 9'd1;
                    if (cal_count == 9'(SETTLE_CYCLES - 1)) begin
                        cal_state <= CAL_MEASURE;
                        cal_count <= '0;
                        cal_en    <= 1'b1;
                    end
                end

                CAL_MEASURE: begin
                    cal_count <= cal_count + 9'd1;

                    // readings, after the outputs of the previous pattern have left
                    if (cal_count >= 9'(DISCARD)) begin
                        if (measurement == 5'd0)
                            offset_sum <= offset_sum + 17'(back_end);
                        else
                            running <= running_next;
                    end

                    if (step_end)
                        running <= step_total;

                    if (last_reading) begin
                        cal_count   <= '0;
                        measurement <= measurement_next;

                        // the walk down starts again from code 0
                        if (measurement == 5'd8)
                            running <= '0;

                        if (measurement == 5'(MEASUREMENTS - 1)) begin
                            cal_state <= CAL_DONE;
                            cal_busy  <= 1'b0;
                            cal_en    <= 1'b0;
                            cal_p1    <= thermometer(4'sd0);
                            cal_n1    <= thermometer(4'sd0);
                            cal_p2    <= thermometer(4'sd0);
                            cal_n2    <= thermometer(4'sd0);
                        end else begin
                            cal_p1 <= thermometer(base_code(measurement_next));
                            cal_n1 <= thermometer(-base_code(measurement_next));
                            cal_p2 <= thermometer(measurement_next[0] ? moved_code(measurement_next)
                                                                      : base_code(measurement_next));
                            cal_n2 <= thermometer(measurement_next[0] ? -base_code(measurement_next)
                                                                      : -moved_code(measurement_next));
                        end
                    end
                end

                default: begin
                    cal_busy <= 1'b0;
                    cal_en   <= 1'b0;
                end
            endcase
        end
    end

endmodule
