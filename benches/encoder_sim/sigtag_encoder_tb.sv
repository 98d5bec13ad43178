// Self-checking bench of the hit encoder against the model's reference function
// (sigtag_model_pkg::lookup). It drives ematch, valid and search after each falling clk edge and
// checks the three registered outputs 2 ns after each rising edge: the lookup's result where
// search was high at the edge, the previous result where it was low (clock gated). Cases:
// directed (no line, each line alone, all lines, a stale duplicate at a lower index, a valid
// duplicate, lines with no valid flag, search low), then random ones from a fixed seed.
// Prints "checks = N" and "failures = N".
`timescale 1ns / 1ps

module sigtag_encoder_tb;
    import sigtag_model_pkg::*;

    localparam real PERIOD_NS = 20.0;      // 50 MHz, the macro's clock
    localparam int  RANDOM_CASES = 2000;

    logic [15:0] ematch;
    logic [15:0] valid;
    logic        clk;
    logic        search;
    logic        rst_n;
    logic        hit;
    logic [3:0]  hit_index;
    logic        multi_hit;

    sigtag_encoder dut (
        .ematch   (ematch),
        .valid    (valid),
        .clk      (clk),
        .search   (search),
        .rst_n    (rst_n),
        .hit      (hit),
        .hit_index(hit_index),
        .multi_hit(multi_hit)
    );

    int checks = 0;
    int failures = 0;
    lookup_t held = '0;   // what the registers hold

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // one cycle: apply after the falling edge, check after the next rising edge
    task automatic cycle(input logic [15:0] lines, input logic [15:0] flags, input logic look,
                         input string name);
        @(negedge clk);
        ematch = lines;
        valid = flags;
        search = look;
        @(posedge clk);
        if (look) held = lookup(lines, flags);
        #2;
        checks++;
        if ({hit, hit_index, multi_hit} !== {held.hit, held.index, held.multi}) begin
            failures++;
            $display("FAIL %s: ematch %h valid %h search %b: got hit %b index %0d multi %b, expected %b %0d %b",
                     name, lines, flags, look, hit, hit_index, multi_hit, held.hit, held.index, held.multi);
        end
    endtask

    initial begin
        int seed;
        logic [15:0] lines;
        logic [15:0] flags;
        seed = 7;
        rst_n = 1'b0;
        ematch = '0;
        valid = '0;
        search = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        cycle(16'h0000, 16'hffff, 1'b1, "no line");
        for (int entry = 0; entry < 16; entry++) cycle(16'(1) << entry, 16'hffff, 1'b1, "one line");
        for (int entry = 15; entry >= 0; entry--) cycle(16'(1) << entry, 16'hffff, 1'b1, "one line, down");
        cycle(16'hffff, 16'hffff, 1'b1, "all lines");
        cycle(16'h0204, 16'hfffb, 1'b1, "stale duplicate: entry 2 invalid, entry 9 valid");
        cycle(16'h0204, 16'hffff, 1'b1, "valid duplicate at 2 and 9");
        cycle(16'hffff, 16'h0000, 1'b1, "every line, no valid flag");
        cycle(16'h8000, 16'h7fff, 1'b1, "only line 15, invalid");
        cycle(16'h8001, 16'h8000, 1'b1, "lines 0 and 15, only 15 valid");
        cycle(16'h0001, 16'hffff, 1'b0, "search low holds the result");
        cycle(16'h0000, 16'hffff, 1'b0, "search low holds the result");
        cycle(16'h0000, 16'hffff, 1'b1, "search high again");

        for (int number = 0; number < RANDOM_CASES; number++) begin
            // mostly sparse lines, as in a TLB, with some dense ones
            lines = 16'($random(seed));
            if (number % 4 != 0) lines &= 16'($random(seed)) & 16'($random(seed));
            flags = 16'($random(seed)) | 16'($random(seed));
            cycle(lines, flags, ($random(seed) & 7) != 0, "random");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
