`timescale 1ns / 1ps

module dmlogic_step_tb;

    logic       clk = 1'b0;
    logic       ready;
    logic       mc = 1'b0;
    logic [3:0] request;

    presc_dmlogic dut (.clk(clk), .ready(ready), .mc(mc), .request(request));

    task automatic edge_of_clk;
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    // the kit's flip-flops hold their state inside primitives, so a pattern is clocked in through D
    logic [3:0] pattern;

    task load;
        force dut.stored = pattern;
        edge_of_clk();
        release dut.stored;
    endtask

    initial begin
        // reset, then its release and two steps with mc high
        ready = 1'b0;
        #1 $display("reset %b", request);
        edge_of_clk();
        $display("reset_clocked %b", request);
        ready = 1'b1;
        mc = 1'b1;
        #1 $display("released %b", request);
        edge_of_clk();
        $display("after_release %b", request);
        edge_of_clk();
        $display("after_release %b", request);

        // every pattern with mc low and high
        for (int mode = 0; mode < 2; mode++)
            for (int state = 0; state < 16; state++) begin
                mc = mode[0];
                pattern = state[3:0] ^ 4'b0001;
                load();
                #1;
                edge_of_clk();
                $display("step %b %b %b", state[3:0], mc, request);
            end

        // reset from a moving pattern acts at once
        pattern = 4'b0110;
        load();
        #1 $display("before_reset %b", request);
        ready = 1'b0;
        #1 $display("reset_async %b", request);
        $finish;
    end

endmodule
