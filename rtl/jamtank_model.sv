`timescale 1ns / 1ps

module jamtank_model #(
    parameter string PARAMETERS = "jamtank_model.params",
    parameter int SYNC_STAGES = 2,
    parameter int BIAS_CYCLES = 8,
    parameter int READY_CYCLES = 4
) (
    input  logic       clk_ref,
    input  logic       en,
    input  logic       bias_en,
    input  logic       settle,
    input  logic       core_en,
    input  logic [2:0] band,
    input  real        vtune,
    output real        freq_hz,
    output real        kvco_hz_per_v,
    output real        amplitude_vpp,
    output logic       amplitude_ok,
    output logic       settled,
    output real        ready_ns
);

    localparam real PI = 3.14159265358979;
    localparam real FLAG_VPP = 0.4;
    localparam real SETTLED_SHARE = 0.9;
    localparam real KVCO_STEP_V = 0.01;
    localparam int AMPLITUDES = 5;
    localparam int TUNES = 11;
    localparam int LOSS_POINTS = 6;

    // parameters, per side of the tank
    real l_side;
    real c_fixed;
    real i_tail;
    real start_vpp;
    real c_bank [0:7];
    real growth [0:7];
    real loss_frequency [0:LOSS_POINTS-1];
    real g_tank [0:7][0:LOSS_POINTS-1];
    real amplitude_grid [0:AMPLITUDES-1];
    real c_core [0:AMPLITUDES-1];
    real i_core [0:AMPLITUDES-1];
    real tune_grid [0:TUNES-1];
    real c_var [0:AMPLITUDES-1][0:TUNES-1];
    bit  loaded = 0;

    // an even grid ends where its first step, repeated, takes it
    function automatic bit even(real first, real second, real last, int count);
        real step;
        step = second - first;
        return step > 0 && $abs(first + (count - 1) * step - last) < 1e-6 * step;
    endfunction

    // parameter file
    task automatic load(input string file);
        integer handle, fields, code, index, point;
        integer count;
        string key;
        string line;
        real value;
        count = 0;
        handle = $fopen(file, "r");
        if (handle == 0) $fatal(1, "jamtank_model: cannot open %s", file);
        while ($fgets(line, handle)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s %f", key, value);
            if (fields != 2) $fatal(1, "jamtank_model: %s: unreadable line %s", file, line);
            count++;
            code = 0;
            index = 0;
            point = 0;
            if (key == "l_side_h") l_side = value;
            else if (key == "c_fixed_f") c_fixed = value;
            else if (key == "i_tail_a") i_tail = value;
            else if (key == "start_vpp") start_vpp = value;
            else if ($sscanf(key, "c_bank_f.%d", code) == 1) c_bank[code] = value;
            else if ($sscanf(key, "growth_per_s.%d", code) == 1) growth[code] = value;
            else if ($sscanf(key, "loss_frequency_hz.%d", index) == 1) loss_frequency[index] = value;
            else if ($sscanf(key, "g_tank_s.%d.%d", code, index) == 2) g_tank[code][index] = value;
            else if ($sscanf(key, "amplitude_vpp.%d", index) == 1) amplitude_grid[index] = value;
            else if ($sscanf(key, "c_core_f.%d", index) == 1) c_core[index] = value;
            else if ($sscanf(key, "i_core_a.%d", index) == 1) i_core[index] = value;
            else if ($sscanf(key, "tune_v.%d", point) == 1) tune_grid[point] = value;
            else if ($sscanf(key, "c_var_f.%d.%d", index, point) == 2) c_var[index][point] = value;
            else $fatal(1, "jamtank_model: %s: unknown parameter %s", file, key);
            if (code < 0 || code > 7 || index < 0 || index >= AMPLITUDES + LOSS_POINTS || point < 0 || point >= TUNES)
                $fatal(1, "jamtank_model: %s: index out of range in %s", file, key);
        end
        $fclose(handle);
        if (count != 4 + 8 * (2 + LOSS_POINTS) + LOSS_POINTS + AMPLITUDES * (3 + TUNES) + TUNES)
            $fatal(1, "jamtank_model: %s holds %0d parameters", file, count);
        if (!even(amplitude_grid[0], amplitude_grid[1], amplitude_grid[AMPLITUDES-1], AMPLITUDES) ||
            !even(tune_grid[0], tune_grid[1], tune_grid[TUNES-1], TUNES) ||
            !even(loss_frequency[0], loss_frequency[1], loss_frequency[LOSS_POINTS-1], LOSS_POINTS))
            $fatal(1, "jamtank_model: %s: a grid is not evenly spaced", file);
    endtask

    function automatic real between(real x, real x0, real x1, real y0, real y1);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // segment of an even grid below x, clamped to the end segments so that outside values extrapolate
    function automatic int segment(real x, real first, real last, int count);
        int index;
        index = int'($floor((x - first) / (last - first) * (count - 1)));
        if (index < 0) index = 0;
        if (index > count - 2) index = count - 2;
        return index;
    endfunction

    function automatic real core_capacitance(real amplitude);
        int a;
        a = segment(amplitude, amplitude_grid[0], amplitude_grid[AMPLITUDES-1], AMPLITUDES);
        return between(amplitude, amplitude_grid[a], amplitude_grid[a+1], c_core[a], c_core[a+1]);
    endfunction

    function automatic real varactor_capacitance(real tune, real amplitude);
        int a, t;
        real low, high;
        a = segment(amplitude, amplitude_grid[0], amplitude_grid[AMPLITUDES-1], AMPLITUDES);
        t = segment(tune, tune_grid[0], tune_grid[TUNES-1], TUNES);
        low = between(tune, tune_grid[t], tune_grid[t+1], c_var[a][t], c_var[a][t+1]);
        high = between(tune, tune_grid[t], tune_grid[t+1], c_var[a+1][t], c_var[a+1][t+1]);
        return between(amplitude, amplitude_grid[a], amplitude_grid[a+1], low, high);
    endfunction

    function automatic real tank_loss(int code, real frequency);
        int k;
        k = segment(frequency, loss_frequency[0], loss_frequency[LOSS_POINTS-1], LOSS_POINTS);
        return between(frequency, loss_frequency[k], loss_frequency[k+1], g_tank[code][k], g_tank[code][k+1]);
    endfunction

    // A = (2 / pi) I_tail Rp as a differential peak, limited to the swing that the headroom allows. The
    // pair's fundamental current under drive falls below (2 / pi) I_tail as its headroom runs out, and the
    // swing settles where that current meets the tank loss.
    function automatic real steady_amplitude(real loss);
        int a;
        real excess0, excess1, balance, limited;
        a = 0;
        excess0 = i_core[0] - loss * amplitude_grid[0] / 4;
        excess1 = i_core[1] - loss * amplitude_grid[1] / 4;
        while (a < AMPLITUDES - 2 && excess1 > 0) begin
            a++;
            excess0 = excess1;
            excess1 = i_core[a+1] - loss * amplitude_grid[a+1] / 4;
        end
        balance = between(0, excess0, excess1, amplitude_grid[a], amplitude_grid[a+1]);
        limited = 8 / PI * i_tail / loss;
        return balance < limited ? balance : limited;
    endfunction

    // f = 1 / (2 pi sqrt(L (C_fixed + C_core(A) + C_bank(b) + C_var(vtune, A)))), with A from the loss at f
    task automatic operate(input int code, input real tune, output real frequency, output real amplitude);
        real capacitance;
        amplitude = amplitude_grid[AMPLITUDES / 2];
        repeat (6) begin
            capacitance = c_fixed + core_capacitance(amplitude) + c_bank[code] + varactor_capacitance(tune, amplitude);
            frequency = 1 / (2 * PI * $sqrt(l_side * capacitance));
            amplitude = steady_amplitude(tank_loss(code, frequency));
        end
    endtask

    // band map
    real steady_vpp;

    always @(band or vtune or loaded) begin
        real low, high, unused;
        if (loaded) begin
            operate(band, vtune, freq_hz, steady_vpp);
            operate(band, vtune - KVCO_STEP_V, low, unused);
            operate(band, vtune + KVCO_STEP_V, high, unused);
            // positive when the frequency falls as vtune rises
            kvco_hz_per_v = (low - high) / (2 * KVCO_STEP_V);
        end
    end

    // envelope from the bench's noise start, growing at the small-signal rate until it settles
    always @(posedge core_en or negedge core_en or negedge en or posedge loaded) begin : envelope
        realtime start;
        real grown;
        amplitude_vpp = 0;
        if (loaded && core_en && en) begin
            start = $realtime;
            grown = start_vpp;
            while (core_en && en && grown < steady_vpp) begin
                amplitude_vpp = grown;
                #0.05;
                grown = start_vpp * $exp(growth[band] * ($realtime - start) * 1e-9);
            end
            // core_en or en may have fallen during the growth, after the event that started it
            amplitude_vpp = core_en && en ? steady_vpp : 0;
        end
    end

    always @* amplitude_ok = amplitude_vpp >= FLAG_VPP;
    always @* settled = amplitude_vpp >= SETTLED_SHARE * steady_vpp && steady_vpp > 0 && !settle && bias_en;

    // wake-up time from the counts: synchronizer, bias phase, core phase
    always @(posedge en or negedge en) begin : counts
        realtime rise;
        int edges;
        ready_ns = 0;
        if (en) begin
            rise = $realtime;
            edges = 0;
            while (en && edges < SYNC_STAGES + BIAS_CYCLES + READY_CYCLES) begin
                @(posedge clk_ref or negedge en);
                if (en) edges++;
            end
            if (en) ready_ns = $realtime - rise;
        end
    end

    initial begin
        string file;
        if (!$value$plusargs("jamtank_parameters=%s", file)) file = PARAMETERS;
        load(file);
        loaded = 1;
    end

endmodule
