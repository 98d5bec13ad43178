// Bench of the sigtag model: replays a scenario's pin events (+events=FILE, from
// tools/model_cases.py), checks every registered lookup and prints its delay, then runs the strike
// cases (+strikes=FILE) on one cell and reads each cell back through a lookup.
`timescale 1ns / 1ps

module sigtag_model_tb;

    logic [15:0] key, valid, wdata;
    logic [3:0]  waddr;
    logic        search, clk, rst_n, wen;
    logic        hit, multi_hit;
    logic [3:0]  hit_index;

    sigtag_model dut (.*);

    int lookups = 0, failures = 0, strike_cases = 0, strike_errors = 0;
    real worst_delay_ns = -1;

    // scenario replay

    task automatic replay(input string path);
        int file, hit_expected, index_expected, multi_expected, entry;
        string text;
        real time_ns;
        logic [15:0] tag;
        logic [15:0] key_now, valid_now, wdata_now;
        logic [3:0] waddr_now;
        logic search_now, clk_now, rst_now, wen_now;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(text, file)) begin
            if ($sscanf(text, "preset %d %h", entry, tag) == 2) begin
                dut.stored[entry] = tag;
            end else if ($sscanf(text, "pins %f %h %h %h %h %b %b %b %b", time_ns, key_now, valid_now,
                                 wdata_now, waddr_now, search_now, clk_now, rst_now, wen_now) == 9) begin
                #(time_ns - $realtime);
                {key, valid, wdata, waddr, search, clk, rst_n, wen}
                    = {key_now, valid_now, wdata_now, waddr_now, search_now, clk_now, rst_now, wen_now};
            end else if ($sscanf(text, "expect %f %d %d %d", time_ns, hit_expected, index_expected,
                                 multi_expected) == 4) begin
                #(time_ns - $realtime);
                lookups++;
                if ({hit, hit_index, multi_hit} !== {1'(hit_expected), 4'(index_expected), 1'(multi_expected)}) begin
                    failures++;
                    $display("FAIL lookup %0d at %.3f ns: hit %b index %0d multi %b, expected %0d %0d %0d",
                             lookups, time_ns, hit, hit_index, multi_hit, hit_expected, index_expected,
                             multi_expected);
                end
                $display("lookup %0d delay_ns %.4f", lookups, dut.lookup_delay_ns);
                if (dut.lookup_delay_ns > worst_delay_ns) worst_delay_ns = dut.lookup_delay_ns;
            end else if (text != "\n") begin
                $fatal(1, "%s: unreadable line %s", path, text);
            end
        end
        $fclose(file);
    endtask

    // strike cases

    localparam logic [15:0] STRIKE_TAG = 16'h5a3c;

    task automatic clock_cycle();
        #10 clk = 1'b1;
        #10 clk = 1'b0;
    endtask

    // Lines: "strike NAME STATE CHARGE_A CHARGE_B CHARGE_C CHARGE_D flip|hold". The cell is bit 0
    // of entry 0; the other entries are invalid, so the lookup with the stored tag hits only if
    // the cell holds.
    task automatic strike_cases_from(input string path);
        int file, state;
        string text, name, expected, behaved;
        real charge_a, charge_b, charge_c, charge_d, wait_ns;
        logic [15:0] tag;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(text, file)) begin
            if (text == "\n") continue;
            if ($sscanf(text, "strike %s %d %f %f %f %f %s", name, state, charge_a, charge_b, charge_c,
                        charge_d, expected) != 7 || !(expected == "flip" || expected == "hold") || !(state == 0 || state == 1))
                $fatal(1, "%s: unreadable line %s", path, text);
            strike_cases++;
            tag = {STRIKE_TAG[15:1], 1'(state)};
            {wen, search, valid, key} = {1'b0, 1'b0, 16'h0001, tag};
            dut.stored[0] = tag;
            #20;
            dut.strike(0, 0, charge_a, charge_b, charge_c, charge_d);

            // read back once the longest recovery is over
            wait_ns = 0;
            for (int s = 0; s < 2; s++)
                for (int g = 1; g <= 2; g++)
                    if (dut.recovery_ns[s][g] > wait_ns) wait_ns = dut.recovery_ns[s][g];
            #(wait_ns + 1.0);
            if (dut.disturbed_cell(0, 0)) $display("strike %s: cell still disturbed after %.3f ns", name, wait_ns);
            search = 1'b1;
            clock_cycle();
            search = 1'b0;
            behaved = hit === 1'b1 ? "hold" : hit === 1'b0 ? "flip" : "unknown";
            if (behaved != expected || dut.disturbed_cell(0, 0)) begin
                strike_errors++;
                $display("FAIL strike %s: the model's cell did %s, expected %s", name, behaved, expected);
            end else begin
                $display("strike %s: %s as expected", name, behaved);
            end
        end
        $fclose(file);
    endtask

    initial begin
        string events, strikes;
        {key, valid, wdata, waddr, search, clk, rst_n, wen} = '0;
        if ($value$plusargs("events=%s", events)) begin
            replay(events);
            $display("lookups = %0d", lookups);
            $display("lookup_failures = %0d", failures);
            $display("setup_violations = %0d", dut.setup_violations);
            $display("write_violations = %0d", dut.write_violations);
            $display("search_delay_ns = %.4f", worst_delay_ns);
            $display("energy_pj = %.4f", dut.total_energy_pj());
            $display("duration_ns = %.3f", $realtime);
        end
        if ($value$plusargs("strikes=%s", strikes)) begin
            #100;
            rst_n = 1'b1;
            strike_cases_from(strikes);
            $display("strike_cases = %0d", strike_cases);
            $display("strike_errors = %0d", strike_errors);
        end
        $finish;
    end

endmodule
