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
    logic        forward;
    logic        forwarding;
    int          skip;
    logic [20:0] decoded_a, decoded_b;
    logic [20:0] reset_a, reset_b;

    initial $readmemh("cosim_codes.mem", codes);

    initial begin
        int fd;
        forward = 1'b0;
        fd = $fopen("cosim_skip.txt", "r");
        if (fd == 0 || $fscanf(fd, "%d", skip) != 1)
            $fatal(1, "cosim_skip.txt holds no edge count");
        $fclose(fd);
        forwarding = skip > 0;
    end

    // A clock gate removes edges, which holds the selection (the step bench's held cycles).
    // The prime pulse after reset is one extra edge that brings cycle 0 to the drivers' inputs
    // before their first clock, as the vectors have it.
    always_latch
        if (!clk)
            enable_latched = enable;

    // A part of a long record starts where the whole record's decoder would be: after the
    // prime pulse, skip more edges 1 fs apart bring its first cycle to the drivers' inputs.
    // The pins keep the reset selection until then, because every change on them costs the
    // analog run time steps.
    always @(negedge prime) begin
        repeat (skip) begin
            #0.000001 forward = 1'b1;
            #0.000001 forward = 1'b0;
        end
        forwarding = 1'b0;
    end

    assign decoder_clk = (clk & enable_latched) | prime | forward;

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
        .sel_a  (decoded_a),
        .sel_b  (decoded_b)
    );

    always_latch
        if (!rst_n) begin
            reset_a = decoded_a;
            reset_b = decoded_b;
        end

    assign sel_a = forwarding ? reset_a : decoded_a;
    assign sel_b = forwarding ? reset_b : decoded_b;

endmodule
