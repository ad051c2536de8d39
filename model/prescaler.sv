// The defaults from POINTS to WAKE_DELAY are the model bench's parameter set at tt, typed out to six
// significant digits by model/defaults.py. Other corners take the parameters that the model bench
// makes there.
module prescaler #(
    parameter int POINTS = 4,
    parameter real FREQUENCY [POINTS] = '{1e+09, 1.5e+09, 2e+09, 2.5e+09},
    parameter real INPUT_GAIN [POINTS] = '{7.79796, 7.15208, 6.78196, 5.89216},
    parameter real CLOCK_LIMIT [POINTS] = '{0.829107, 0.828206, 0.823433, 0.815398},
    parameter real LEAST_CLOCK [POINTS] = '{0.215544, 0.0954993, 0.0448527, 0.208539},
    parameter real FREE_FREQUENCY [POINTS] = '{9.27775e+08, 9.27775e+08, 9.27775e+08, 9.27775e+08},
    parameter real WAKE_DELAY = 1.527e-08,
    parameter real MINIMUM_SUPPLY = 1.5,
    parameter real MINIMUM_BIAS = 50.0e-6
) (
    input real vdd,
    input real vss,
    input real ibias,
    input real inp,
    input real inn,
    input logic pd,
    output logic out
);
    timeunit 1s;
    timeprecision 1fs;

    function automatic real interpolate(input real values [POINTS], input real frequency);
        if (frequency <= FREQUENCY[0]) return values[0];
        for (int point = 1; point < POINTS; point++) begin
            if (frequency <= FREQUENCY[point]) begin
                real fraction = (frequency - FREQUENCY[point - 1])
                    / (FREQUENCY[point] - FREQUENCY[point - 1]);
                return values[point - 1] + fraction * (values[point] - values[point - 1]);
            end
        end
        return values[POINTS - 1];
    endfunction

    // clock = CLOCK_LIMIT tanh(INPUT_GAIN amplitude / CLOCK_LIMIT), both swings in Vppd
    function automatic real core_clock(input real frequency, input real input_amplitude);
        real limit = interpolate(CLOCK_LIMIT, frequency);
        return limit * $tanh(interpolate(INPUT_GAIN, frequency) * input_amplitude / limit);
    endfunction

    // input frequency and swing
    // fin is taken at the lowest point until two crossings have measured it
    real differential;
    real previous_differential;
    real previous_time;
    bit sampled = 1'b0;
    real crossing_time;
    int unsigned crossings = 0;
    real highest;
    real lowest;
    real fin = FREQUENCY[0];
    real amplitude = 0.0;

    initial forever begin
        automatic real now;
        @(inp, inn);
        now = $realtime;
        differential = inp - inn;
        if (sampled && previous_differential < 0.0 && differential >= 0.0) begin
            automatic real time_at_zero = previous_time + (now - previous_time)
                * previous_differential / (previous_differential - differential);
            if (crossings > 0) begin
                fin = 1.0 / (time_at_zero - crossing_time);
                amplitude = highest - lowest;
            end
            crossing_time = time_at_zero;
            crossings = crossings + 1;
            highest = differential;
            lowest = differential;
        end else if (crossings > 0) begin
            highest = differential > highest ? differential : highest;
            lowest = differential < lowest ? differential : lowest;
        end
        previous_differential = differential;
        previous_time = now;
        sampled = 1'b1;
    end

    // with no crossing for more than two periods of the lowest point the input counts as gone
    function automatic real present_amplitude(input real now);
        return crossings > 0 && now - crossing_time <= 2.0 / FREQUENCY[0] ? amplitude : 0.0;
    endfunction

    function automatic bit dividing(input real now);
        return core_clock(fin, present_amplitude(now)) >= interpolate(LEAST_CLOCK, fin);
    endfunction

    // free oscillation
    bit free_tick = 1'b0;

    initial forever begin
        /* verilator lint_off ZERODLY */
        #(1.0 / interpolate(FREE_FREQUENCY, fin));
        /* verilator lint_on ZERODLY */
        free_tick = !free_tick;
    end

    // core and output
    // An edge at a crossing comes at the first input sample after it, so it lags the interpolated
    // crossing by up to one sample step.
    bit enabled = 1'b0;
    real wake_time;
    int unsigned crossings_seen = 0;
    bit free_tick_seen = 1'b0;
    int unsigned crossings_since_toggle;

    initial begin
        out = 1'b0;
        forever begin
            automatic real now = $realtime;
            automatic bit new_crossing = crossings != crossings_seen;
            automatic bit new_tick = free_tick != free_tick_seen;
            crossings_seen = crossings;
            free_tick_seen = free_tick;
            if (pd || vdd - vss < MINIMUM_SUPPLY || ibias < MINIMUM_BIAS) begin
                enabled = 1'b0;
            end else if (!enabled) begin
                enabled = 1'b1;
                wake_time = now + WAKE_DELAY;
            end

            if (!enabled || now < wake_time) begin
                out = 1'b0;
                crossings_since_toggle = 1;
            end else if (dividing(now)) begin
                if (new_crossing && crossing_time >= wake_time) begin
                    crossings_since_toggle = crossings_since_toggle + 1;
                    if (crossings_since_toggle == 2) begin
                        out = !out;
                        crossings_since_toggle = 0;
                    end
                end
            end else if (new_tick) begin
                out = !out;
            end
            @(crossings, free_tick, vdd, vss, ibias, pd);
        end
    end
endmodule
