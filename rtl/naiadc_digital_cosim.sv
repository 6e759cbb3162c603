// naiadc_digital as ngspice's d_cosim sees it: few vectors, each under 32 bits, because
// the library generator reorders separate ports and shifts a plain int into wider vectors.
`timescale 1ns/1ps

module naiadc_digital_cosim (
    input  wire [28:0] sense,
    input  wire [17:0] load,
    output wire [16:0] result
);

    // the transistor bench drives the calibration port itself
    wire [31:0] unused_patterns;

    naiadc_digital core (
        .clk         (sense[28]),
        .rst_n       (sense[27]),
        .comp        (sense[26:0]),
        .weight_we   (load[17]),
        .weight_addr (load[16:13]),
        .weight_data (load[12:0]),
        .code        (result[16:7]),
        .ovf         (result[6]),
        .unf         (result[5]),
        .valid       (result[4]),
        .fine        (result[3:2]),
        .cal_en      (result[1]),
        .cal_busy    (result[0]),
        .cal_p1      (unused_patterns[31:24]),
        .cal_n1      (unused_patterns[23:16]),
        .cal_p2      (unused_patterns[15:8]),
        .cal_n2      (unused_patterns[7:0])
    );

endmodule
