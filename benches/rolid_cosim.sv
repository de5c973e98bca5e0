`timescale 1ns / 1fs

module rolid_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        prime,
    output logic [20:0] sel_a,
    output logic [20:0] sel_b
);

    // codes by decoder cycle, copied into the run folder by the bench
    logic [7:0]  codes [0:255];
    logic [7:0]  index;
    logic        enable_latched;
    logic        decoder_clk;

    initial $readmemh("cosim_codes.mem", codes);

    // A clock gate removes edges, which holds the selection (the step bench's held cycles).
    // The prime pulse after reset is one extra edge that brings cycle 0 to the drivers' inputs
    // before their first clock, as the vectors have it.
    always_latch
        if (!clk)
            enable_latched = enable;

    assign decoder_clk = (clk & enable_latched) | prime;

    always_ff @(posedge decoder_clk or negedge rst_n) begin
        if (!rst_n)
            index <= '0;
        else if (index != 8'hFF)
            index <= index + 8'd1;
    end

    // Outputs change at the input's time: d_cosim adds the clock-to-output delay, because
    // Icarus running ahead of the analog time stops the run at a rejected time step.
    rolid_decoder decoder (
        .clk    (decoder_clk),
        .rst_n  (rst_n),
        .dem_en (1'b1),
        .code   (codes[index]),
        .sel_a  (sel_a),
        .sel_b  (sel_b)
    );

endmodule
