// Gain step sequencer
`timescale 1ns / 1ps

module lna_ctrl #(
    parameter int SETTLE   = 16,
    parameter int OFF_WAIT = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    output logic       bias_off,
    output logic       byp_on,
    output logic       byp_iso,
    output logic       ready
);

    localparam int LIMIT = SETTLE > OFF_WAIT ? SETTLE : OFF_WAIT;
    localparam int WIDTH = LIMIT > 1 ? $clog2(LIMIT + 1) : 1;

    logic [1:0]       sync;
    logic             reset_n;
    logic             want_gain, want_bypass;
    logic             held_gain, held_bypass;
    logic [WIDTH-1:0] age;
    logic             bias_off_next, byp_on_next, byp_iso_next, ready_next;
    logic             settled;

    // Release the reset through two flops
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign reset_n = sync[1];

    // Decode the mode
    assign want_gain   = mode == 2'b01;
    assign want_bypass = mode == 2'b10;

    // Step the outputs toward the requested mode
    // bias_off may fall only from an open, grounded path, and the path may
    // close or lose its ground only with the bias already off. Every next
    // state therefore keeps the rule of the path, whatever state it starts
    // from, and a sequence cut short by a new request needs no special case.
    assign bias_off_next = !(want_gain && !byp_on && byp_iso);
    assign byp_on_next   = want_bypass && bias_off && !byp_iso;
    assign byp_iso_next  = want_bypass ? byp_iso && !(bias_off && age >= OFF_WAIT)
                                       : byp_iso || !byp_on;

    // Count cycles since bias_off last changed
    // The count starts from zero after reset, so a bypass requested at once
    // still waits OFF_WAIT cycles for a bias that the reset has just cut.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                       age <= '0;
        else if (bias_off_next != bias_off) age <= 1;
        else if (age != LIMIT)              age <= age + 1'b1;

    // Declare ready once the outputs match an unchanged target
    // Off waits OFF_WAIT cycles too, so that ready also means both stages are
    // down when the transmitter may start.
    assign settled    = age >= (want_gain ? SETTLE : OFF_WAIT);
    assign ready_next = want_gain == held_gain && want_bypass == held_bypass
                        && bias_off == !want_gain && byp_on == want_bypass
                        && byp_iso == !want_bypass && settled;

    // Register the target and the outputs
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            held_gain   <= 1'b0;
            held_bypass <= 1'b0;
            bias_off    <= 1'b1;
            byp_on      <= 1'b0;
            byp_iso     <= 1'b1;
            ready       <= 1'b0;
        end else begin
            held_gain   <= want_gain;
            held_bypass <= want_bypass;
            bias_off    <= bias_off_next;
            byp_on      <= byp_on_next;
            byp_iso     <= byp_iso_next;
            ready       <= ready_next;
        end

endmodule
