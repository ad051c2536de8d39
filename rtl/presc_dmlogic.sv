module presc_dmlogic (
    input  logic       clk,
    input  logic       ready,
    input  logic       mc,
    output logic [3:0] request
);

    // Registers hold bit 0 inverted, so every one resets to 0 and the reset selects phase 0.
    logic [3:0] request_inverted;
    logic [3:0] selected;
    logic [3:0] newest;
    logic [3:0] following;
    wire  [3:0] stored;
    logic       single;

    assign selected = ~request_inverted ^ 4'b0001;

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

    assign stored = following ^ 4'b0001;

    // Q drives its request line to the selector alone, and Q_N feeds the next state.
    for (genvar line = 0; line < 4; line++) begin : register
        sky130_fd_sc_hd__dfrbp_1 flop (
            .CLK(clk), .D(stored[line]), .RESET_B(ready), .Q(request[line]), .Q_N(request_inverted[line])
        );
    end

endmodule
