// Parameters, random draws and shared equations of the naiadc real-number model

`timescale 1ns/1ps

package naiadc_model_pkg;

    // supply and mismatch
    real vdda = 1.2;
    real seed = 1;
    real mim_sigma_pct_um = 0.0;
    real unit_um [1:5] = '{9.08, 7.02, 5.72, 4.03, 4.03};
    real s1_dac_error_lsb = 0.0;

    // amplifiers, one entry a stage
    real ota_gain_db [1:5] = '{200.0, 200.0, 200.0, 200.0, 200.0};
    real sum_parasitic_ff [1:5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
    real tau_ns [1:5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
    real slew_v_per_ns [1:5] = '{1.0e6, 1.0e6, 1.0e6, 1.0e6, 1.0e6};
    real window_ns [1:5] = '{22.0, 22.0, 22.0, 22.0, 22.0};
    real offset_mv [1:5] = '{0.0, 0.0, 0.0, 0.0, 0.0};
    real offset_sigma_mv [1:5] = '{0.0, 0.0, 0.0, 0.0, 0.0};

    // comparators through their networks, every stage and the flash
    real comparator_offset_mv = 0.0;
    real comparator_sigma_mv = 0.0;

    // stage-1 sampling front end
    real sample_tau_ps = 0.0;
    real sample_tau_slope_per_v = 0.0;
    real sample_tau_curve_per_v2 = 0.0;
    real comparator_skew_ps = 0.0;

    // input-referred noise
    real noise_s1_uv = 0.0;
    real noise_backend_uv = 0.0;

    // unit capacitor values in fF, for the feedback factor with parasitics
    real unit_ff [1:5] = '{124.0, 74.0, 49.0, 24.4, 24.4};

    bit loaded = 0;

    // "sN_name" with N in 1..5 selects entry N of a per-stage table
    function automatic bit set_stage(string name, real value);
        int stage;
        string field;
        if (name.len() < 4 || name[0] != "s" || name[2] != "_") return 0;
        stage = name[1] - "0";
        if (stage < 1 || stage > 5) return 0;
        field = name.substr(3, name.len() - 1);
        if (field == "unit_um") unit_um[stage] = value;
        else if (field == "unit_ff") unit_ff[stage] = value;
        else if (field == "ota_gain_db") ota_gain_db[stage] = value;
        else if (field == "sum_parasitic_ff") sum_parasitic_ff[stage] = value;
        else if (field == "tau_ns") tau_ns[stage] = value;
        else if (field == "slew_v_per_ns") slew_v_per_ns[stage] = value;
        else if (field == "window_ns") window_ns[stage] = value;
        else if (field == "offset_mv") offset_mv[stage] = value;
        else if (field == "offset_sigma_mv") offset_sigma_mv[stage] = value;
        else return 0;
        return 1;
    endfunction

    function automatic bit set_param(string name, real value);
        if (name == "vdda") vdda = value;
        else if (name == "seed") seed = value;
        else if (name == "mim_sigma_pct_um") mim_sigma_pct_um = value;
        else if (name == "s1_dac_error_lsb") s1_dac_error_lsb = value;
        else if (name == "comparator_offset_mv") comparator_offset_mv = value;
        else if (name == "comparator_sigma_mv") comparator_sigma_mv = value;
        else if (name == "sample_tau_ps") sample_tau_ps = value;
        else if (name == "sample_tau_slope_per_v") sample_tau_slope_per_v = value;
        else if (name == "sample_tau_curve_per_v2") sample_tau_curve_per_v2 = value;
        else if (name == "comparator_skew_ps") comparator_skew_ps = value;
        else if (name == "noise_s1_uv") noise_s1_uv = value;
        else if (name == "noise_backend_uv") noise_backend_uv = value;
        else return set_stage(name, value);
        return 1;
    endfunction

    // Every stage calls this at time 0. Without +params the ideal values above stand.
    task automatic load();
        string file, line, name;
        int handle, fields;
        real value;
        if (loaded) return;
        loaded = 1;
        if (!$value$plusargs("params=%s", file)) return;
        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "naiadc_model: cannot open parameter file %s", file);
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            fields = $sscanf(line, "%s %g", name, value);
            if (fields != 2) $fatal(1, "naiadc_model: %s: cannot read '%s'", file, line);
            if (!set_param(name, value)) $fatal(1, "naiadc_model: %s: unknown parameter %s", file, name);
        end
        $fclose(handle);
    endtask

    function automatic real vref();
        return vdda / 2.0;
    endfunction

    // splitmix64, so that every simulator draws the same numbers from the same seed. A
    // stream advances with next() and gives one normal draw at each state.
    function automatic longint unsigned next(longint unsigned state);
        return state + 64'h3C6EF372FE94F82A;
    endfunction

    function automatic real uniform(longint unsigned state);
        longint unsigned z;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        z = z ^ (z >> 31);
        return (real'(z >> 11) + 1.0) / 9007199254740993.0;
    endfunction

    function automatic real gaussian(longint unsigned state);
        return $sqrt(-2.0 * $ln(uniform(state))) * $cos(6.283185307179586 * uniform(state + 64'h9E3779B97F4A7C15));
    endfunction

    // one random stream for each stage and purpose, independent of start-up order
    function automatic longint unsigned stream(int stage, int purpose);
        return longint'(seed) * 64'd1000003 + longint'(stage) * 64'd101 + longint'(purpose);
    endfunction

    // a unit capacitor of the stage, relative to its nominal value
    function automatic real unit_draw(longint unsigned state, int stage);
        return 1.0 + mim_sigma_pct_um / 100.0 / unit_um[stage] * gaussian(state);
    endfunction

    // Settling of a differential output stepping from zero: slewing until the remaining
    // error is within the linear range, then exponential.
    function automatic real settle(real target, int stage);
        real tau, slew, window, magnitude, linear, slewing, error;
        tau = tau_ns[stage];
        slew = slew_v_per_ns[stage];
        window = window_ns[stage];
        if (tau <= 0.0) return target;
        magnitude = (target < 0.0) ? -target : target;
        linear = slew * tau;
        if (magnitude > linear) begin
            slewing = (magnitude - linear) / slew;
            if (slewing >= window) return target * (slew * window) / magnitude;
            error = linear * $exp(-(window - slewing) / tau);
        end else begin
            error = magnitude * $exp(-window / tau);
        end
        return (target < 0.0) ? target + error : target - error;
    endfunction

    function automatic real clip(real value);
        if (value > vref()) return vref();
        if (value < -vref()) return -vref();
        return value;
    endfunction

    function automatic real gain_linear(int stage);
        return 10.0 ** (ota_gain_db[stage] / 20.0);
    endfunction

endpackage
