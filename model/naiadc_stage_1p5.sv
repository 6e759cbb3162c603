// Stages 3 to 5: 1.5-bit stage, gain two, thresholds at plus and minus Vref/4

`timescale 1ns/1ps

module naiadc_stage_1p5 #(
    parameter int STAGE = 3,
    parameter bit SAMPLE_ON_RISE = 0
) (
    input  logic       clk,
    input  real        vin,
    output logic [1:0] bits,
    output real        residue
);
    import naiadc_model_pkg::*;

    real c1 [0:1];
    real half [0:3];
    real threshold_offset [0:1];
    real offset;

    initial begin
        longint unsigned state;
        load();
        state = stream(STAGE, 1);
        for (int side = 0; side < 2; side++) begin
            state = next(state);
            c1[side] = 2.0 * unit_draw(state, STAGE);
            for (int h = 0; h < 2; h++) begin
                state = next(state);
                half[2 * side + h] = unit_draw(state, STAGE);
            end
        end
        state = stream(STAGE, 2);
        for (int i = 0; i < 2; i++) begin
            state = next(state);
            threshold_offset[i] = 1.0e-3 * (comparator_offset_mv + comparator_sigma_mv * gaussian(state));
        end
        state = next(stream(STAGE, 3));
        offset = 1.0e-3 * (offset_mv[STAGE] + offset_sigma_mv[STAGE] * gaussian(state));
        bits = 2'b01;
        residue = 0.0;
    end

    // P halves on b0 and b1, N halves on the complements of b1 and b0
    function automatic real side_output(int side, real held, logic [1:0] decision);
        real charge, total, level;
        charge = c1[side] * held;
        total = c1[side];
        for (int h = 0; h < 2; h++) begin
            level = (side == 0) ? (decision[h] ? 1.0 : -1.0) : (decision[1 - h] ? -1.0 : 1.0);
            charge += half[2 * side + h] * (held - level * vref() / 2.0);
            total += half[2 * side + h];
        end
        return charge / (c1[side] + (total + sum_parasitic_ff[STAGE] / unit_ff[STAGE]) / gain_linear(STAGE));
    endfunction

    task automatic convert();
        logic [1:0] decision;
        for (int i = 0; i < 2; i++)
            decision[i] = vin >= (2 * i - 1) / 4.0 * vref() + threshold_offset[i];
        bits <= decision;
        residue <= clip(settle(side_output(0, vin / 2.0, decision) - side_output(1, -vin / 2.0, decision)
                               + 2.0 * offset, STAGE));
    endtask

    always @(posedge clk) if (SAMPLE_ON_RISE) convert();
    always @(negedge clk) if (!SAMPLE_ON_RISE) convert();

endmodule
