`timescale 1ns / 1ps

module rolid_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dem_en,
    input  logic [7:0]  code,
    output logic [20:0] sel_a,
    output logic [20:0] sel_b
);

    localparam logic [30:0] SEED = 31'h6A09E667;
    localparam int STEPS = 10;

    // both sub-DACs at their balanced zero while in reset
    localparam logic [20:0] SEL_IDLE = 21'h0F00FF;

    function automatic logic [30:0] advance(input logic [30:0] q);
        logic [30:0] next;
        next = q;
        for (int step = 0; step < STEPS; step++)
            next = {next[29:0], next[30] ^ next[27]};
        return next;
    endfunction

    function automatic logic [15:0] rotate(input logic [15:0] value, input logic [3:0] amount);
        logic [31:0] doubled;
        doubled = {value, value} << amount;
        return doubled[31:16];
    endfunction

    function automatic logic [20:0] hold_word(input logic [7:0] value, input logic [3:0] r_h,
                                              input logic s);
        logic [8:0]  units;
        logic [4:0]  upper;
        logic [3:0]  lower;
        logic [15:0] thermometer;
        units = {1'b0, value} + 9'd8;
        upper = units[8:4];
        lower = units[3:0];
        thermometer = upper[4] ? 16'hFFFF : ((16'h1 << upper[3:0]) - 16'h1);
        return {lower[3], lower[2], lower[1], lower[0] & s, lower[0] & ~s,
                rotate(thermometer, r_h)};
    endfunction

    function automatic logic [20:0] zero_word(input logic [3:0] r_z, input logic z);
        return {z, {4{~z}}, rotate(16'h00FF, r_z)};
    endfunction

    logic [30:0] q;
    logic        b_turn;
    logic [20:0] next_a, next_b;
    logic [3:0]  r_h, r_z;
    logic        s, z;

    // random fields of this cycle
    assign r_h = dem_en ? q[3:0] : 4'd0;
    assign s   = dem_en ? q[4]   : 1'b0;
    assign r_z = dem_en ? q[8:5] : 4'd0;
    assign z   = dem_en ? q[9]   : 1'b0;

    // full-period stage on the rising clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            q      <= SEED;
            b_turn <= 1'b0;
            next_a <= SEL_IDLE;
            next_b <= SEL_IDLE;
        end else begin
            q      <= advance(q);
            b_turn <= ~b_turn;
            next_a <= b_turn ? zero_word(r_z, z) : hold_word(code, r_h, s);
            next_b <= b_turn ? hold_word(code, r_h, s) : zero_word(r_z, z);
        end
    end

    // retime onto the drivers' inputs on the falling clock
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_a <= SEL_IDLE;
            sel_b <= SEL_IDLE;
        end else begin
            sel_a <= next_a;
            sel_b <= next_b;
        end
    end

endmodule
