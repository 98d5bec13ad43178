// Reset test of the hit encoder: rst_n is driven low from power-up while every other input is
// unknown and the clock runs. Every output bit must be known (0 or 1) at each check during the
// reset; the count of unknown output bits over all checks is printed as "reset_unknowns = N".
`timescale 1ns / 1ps

module sigtag_encoder_reset_tb;

    localparam real PERIOD_NS = 20.0;

    logic [15:0] ematch = 'x;
    logic [15:0] valid = 'x;
    logic        clk;
    logic        search = 'x;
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

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        int unknowns;
        int checks;
        unknowns = 0;
        checks = 0;
        rst_n = 1'b0;
        // checks 2 ns into the reset, then after each of five rising and five falling clock edges
        #2;
        for (int check = 0; check < 11; check++) begin
            checks++;
            unknowns += count_unknown({hit, hit_index, multi_hit});
            @(clk);
            #2;
        end
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    function automatic int count_unknown(input logic [5:0] outputs);
        int count = 0;
        for (int bit_number = 0; bit_number < 6; bit_number++)
            if ($isunknown(outputs[bit_number])) count++;
        return count;
    endfunction
endmodule
