module presc_dmlogic (
    input  logic       clk,
    input  logic       ready,
    input  logic       mc,
    output logic [3:0] request
);

    // Registers hold bit 0 inverted, so every one resets to 0 and the reset selects phase 0.
    logic [3:0] pointer;
    logic [3:0] selected;
    logic [3:0] newest;
    logic [3:0] following;
    logic       single;

    assign selected = pointer ^ 4'b0001;

    always_comb begin
        for (int j = 0; j < 4; j++)
            newest[j] = selected[j] & ~selected[(j + 1) % 4];
        single = (newest == 4'b0001) || (newest == 4'b0010) || (newest == 4'b0100)
              || (newest == 4'b1000);

        // any pattern without exactly one newest line falls back to phase 0
        following = 4'b0001;
        if (single)
            for (int j = 0; j < 4; j++)
                following[j] = newest[j] | (mc & newest[(j + 3) % 4]);
    end

    // The request lines come from a second copy of the pointer, so each one drives the selector
    // alone. rtl/synth.tcl marks both banks keep, because Yosys would otherwise merge them.
    logic [3:0] request_q;

    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            pointer   <= 4'b0000;
            request_q <= 4'b0000;
        end else begin
            pointer   <= following ^ 4'b0001;
            request_q <= following ^ 4'b0001;
        end
    end

    assign request = request_q;

endmodule
