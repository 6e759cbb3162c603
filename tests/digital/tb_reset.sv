// Reset test for naiadc_digital: no unknown output bit from the first edge under reset
`timescale 1ns/1ps

module tb_reset;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic [26:0] comp = 'x;
    logic weight_we = 1'b0;
    logic [3:0] weight_addr = '0;
    logic signed [12:0] weight_data = '0;
    logic [9:0] code;
    logic ovf, unf, valid, cal_en, cal_busy;
    logic [1:0] fine;
    logic [7:0] cal_p1, cal_n1, cal_p2, cal_n2;

    naiadc_digital dut (.*);

    always #25 clk = ~clk;

    int unknown = 0;
    int checks = 0;

    task automatic check_outputs;
        logic [48:0] outputs;
        outputs = {code, ovf, unf, valid, fine, cal_en, cal_busy, cal_p1, cal_n1, cal_p2, cal_n2};
        checks++;
        for (int i = 0; i < 49; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    endtask

    task automatic check_cycles(int cycles);
        repeat (cycles) begin
            @(posedge clk) #2 check_outputs();
            @(negedge clk) #2 check_outputs();
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        check_cycles(4);
        @(negedge clk) begin
            comp = {7'b0001111, 2'b01, 2'b01, 2'b01, 6'b000111, 8'b00001111};
            rst_n = 1'b1;
        end
        check_cycles(12);

        // reset again while the first measurement is running
        wait (cal_en);
        repeat (100) @(posedge clk);
        @(negedge clk) rst_n = 1'b0;
        check_cycles(2);
        @(negedge clk) rst_n = 1'b1;
        check_cycles(4);

        // through the end of calibration
        wait (!cal_busy);
        check_cycles(12);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
