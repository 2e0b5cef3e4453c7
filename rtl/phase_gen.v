// -----------------------------------------------------------------------------
// phase_gen.v      Chopper switch phases from the master clock
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module phase_gen #(
    parameter integer DIV  = 128,   // ticks per chop period, even
    parameter integer DEAD = 1,     // ticks between Vg1 and Vg2
    parameter integer TON  = 3      // Vg3 pulse in ticks, at least DEAD + 2
) (
    input  wire clk,
    input  wire rst_n,
    output reg  vg1,
    output reg  vg2,
    output reg  vg3,
    output reg  vg4
);

    localparam integer WIDTH = $clog2(DIV);

    // Tick places at the counter's width
    localparam [WIDTH-1:0] LAST        = WIDTH'(DIV - 1);
    localparam [WIDTH-1:0] HALF        = WIDTH'(DIV / 2);
    localparam [WIDTH-1:0] LEAD        = 1;                 // Vg3 ahead of the first swap edge
    localparam [WIDTH-1:0] TURN_ON     = WIDTH'(1 + DEAD);  // incoming switch, LEAD + DEAD
    localparam [WIDTH-1:0] PULSE_TICKS = WIDTH'(TON);

    // Parameter bounds
    initial begin
        if (DIV < 8 || DIV % 2 != 0) $fatal(1, "phase_gen: DIV = %0d must be even and 8 or more", DIV);
        if (DEAD < 1)                $fatal(1, "phase_gen: DEAD = %0d must be 1 or more", DEAD);
        if (TON < DEAD + 2)          $fatal(1, "phase_gen: TON = %0d must be DEAD + 2 or more", TON);
        if (TON >= DIV / 2 - 1)      $fatal(1, "phase_gen: TON = %0d must be below DIV / 2 - 1", TON);
    end

    // Tick counter
    reg  [WIDTH-1:0] count;
    wire [WIDTH-1:0] next = (count == LAST) ? {WIDTH{1'b0}} : count + 1'b1;

    // Decode of the next tick, so that every phase leaves a flip-flop
    wire first  = next < HALF;
    wire [WIDTH-1:0] place = first ? next : next - HALF;
    wire pulse  = place < PULSE_TICKS;
    wire q1_on  = first  && place >= TURN_ON || !first && place < LEAD;
    wire q2_on  = !first && place >= TURN_ON ||  first && place < LEAD;

    // Reset holds M on REF through Q3, with Q1 and Q2 open.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= {WIDTH{1'b0}};
            vg1   <= 1'b0;
            vg2   <= 1'b0;
            vg3   <= 1'b1;
            vg4   <= 1'b0;
        end else begin
            count <= next;
            vg1   <= q1_on;
            vg2   <= q2_on;
            vg3   <= pulse;
            vg4   <= !pulse;
        end
    end

endmodule
