// Self-checking bench of the hit encoder against the model's reference function
// (sigtag_model_pkg::lookup). It drives ematch, valid and search 2 ns after a falling clk edge and
// checks the three outputs 2 ns after the next falling edge: the lookup's result where search
// was high at the rising edge and both samples saw the same result, a miss where they differed,
// the previous result where search was low (clock gated). 2 ns after each rising edge the outputs
// must show the new first sample against the old second one. Cases: directed (no line, each line
// alone, all lines, a stale duplicate at a lower index, a valid duplicate, lines with no valid
// flag, search low, lines that move between the two edges), then random ones from a fixed seed.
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

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    // one cycle: apply now, sample on both edges, check after each; the lines may move to
    // late_lines between the edges
    lookup_t rise_sample = '0;
    lookup_t fall_sample = '0;

    function automatic lookup_t shown();
        return rise_sample == fall_sample ? rise_sample : '0;
    endfunction

    task automatic check(input string name, input string when, input logic [15:0] lines,
                         input logic [15:0] late_lines, input logic [15:0] flags);
        lookup_t want;
        want = shown();
        checks++;
        if ({hit, hit_index, multi_hit} !== {want.hit, want.index, want.multi}) begin
            failures++;
            $display("FAIL %s, %s: ematch %h then %h valid %h: got hit %b index %0d multi %b, expected %b %0d %b",
                     name, when, lines, late_lines, flags, hit, hit_index, multi_hit, want.hit, want.index,
                     want.multi);
        end
    endtask

    task automatic moving(input logic [15:0] lines, input logic [15:0] late_lines,
                          input logic [15:0] flags, input logic look, input string name);
        ematch = lines;
        valid = flags;
        search = look;
        @(posedge clk);
        if (look) rise_sample = lookup(lines, flags);
        #2;
        check(name, "after the rising edge", lines, late_lines, flags);
        #3;
        ematch = late_lines;
        @(negedge clk);
        if (look) fall_sample = lookup(late_lines, flags);
        #2;
        check(name, "after the falling edge", lines, late_lines, flags);
    endtask

    task automatic cycle(input logic [15:0] lines, input logic [15:0] flags, input logic look,
                         input string name);
        moving(lines, lines, flags, look, name);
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
        #2;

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
        moving(16'h8000, 16'h0000, 16'hffff, 1'b1, "line 15 drops between the edges");
        moving(16'h0000, 16'h4000, 16'hffff, 1'b1, "line 14 rises between the edges");
        moving(16'h8000, 16'hc000, 16'hffff, 1'b1, "line 14 joins line 15 between the edges");
        moving(16'hc000, 16'h8000, 16'hffff, 1'b1, "line 14 leaves line 15 between the edges");
        moving(16'h0005, 16'h0001, 16'hffff, 1'b1, "multi_hit alone moves between the edges");
        moving(16'h0010, 16'h0010, 16'hffff, 1'b1, "line 4 holds between the edges");

        for (int number = 0; number < RANDOM_CASES; number++) begin
            // mostly sparse lines, as in a TLB, with some dense ones
            lines = 16'($random(seed));
            if (number % 4 != 0) lines &= 16'($random(seed)) & 16'($random(seed));
            flags = 16'($random(seed)) | 16'($random(seed));
            if (number % 8 == 7)
                moving(lines, lines ^ (16'(1) << ($unsigned($random(seed)) % 16)), flags, 1'b1, "random, one line moves");
            else
                cycle(lines, flags, ($random(seed) & 7) != 0, "random");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
