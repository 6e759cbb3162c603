// naiadc real-number model: the five stages and the flash, presenting the 27 comparator bits
// with the transistor converter's clock relation. Stages 1, 3 and 5 sample and decide on the
// falling clock edge (end of ph1) and stages 2, 4 and the flash on the rising edge (end of
// ph2), so the logic captures each on the opposite edge. Parameters come from +params=FILE.

`timescale 1ns/1ps

module naiadc_model (
    input  logic        clk,
    input  real         vin,
    input  logic [1:0]  fine,
    input  logic        cal_en,
    input  logic [7:0]  cal_p1,
    input  logic [7:0]  cal_n1,
    input  logic [7:0]  cal_p2,
    input  logic [7:0]  cal_n2,
    output logic [26:0] comp
);

    real residue1, residue2, residue3, residue4, residue5;

    naiadc_stage1 stage1 (
        .clk, .vin, .cal_en, .cal_p1, .cal_n1, .cal_p2, .cal_n2,
        .bits(comp[7:0]), .residue(residue1)
    );

    naiadc_stage2 stage2 (.clk, .vin(residue1), .bits(comp[13:8]), .residue(residue2));

    naiadc_stage_1p5 #(.STAGE(3), .SAMPLE_ON_RISE(0)) stage3 (
        .clk, .vin(residue2), .bits(comp[15:14]), .residue(residue3)
    );
    naiadc_stage_1p5 #(.STAGE(4), .SAMPLE_ON_RISE(1)) stage4 (
        .clk, .vin(residue3), .bits(comp[17:16]), .residue(residue4)
    );
    naiadc_stage_1p5 #(.STAGE(5), .SAMPLE_ON_RISE(0)) stage5 (
        .clk, .vin(residue4), .bits(comp[19:18]), .residue(residue5)
    );

    naiadc_flash flash (.clk, .vin(residue5), .fine, .bits(comp[26:20]));

endmodule
