// Back end of naiadc: aligns the 27 comparator bits of the pipeline, counts each stage's
// thermometer code and adds the calibrated stage-1 weight to the binary-weighted back end.
// Stages that decide after ph1 (1, 3, 5) are captured on the rising clock edge and those that
// decide after ph2 (2, 4, flash) on the falling edge, each half a period after its decision.
// The quarter-LSB fraction of the stage-1 weight leaves on fine[1:0] in time for that sample's
// flash decision, so the flash reads floor(r1 + fraction) and the sum is exact.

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
    output logic        cal_busy
);

    localparam int LATENCY = 5;

    // calibration port, tied off until the calibration sequencer exists
    assign cal_en   = 1'b0;
    assign cal_busy = 1'b0;

    // stage-1 weights in quarter LSB, index d1 + 4
    logic signed [12:0] weight [0:8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 9; i++)
                weight[i] <= 13'(signed'(512 * (i - 4)));
        end else if (weight_we && weight_addr < 4'd9) begin
            weight[weight_addr] <= weight_data;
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
    // flash samples until the falling edge after it decides
    logic [1:0] fine_early;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_early <= '0;
            fine       <= '0;
        end else begin
            fine_early <= weight[count1][1:0];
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
    logic signed [13:0] sum;

    assign weight_aligned = weight[count1_d[3]];
    assign sum = 14'sd512
               + 14'(weight_aligned >>> 2)
               + 14'sd32 * (14'(signed'({1'b0, count2_d[3]})) - 14'sd3)
               + 14'sd16 * (14'(signed'({1'b0, count3_d[2]})) - 14'sd1)
               + 14'sd8  * (14'(signed'({1'b0, count4_d[2]})) - 14'sd1)
               + 14'sd4  * (14'(signed'({1'b0, count5_d}))    - 14'sd1)
               + 14'(signed'({1'b0, flash_d})) - 14'sd4;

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

            if (fill != 3'(LATENCY)) begin
                fill <= fill + 3'd1;
            end
            valid <= (fill == 3'(LATENCY));
        end
    end

endmodule
