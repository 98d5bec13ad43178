// Registered hit encoder of the sigtag macro. Each match line is gated by its entry's valid
// flag, and the gated lines feed a lowest-index priority encoder, an any-hit OR and a
// two-or-more detector. The result is sampled twice, on the rising and on the falling edge of
// clk, which reaches both register sets through the kit's integrated clock gate only while search
// is high; rst_n clears them asynchronously. The outputs give the first sample where the two
// agree and a miss where they differ, so a match-line glitch shorter than the clock's high phase
// (a strike on one group of a cell) can cost a miss but never give a wrong index.
module sigtag_encoder (
    input  logic [15:0] ematch,
    input  logic [15:0] valid,
    input  logic        clk,
    input  logic        search,
    input  logic        rst_n,
    output logic        hit,
    output logic [3:0]  hit_index,
    output logic        multi_hit
);

    logic [15:0] matched;
    assign matched = ematch & valid;

    // any and multi over groups of four
    logic [3:0] group_any;
    logic [3:0] group_multi;
    logic [1:0] group_index [4];

    for (genvar g = 0; g < 4; g++) begin : group
        logic [3:0] m;
        assign m = matched[4*g +: 4];

        assign group_any[g]   = |m;
        assign group_multi[g] = (m[0] & m[1]) | (m[2] & m[3]) | ((m[0] | m[1]) & (m[2] | m[3]));
        assign group_index[g] = m[0] ? 2'd0 : m[1] ? 2'd1 : m[2] ? 2'd2 : m[3] ? 2'd3 : 2'd0;
    end

    // lowest group wins
    logic [1:0] first_group;
    assign first_group = group_any[0] ? 2'd0 : group_any[1] ? 2'd1 : group_any[2] ? 2'd2 : 2'd3;

    (* keep *) logic       hit_next;
    (* keep *) logic [3:0] index_next;
    (* keep *) logic       multi_next;

    assign hit_next   = |group_any;
    assign index_next = hit_next ? {first_group, group_index[first_group]} : 4'd0;
    assign multi_next = |group_multi
                      | ((group_any[0] | group_any[1]) & (group_any[2] | group_any[3]))
                      | (group_any[0] & group_any[1])
                      | (group_any[2] & group_any[3]);

    // gated clock
    logic gated_clk;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (search),
        .GCLK (gated_clk)
    );

    // first sample, rising edge
    logic       hit_rise;
    logic [3:0] index_rise;
    logic       multi_rise;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_rise   <= 1'b0;
            index_rise <= 4'd0;
            multi_rise <= 1'b0;
        end else begin
            hit_rise   <= hit_next;
            index_rise <= index_next;
            multi_rise <= multi_next;
        end
    end

    // second sample, falling edge of the same gated pulse
    logic       hit_fall;
    logic [3:0] index_fall;
    logic       multi_fall;

    always_ff @(negedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_fall   <= 1'b0;
            index_fall <= 4'd0;
            multi_fall <= 1'b0;
        end else begin
            hit_fall   <= hit_next;
            index_fall <= index_next;
            multi_fall <= multi_next;
        end
    end

    // A disagreement reads as a miss. The outputs settle after the falling edge, and after the
    // next rising edge they show the new first sample against the old second one.
    logic agree;
    assign agree = {hit_rise, index_rise, multi_rise} == {hit_fall, index_fall, multi_fall};

    assign hit       = hit_rise & agree;
    assign hit_index = index_rise & {4{agree}};
    assign multi_hit = multi_rise & agree;

endmodule
