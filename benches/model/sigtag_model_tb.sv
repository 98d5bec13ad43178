// Bench of the sigtag model: replays pin events (+events=FILE) and checks every registered
// lookup, and runs strike cases (+strikes=FILE) on one cell.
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
        int file, hit_expected, index_expected, multi_expected, entry, bit_index;
        string text, label;
        real time_ns, charge_a, charge_b, charge_c, charge_d;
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
                    $display("FAIL lookup %0d at %.3f ns: hit %b index %b multi %b, expected %0d %0d %0d",
                             lookups, time_ns, hit, hit_index, multi_hit, hit_expected, index_expected,
                             multi_expected);
                end
                $display("lookup %0d delay_ns %.4f", lookups, dut.lookup_delay_ns);
                if (dut.lookup_delay_ns > worst_delay_ns) worst_delay_ns = dut.lookup_delay_ns;
            end else if ($sscanf(text, "observe %f %s", time_ns, label) == 2) begin
                #(time_ns - $realtime);
                $display("observe %s hit %b index %b multi %b", label, hit, hit_index, multi_hit);
            end else if ($sscanf(text, "strike %f %d %d %f %f %f %f", time_ns, entry, bit_index, charge_a,
                                 charge_b, charge_c, charge_d) == 7) begin
                #(time_ns - $realtime);
                dut.strike(entry, bit_index, charge_a, charge_b, charge_c, charge_d);
            end else if (text != "\n") begin
                $fatal(1, "%s: unreadable line %s", path, text);
            end
        end
        $fclose(file);
    endtask

    // strike cases

    localparam logic [15:0] STRIKE_TAG = 16'h5a3c;

    // The struck cell is bit 0 of entry 0, and the other entries are invalid, so a lookup of the
    // tag hits only where the cell still holds.
    task automatic strike_cases_from(input string path);
        int file, state, count;
        string text, name, expected, behaved, extra;
        real charge [4], second [4], delay_ns;
        logic [15:0] tag;
        bit again;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while ($fgets(text, file)) begin
            if (text == "\n" || text.substr(0, 0) == "#") continue;
            count = $sscanf(text, "strike %s %d %f %f %f %f %f %f %f %f %f %s %s", name, state,
                            charge[0], charge[1], charge[2], charge[3], delay_ns,
                            second[0], second[1], second[2], second[3], expected, extra);
            if (count != 12 || !(expected == "flip" || expected == "hold") || !(state == 0 || state == 1)
                || delay_ns < 0)
                $fatal(1, "%s: unreadable line %s", path, text);
            strike_cases++;
            tag = {STRIKE_TAG[15:1], 1'(state)};
            {wen, search, valid, key} = {1'b0, 1'b0, 16'h0001, tag};
            dut.stored[0] = tag;
            #20;

            dut.strike(0, 0, charge[0], charge[1], charge[2], charge[3]);
            again = 0;
            foreach (second[node]) if (second[node] != 0) again = 1;
            if (again) begin
                #(delay_ns);
                dut.strike(0, 0, second[0], second[1], second[2], second[3]);
            end

            // read back once the longest recovery is over
            #(dut.longest_recovery_ns() + 1.0);
            search = 1'b1;
            #10 clk = 1'b1;
            #10 clk = 1'b0;
            search = 1'b0;
            #3;
            behaved = hit === 1'b1 ? "hold" : hit === 1'b0 ? "flip" : "unknown";
            if (dut.disturbed[0][0]) behaved = "stay disturbed";
            if (behaved != expected) begin
                strike_errors++;
                $display("FAIL strike %s: the model's cell did %s, expected %s", name, behaved, expected);
            end else begin
                $display("strike %s: %s as expected", name, behaved);
            end
        end
        $fclose(file);
    endtask

    // energy window

    real energy_from_ns, energy_to_ns, energy_at_from, energy_at_to;
    bit window = 0, window_done = 0;

    initial begin
        bit from_given, to_given;
        from_given = $value$plusargs("energy_from_ns=%f", energy_from_ns);
        to_given = $value$plusargs("energy_to_ns=%f", energy_to_ns);
        if (from_given != to_given) $fatal(1, "+energy_from_ns and +energy_to_ns go together");
        if (from_given) begin
            if (!(energy_to_ns > energy_from_ns && energy_from_ns >= 0))
                $fatal(1, "energy window %g to %g ns is empty", energy_from_ns, energy_to_ns);
            window = 1;
            #(energy_from_ns);
            energy_at_from = dut.event_energy_pj;
            #(energy_to_ns - energy_from_ns);
            energy_at_to = dut.event_energy_pj;
            window_done = 1;
        end
    end

    initial begin
        string events, strikes;
        {key, valid, wdata, waddr, search, clk, rst_n, wen} = '0;
        if ($value$plusargs("events=%s", events)) begin
            replay(events);
            if (window) wait (window_done);
            $display("lookups = %0d", lookups);
            $display("lookup_failures = %0d", failures);
            $display("unknown_lookups = %0d", dut.unknown_lookups);
            $display("pin_violations = %0d", dut.pin_violations);
            $display("setup_violations = %0d", dut.setup_violations);
            $display("write_violations = %0d", dut.write_violations);
            $display("window_samples = %0d", dut.window_samples);
            $display("search_delay_ns = %.4f", worst_delay_ns);
            if (window)
                $display("energy_window_pj = %.4f", energy_at_to - energy_at_from
                         + dut.leakage_pj(energy_from_ns, energy_to_ns));
            $display("leakage_na = %.4f", dut.leakage_na());
            $display("array_leakage_na = %.4f", dut.array_leakage_na());
        end
        if ($value$plusargs("strikes=%s", strikes)) begin
            #100;
            rst_n = 1'b1;
            strike_cases_from(strikes);
            $display("strike_cases = %0d", strike_cases);
            $display("strike_errors = %0d", strike_errors);
            $display("strikes = %0d", dut.strikes);
            $display("flips = %0d", dut.flips);
        end
        $finish;
    end

endmodule
