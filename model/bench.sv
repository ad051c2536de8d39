/* verilator lint_off DECLFILENAME */
module prescaler_bench;
/* verilator lint_on DECLFILENAME */
    timeunit 1s;
    timeprecision 1fs;

    localparam real PI = 3.141592653589793;

    real fin;
    real vid;
    real input_fraction;
    real stop;
    real pd_fall;
    real step;
    real vdd;
    real vss;
    real ibias;
    real inp;
    real inn;
    logic pd;
    logic out;

`ifdef MODEL_DEFAULTS
    // the module as shipped, with its own parameter defaults
    prescaler macro (
`else
    // POINTS, FREQUENCY, INPUT_GAIN, CLOCK_LIMIT, LEAST_CLOCK, FREE_FREQUENCY and WAKE_DELAY
    `include "prescaler_parameters.svh"

    prescaler #(
        .POINTS(POINTS),
        .FREQUENCY(FREQUENCY),
        .INPUT_GAIN(INPUT_GAIN),
        .CLOCK_LIMIT(CLOCK_LIMIT),
        .LEAST_CLOCK(LEAST_CLOCK),
        .FREE_FREQUENCY(FREE_FREQUENCY),
        .WAKE_DELAY(WAKE_DELAY)
    ) macro (
`endif
        .vdd(vdd),
        .vss(vss),
        .ibias(ibias),
        .inp(inp),
        .inn(inn),
        .pd(pd),
        .out(out)
    );

    always @(posedge out) $display("rise %.15e", $realtime);

    /* verilator lint_off ZERODLY */
    initial begin
        if (!$value$plusargs("fin=%f", fin) || !(fin > 0.0))
            $fatal(1, "+fin= must be a positive frequency");
        if (!$value$plusargs("vid=%f", vid) || !(vid >= 0.0))
            $fatal(1, "+vid= must be a swing of zero or more");
        if (!$value$plusargs("stop=%f", stop) || !(stop > 0.0))
            $fatal(1, "+stop= must be a positive time");
        if (!$value$plusargs("input_fraction=%f", input_fraction)) input_fraction = 1.0;
        if (!$value$plusargs("pd_fall=%f", pd_fall)) pd_fall = 0.0;
        if (!$value$plusargs("step=%f", step)) step = 1.0e-12;
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
        if (!$value$plusargs("ibias=%f", ibias)) ibias = 100.0e-6;
        if (!(step > 0.0)) $fatal(1, "+step= must be a positive time");
        if (!(pd_fall >= 0.0)) $fatal(1, "+pd_fall= must not be negative");
        vss = 0.0;
        pd = pd_fall > 0.0;

        // antiphase sources of vid / 4 each, input_fraction of their swing at the pins
        fork
            forever begin
                // $realtime goes through a real variable first, because Verilator 5.046 truncates
                // it to whole time units where it is multiplied by a real.
                automatic real now = $realtime;
                inp = input_fraction * vid / 4.0 * $sin(2.0 * PI * fin * now);
                inn = -inp;
                #(step);
            end
            if (pd_fall > 0.0) #(pd_fall) pd = 1'b0;
        join_none

        #(stop);
        $display("end %.15e", stop);
        $finish;
    end
    /* verilator lint_on ZERODLY */
endmodule
