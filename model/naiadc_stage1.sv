// Stage 1: bootstrapped sampling front end, eight comparators and the domain-extended MDAC
// with nine codes. Calibration samples VCM on C1 and the ph1 pattern on the DAC halves.

`timescale 1ns/1ps

module naiadc_stage1 (
    input  logic       clk,
    input  real        vin,
    input  logic       cal_en,
    input  logic [7:0] cal_p1,
    input  logic [7:0] cal_n1,
    input  logic [7:0] cal_p2,
    input  logic [7:0] cal_n2,
    output logic [7:0] bits,
    output real        residue
);
    import naiadc_model_pkg::*;

    localparam int STAGE = 1;

    // C1 of each side, then the halves C2a C2b C3a C3b C4a C4b, P side first. C1 is one
    // draw for both of its units, like the kit's m=2.
    real c1 [0:1];
    real half [0:11];
    real threshold_offset [0:7];
    real offset;
    real true_weight [0:8];
    longint unsigned noise_state;

    // DAC level of half h, in Vref/2 from VCM, for one side's thermometer
    function automatic real level(logic [7:0] t, int h);
        case (h)
            0: return !t[0] ? -2.0 : t[7] ? 2.0 : t[1] ? 1.0 : -1.0;
            1: return !t[0] ? -2.0 : t[7] ? 2.0 : t[6] ? 1.0 : -1.0;
            2: return t[3] ? 1.0 : -1.0;
            3: return t[4] ? 1.0 : -1.0;
            4: return t[2] ? 1.0 : -1.0;
            default: return t[5] ? 1.0 : -1.0;
        endcase
    endfunction

    function automatic logic [7:0] thermometer(int code);
        logic [7:0] t;
        for (int i = 0; i < 8; i++) t[i] = (i < code + 4);
        return t;
    endfunction

    function automatic logic [7:0] mirror(logic [7:0] t);
        logic [7:0] m;
        for (int i = 0; i < 8; i++) m[i] = !t[7 - i];
        return m;
    endfunction

    // One side of the flip-around MDAC: charge sampled in ph1 on C1 and the halves (the input,
    // or VCM and the ph1 pattern in calibration), then C1 across the amplifier and the halves
    // on their ph2 levels, the virtual ground off by the output over the OTA gain.
    function automatic real side_output(int side, real held, logic calibrating, logic [7:0] first, logic [7:0] second);
        real charge, total, sampled;
        charge = calibrating ? 0.0 : c1[side] * held;
        total = c1[side];
        for (int h = 0; h < 6; h++) begin
            sampled = calibrating ? level(first, h) * vref() / 2.0 : held;
            charge += half[6 * side + h] * (sampled - level(second, h) * vref() / 2.0);
            total += half[6 * side + h];
        end
        return charge / (c1[side] + (total + sum_parasitic_ff[STAGE] / unit_ff[STAGE]) / gain_linear(STAGE));
    endfunction

    function automatic real mdac(real held, logic calibrating, logic [7:0] p1, logic [7:0] n1, logic [7:0] p2, logic [7:0] n2);
        return side_output(0, held / 2.0, calibrating, p1, p2) - side_output(1, -held / 2.0, calibrating, n1, n2);
    endfunction

    // capacitors, offsets and the true code weights in back-end LSB
    initial begin
        longint unsigned state;
        load();
        state = stream(STAGE, 1);
        for (int side = 0; side < 2; side++) begin
            state = next(state);
            c1[side] = 2.0 * unit_draw(state, STAGE);
            for (int h = 0; h < 6; h++) begin
                state = next(state);
                half[6 * side + h] = unit_draw(state, STAGE) * (1.0 + s1_dac_error_lsb / 128.0);
            end
        end
        state = stream(STAGE, 2);
        for (int i = 0; i < 8; i++) begin
            state = next(state);
            threshold_offset[i] = 1.0e-3 * (comparator_offset_mv + comparator_sigma_mv * gaussian(state));
        end
        state = next(stream(STAGE, 3));
        offset = 1.0e-3 * (offset_mv[STAGE] + offset_sigma_mv[STAGE] * gaussian(state));
        noise_state = stream(STAGE, 4);

        for (int d = -4; d <= 4; d++)
            true_weight[d + 4] = -128.0 / vref() * (mdac(0.0, 1'b1, 8'h0f, 8'h0f, thermometer(d), thermometer(-d))
                                                   - mdac(0.0, 1'b1, 8'h0f, 8'h0f, 8'h0f, 8'h0f));
        bits = 8'h0f;
        residue = 0.0;
    end

    // Tracking of the bottom plates (P, N) and of the comparator networks (P, N, skewed), first
    // order with an on-resistance that varies with the input. Between two input events the
    // input is taken as a straight line.
    real track [0:3];
    real last_vin = 0.0;
    realtime last_time = 0;

    function automatic real time_constant(real single_ended, int path);
        real tau;
        tau = 1.0e-3 * sample_tau_ps * (1.0 + sample_tau_slope_per_v * single_ended
                                        + sample_tau_curve_per_v2 * single_ended * single_ended);
        if (path == 1) tau += 1.0e-3 * comparator_skew_ps;
        return (tau > 0.0) ? tau : 0.0;
    endfunction

    task automatic advance(real next_vin);
        real step_ns, start, stop, slope, tau;
        step_ns = ($realtime - last_time) / 1.0ns;
        for (int k = 0; k < 4; k++) begin
            start = (k % 2 == 0) ? last_vin / 2.0 : -last_vin / 2.0;
            stop = (k % 2 == 0) ? next_vin / 2.0 : -next_vin / 2.0;
            tau = time_constant((start + stop) / 2.0, k / 2);
            if (tau == 0.0) begin
                track[k] = stop;
            end else if (step_ns > 0.0) begin
                slope = (stop - start) / step_ns;
                track[k] = stop - slope * tau + (track[k] - start + slope * tau) * $exp(-step_ns / tau);
            end
        end
        last_vin = next_vin;
        last_time = $realtime;
    endtask

    always @(vin) advance(vin);

    // sampling instant: ph1e falls with the clock
    always @(negedge clk) begin
        real noise, held, seen, target;
        logic [7:0] decision;
        advance(vin);
        noise_state = next(noise_state);
        noise = 1.0e-6 * noise_s1_uv * gaussian(noise_state);
        held = track[0] - track[1] + noise;
        seen = cal_en ? 0.0 : track[2] - track[3];
        for (int i = 0; i < 8; i++)
            decision[i] = seen >= (2 * i - 7) / 8.0 * vref() + threshold_offset[i];
        if (cal_en)
            target = mdac(0.0, 1'b1, cal_p1, cal_n1, cal_p2, cal_n2) + 4.0 * noise;
        else
            target = mdac(held, 1'b0, decision, mirror(decision), decision, mirror(decision));
        bits <= decision;
        residue <= clip(settle(target + 4.0 * offset, STAGE));
    end

endmodule
