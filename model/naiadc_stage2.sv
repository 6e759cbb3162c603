// Stage 2: plain 2.5-bit stage, gain four, six comparators, sampling on the rising clock edge

`timescale 1ns/1ps

module naiadc_stage2 (
    input  logic       clk,
    input  real        vin,
    output logic [5:0] bits,
    output real        residue
);
    import naiadc_model_pkg::*;

    localparam int STAGE = 2;

    real c1 [0:1];
    real half [0:11];
    real threshold_offset [0:5];
    real offset;
    real gain;
    longint unsigned noise_state;

    // comparator bit driving each P half (C2a C2b C3a C3b C4a C4b); the N half of the same
    // capacitor takes the mirrored bit
    localparam logic [17:0] DRIVERS = {3'd4, 3'd1, 3'd3, 3'd2, 3'd5, 3'd0};

    initial begin
        longint unsigned state;
        load();
        state = stream(STAGE, 1);
        for (int side = 0; side < 2; side++) begin
            state = next(state);
            c1[side] = 2.0 * unit_draw(state, STAGE);
            for (int h = 0; h < 6; h++) begin
                state = next(state);
                half[6 * side + h] = unit_draw(state, STAGE);
            end
        end
        state = stream(STAGE, 2);
        for (int i = 0; i < 6; i++) begin
            state = next(state);
            threshold_offset[i] = 1.0e-3 * (comparator_offset_mv + comparator_sigma_mv * gaussian(state));
        end
        state = next(stream(STAGE, 3));
        offset = 1.0e-3 * (offset_mv[STAGE] + offset_sigma_mv[STAGE] * gaussian(state));
        noise_state = stream(STAGE, 4);
        gain = (side_output(0, 0.5, 6'b000111) - side_output(1, -0.5, 6'b000111))
             - (side_output(0, 0.0, 6'b000111) - side_output(1, 0.0, 6'b000111));
        bits = 6'b000111;
        residue = 0.0;
    end

    function automatic real side_output(int side, real held, logic [5:0] decision);
        real charge, total, level;
        int driver;
        charge = c1[side] * held;
        total = c1[side];
        for (int h = 0; h < 6; h++) begin
            driver = int'(DRIVERS[3 * h +: 3]);
            if (side == 0) level = decision[driver] ? 1.0 : -1.0;
            else level = decision[5 - driver] ? -1.0 : 1.0;
            charge += half[6 * side + h] * (held - level * vref() / 2.0);
            total += half[6 * side + h];
        end
        return charge / (c1[side] + (total + sum_parasitic_ff[STAGE] / unit_ff[STAGE]) / gain_linear(STAGE));
    endfunction

    // ph2e falls with the rising clock edge; the back end's noise is referred to stage 1's input
    always @(posedge clk) begin
        real held;
        logic [5:0] decision;
        noise_state = next(noise_state);
        held = vin + 4.0e-6 * noise_backend_uv * gaussian(noise_state);
        for (int i = 0; i < 6; i++)
            decision[i] = held >= (2 * i - 5) / 8.0 * vref() + threshold_offset[i];
        bits <= decision;
        residue <= clip(settle(side_output(0, held / 2.0, decision) - side_output(1, -held / 2.0, decision)
                               + 4.0 * offset, STAGE));
    end

endmodule
