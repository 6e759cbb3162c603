// Back-end flash: seven comparators at j Vref/4, lowered by fine Vref/16, sampling on the
// rising clock edge

`timescale 1ns/1ps

module naiadc_flash (
    input  logic       clk,
    input  real        vin,
    input  logic [1:0] fine,
    output logic [6:0] bits
);
    import naiadc_model_pkg::*;

    localparam int STAGE = 6;

    real threshold_offset [0:6];

    initial begin
        longint unsigned state;
        load();
        state = stream(STAGE, 2);
        for (int i = 0; i < 7; i++) begin
            state = next(state);
            threshold_offset[i] = 1.0e-3 * (comparator_offset_mv + comparator_sigma_mv * gaussian(state));
        end
        bits = 7'b0001111;
    end

    // The -3/4 threshold has no fine shift, as in the circuit, whose network for it has no
    // steered units. Stage 5 keeps the flash input above it but for errors.
    always @(posedge clk) begin
        real shift;
        shift = real'(fine) / 16.0 * vref();
        for (int i = 0; i < 7; i++)
            bits[i] <= vin >= (i - 3) / 4.0 * vref() - (i == 0 ? 0.0 : shift) + threshold_offset[i];
    end

endmodule
