// -----------------------------------------------------------------------------
// tb_phase_gen.v      Self-checking testbench of the phase generator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_phase_gen;

    parameter integer DIV     = 128;
    parameter integer DEAD    = 1;
    parameter integer TON     = 3;
    parameter integer PERIODS = 6;    // chop periods checked after reset release

    localparam integer HALF = DIV / 2;
    localparam integer SEEN = 4;      // whole chop periods that must be counted
    localparam real    TICK = 781.25; // 1.28 MHz master clock

    reg  clk   = 1'b0;
    reg  rst_n = 1'b1;
    wire vg1, vg2, vg3, vg4;

    phase_gen #(.DIV(DIV), .DEAD(DEAD), .TON(TON)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .vg1   (vg1),
        .vg2   (vg2),
        .vg3   (vg3),
        .vg4   (vg4)
    );

    always #(TICK / 2) clk = !clk;

    // -------------------------------------------------------------------------
    // Reports
    // -------------------------------------------------------------------------

    integer tick     = 0;   // rising clock edges
    integer half     = 0;   // clock transitions of either sense
    integer failures = 0;

    task automatic fail(input string check, input string text);
        begin
            failures = failures + 1;
            if (failures <= 20)
                $display("FAIL %s DIV=%0d DEAD=%0d TON=%0d tick %0d: %s",
                         check, DIV, DEAD, TON, tick, text);
        end
    endtask

    // -------------------------------------------------------------------------
    // Checks on every change
    // -------------------------------------------------------------------------

    // Overlap
    always @(vg1, vg2)
        if (vg1 === 1'b1 && vg2 === 1'b1)
            fail("overlap", "Vg1 and Vg2 high together");

    // Vg4 against Vg3
    // The skew is counted in clock transitions, and two of them span a whole
    // tick. A skew between a half and a whole tick can therefore fail as well.
    reg     skewed    = 1'b0;
    reg     skew_told = 1'b0;
    integer skew_from = 0;

    task skew_check;
        if (skewed && !skew_told && half - skew_from >= 2) begin
            skew_told = 1'b1;
            fail("skew", "Vg4 not the complement of Vg3 for a whole tick");
        end
    endtask

    always @(vg3, vg4) begin
        skew_check;
        if (vg4 === !vg3)
            skewed = 1'b0;
        else if (!skewed) begin
            skewed    = 1'b1;
            skew_told = 1'b0;
            skew_from = half;
        end
    end

    always @(clk) begin
        half = half + 1;
        if (clk)
            tick = tick + 1;
        skew_check;
    end

    // Changes between two samples
    integer toggles [1:3];
    always @(vg1) toggles[1] = toggles[1] + 1;
    always @(vg2) toggles[2] = toggles[2] + 1;
    always @(vg3) toggles[3] = toggles[3] + 1;

    // -------------------------------------------------------------------------
    // Checks once a tick
    // -------------------------------------------------------------------------

    // Every tick is sampled at the falling clock edge, and an edge of a phase
    // is dated by the rising clock edge before it.
    reg [3:1] was;
    integer   rose    [1:3];   // tick of the last rising edge
    integer   periods [1:3];
    integer   widths  [1:3];
    integer   swaps;

    // Vg3 pulse in progress, opened at -1 for the pulse held by reset
    integer opened, outgoing, left, incoming, arrived;

    task start;
        integer p;
        begin
            was = {vg3, vg2, vg1};
            for (p = 1; p <= 3; p = p + 1) begin
                toggles[p] = 0;
                rose[p]    = -1;
                periods[p] = 0;
                widths[p]  = 0;
            end
            swaps    = 0;
            opened   = -1;
            outgoing = -1;
            incoming = 0;
        end
    endtask

    task sample;
        reg [3:1] now;
        integer   p;
        begin
            now = {vg3, vg2, vg1};

            // Levels
            if (^{now, vg4} === 1'bx)
                fail("unknown", $sformatf("Vg1 to Vg4 = %b%b%b%b", vg1, vg2, vg3, vg4));
            for (p = 1; p <= 3; p = p + 1) begin
                if (toggles[p] > 1)
                    fail("glitch", $sformatf("Vg%0d changed %0d times in one tick", p, toggles[p]));
                toggles[p] = 0;
            end

            // Vg3 rising
            if (now[3] && !was[3]) begin
                if (rose[3] >= 0 && tick - rose[3] != HALF)
                    fail("period", $sformatf("Vg3 rose %0d ticks after its last rise", tick - rose[3]));
                else if (rose[3] >= 0)
                    periods[3] = periods[3] + 1;
                rose[3]  = tick;
                opened   = tick;
                outgoing = 0;
                incoming = 0;
            end

            // Outgoing phase
            for (p = 1; p <= 2; p = p + 1)
                if (!now[p] && was[p]) begin
                    if (rose[p] >= 0 && tick - rose[p] != HALF - DEAD)
                        fail("width", $sformatf("Vg%0d high for %0d ticks", p, tick - rose[p]));
                    else if (rose[p] >= 0)
                        widths[p] = widths[p] + 1;

                    if (!now[3])
                        fail("cover", $sformatf("Vg%0d fell with Vg3 low", p));
                    else if (outgoing != 0)
                        fail("cover", $sformatf("Vg%0d fell in a Vg3 pulse that already had a swap", p));
                    else begin
                        if (tick - opened < 1)
                            fail("cover", $sformatf("Vg3 rose %0d ticks before Vg%0d fell", tick - opened, p));
                        outgoing = p;
                        left     = tick;
                    end
                end

            // Incoming phase
            for (p = 1; p <= 2; p = p + 1)
                if (now[p] && !was[p]) begin
                    if (rose[p] >= 0 && tick - rose[p] != DIV)
                        fail("period", $sformatf("Vg%0d rose %0d ticks after its last rise", p, tick - rose[p]));
                    else if (rose[p] >= 0)
                        periods[p] = periods[p] + 1;
                    rose[p] = tick;

                    if (!now[3])
                        fail("cover", $sformatf("Vg%0d rose with Vg3 low", p));
                    else if (outgoing == 0 || outgoing == p || incoming != 0)
                        fail("cover", $sformatf("Vg%0d rose without the other phase falling first in its Vg3 pulse", p));
                    else begin
                        if (outgoing > 0 && tick - left != DEAD)
                            fail("dead", $sformatf("Vg%0d rose %0d ticks after Vg%0d fell", p, tick - left, outgoing));
                        incoming = p;
                        arrived  = tick;
                    end
                end

            // Vg3 falling
            if (!now[3] && was[3]) begin
                if (opened >= 0 && tick - opened != TON)
                    fail("width", $sformatf("Vg3 high for %0d ticks", tick - opened));
                else if (opened >= 0)
                    widths[3] = widths[3] + 1;

                if (incoming == 0)
                    fail("cover", "Vg3 pulse without a swap");
                else if (tick - arrived < 1)
                    fail("cover", $sformatf("Vg3 fell %0d ticks after Vg%0d rose", tick - arrived, incoming));
                else if (outgoing > 0)
                    swaps = swaps + 1;
            end

            was = now;
        end
    endtask

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    // Reset is asserted between clock edges and read at the next rising edge,
    // before the flip-flops update, so a synchronous reset fails.
    task reset_check;
        begin
            @(negedge clk) rst_n = 1'b0;
            repeat (3) begin
                @(posedge clk);
                if (vg1 !== 1'b0 || vg2 !== 1'b0 || vg3 !== 1'b1 || vg4 !== 1'b0)
                    fail("reset", $sformatf("Vg1 to Vg4 = %b%b%b%b in reset", vg1, vg2, vg3, vg4));
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    integer wait_ticks;

    initial begin
        // Reset from power-up
        reset_check;
        @(negedge clk) rst_n = 1'b1;
        start;

        // Checked periods
        repeat (PERIODS * DIV) begin
            @(negedge clk);
            sample;
        end

        // Counts
        if (periods[1] < SEEN || periods[2] < SEEN || periods[3] < 2 * SEEN)
            fail("seen", $sformatf("periods counted Vg1 %0d, Vg2 %0d, Vg3 %0d half periods",
                                   periods[1], periods[2], periods[3]));
        if (widths[1] < SEEN || widths[2] < SEEN || widths[3] < 2 * SEEN || swaps < 2 * SEEN)
            fail("seen", $sformatf("widths counted Vg1 %0d, Vg2 %0d, Vg3 %0d, swaps %0d",
                                   widths[1], widths[2], widths[3], swaps));

        // Reset in the middle of a Vg1 phase
        wait_ticks = 0;
        while (!(vg1 === 1'b1 && vg3 === 1'b0) && wait_ticks < DIV) begin
            @(negedge clk);
            wait_ticks = wait_ticks + 1;
        end
        if (wait_ticks == DIV)
            fail("seen", "no Vg1 phase found for the reset check");
        reset_check;

        if (failures == 0) begin
            $display("PASS phase_gen DIV=%0d DEAD=%0d TON=%0d", DIV, DEAD, TON);
            $finish(0);
        end
        $fatal(1, "FAIL phase_gen DIV=%0d DEAD=%0d TON=%0d: %0d failed checks", DIV, DEAD, TON, failures);
    end

endmodule
