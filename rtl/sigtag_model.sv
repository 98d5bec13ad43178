// Timed real-number model of the sigtag macro at its pins. A lookup runs through the blocks as the
// macro does it (search-line driver, the tristate XOR of each cell, the entry's match tree, the
// encoder), each with its characterised delay, and energy is counted per event. strike() judges a
// struck cell against the characterised strike boundary: it flips, or it reads unknown until it
// has recovered. Unknown cells and pin timing violations register X instead of a guessed result.
// The encoder samples each lookup on both edges of the gated clock and registers a miss where the
// two samples differ, so the outputs move at the fall. A strike that lands within the capture
// window before a sampling edge makes the struck entry's match line X in that sample.
//
// Block scalars come from +sigtag_params=FILE (ns, pJ, nA, V) and the strike boundary of the same
// corner from +sigtag_boundary=FILE (fC, ns), which also gives the capture window.
`timescale 1ns / 1ps

module sigtag_model (
    input  logic [15:0] key,
    input  logic [15:0] valid,
    input  logic        search,
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] wdata,
    input  logic [3:0]  waddr,
    input  logic        wen,
    output logic        hit,
    output logic [3:0]  hit_index,
    output logic        multi_hit
);
    import sigtag_model_pkg::*;

    localparam int ENTRIES = 16;
    localparam int BITS = 16;

    // pin timing (ns)
    localparam real KEY_SETUP_NS = 5.0;
    localparam real SEARCH_HOLD_NS = 2.0;
    localparam real KEY_HOLD_NS = 1.0;                  // after the fall
    localparam real WEN_PULSE_NS = 5.0;
    localparam real WRITE_SETUP_NS = 1.0;
    localparam real WRITE_HOLD_NS = 2.0;

    // Times come from files printed to 1 ps, so a pin change exactly at the limit must not trip
    // a check through rounding.
    localparam real SLACK_NS = 1e-6;

    // A recovery timer's delay is rounded to the 1 ps precision, so it may wake up to half a step
    // early and must still clear the cell.
    localparam real TIMER_SLACK_NS = 1e-3;

    localparam real NEVER_FC = 1e30;

    // cell nodes
    localparam int NODE_A = 0, NODE_B = 1, NODE_C = 2, NODE_D = 3;

    // characterised strike charges (fC)
    localparam int FIRST_POINTS = 4;
    localparam int RECOVERY_POINTS = 3;

    function automatic real first_point_fc(input int point);
        case (point)
            0: return 20.0;
            1: return 50.0;
            2: return 150.0;
            default: return 1000.0;
        endcase
    endfunction

    function automatic real recovery_point_fc(input int point);
        case (point)
            0: return 50.0;
            1: return 150.0;
            default: return 1000.0;
        endcase
    endfunction

    // block delays (ns)
    real sldrv_rise_ns = 0, sldrv_fall_ns = 0;
    real xor_rise_ns = 0, xor_fall_ns = 0;
    real tree_rise_ns = 0, tree_fall_ns = 0;
    real encoder_ns = 0, setup_ns = 0;

    // event energies (pJ)
    real column_pj = 0, match_pj = 0, ematch_pj = 0;
    real capture_clock_pj = 0, capture_output_pj = 0, idle_clock_pj = 0, write_pj = 0;

    // idle currents (nA) and supply (V)
    real cell_leakage_na = 0, decoder_leakage_na = 0, sldrv_leakage_na = 0, bldrv_leakage_na = 0;
    real tree_leakage_na = 0, encoder_leakage_na = 0;
    real vdd = 0;

    // strike boundary, -1 read as NEVER_FC
    real equal_flip_fc [2][4][4];                         // [state][group 1 node][group 2 node]
    real boundary_flip_fc [2][1:2][FIRST_POINTS][4];      // [state][first group][first charge][node]
    real recovery_ns [2][1:2][RECOVERY_POINTS];           // [state][group][charge]
    bit boundary_loaded = 0;

    // capture window: a strike that lands more than capture_window_to_ns and less than
    // capture_window_from_ns before a sampling edge may change that sample
    real capture_window_from_ns = 0, capture_window_to_ns = 0;
    localparam int STRIKE_MEMORY = 8;                     // strike times kept per entry
    realtime struck_at [ENTRIES][STRIKE_MEMORY];
    int struck_next [ENTRIES];

    // state
    logic [BITS-1:0] stored [ENTRIES];
    logic [BITS-1:0] disturbed [ENTRIES];                 // cells struck and not yet recovered
    realtime recovered_at [ENTRIES][BITS];
    real strike_memory_fc [ENTRIES][BITS][4];             // largest charge per node while disturbed
    logic [BITS-1:0] line;                                // search lines at the cells
    logic [BITS-1:0] match [ENTRIES];
    wire [ENTRIES-1:0] ematch;
    lookup_t next;                                        // register inputs

    // figures
    realtime key_time = 0, settle_time = 0;
    real lookup_delay_ns = -1;                            // of the last capture, -1 if nothing moved
    int setup_violations = 0, pin_violations = 0, write_violations = 0;
    int unknown_lookups = 0, strikes = 0, flips = 0;
    int window_samples = 0;                               // samples that a strike's window made X

    // energy from the first reset release on
    bit counting = 0;
    realtime counting_from = 0;
    real event_energy_pj = 0;

    // parameter file

    localparam int SCALARS = 22;
    string scalar_names [SCALARS] = '{
        "sldrv_rise_ns", "sldrv_fall_ns", "xor_rise_ns", "xor_fall_ns", "tree_rise_ns",
        "tree_fall_ns", "encoder_ns", "setup_ns", "column_pj", "match_pj", "ematch_pj",
        "capture_clock_pj", "capture_output_pj", "idle_clock_pj", "write_pj", "cell_leakage_na",
        "decoder_leakage_na", "sldrv_leakage_na", "bldrv_leakage_na", "tree_leakage_na",
        "encoder_leakage_na", "vdd"};

    function automatic void set_scalar(input int index, input real value);
        case (index)
            0: sldrv_rise_ns = value;
            1: sldrv_fall_ns = value;
            2: xor_rise_ns = value;
            3: xor_fall_ns = value;
            4: tree_rise_ns = value;
            5: tree_fall_ns = value;
            6: encoder_ns = value;
            7: setup_ns = value;
            8: column_pj = value;
            9: match_pj = value;
            10: ematch_pj = value;
            11: capture_clock_pj = value;
            12: capture_output_pj = value;
            13: idle_clock_pj = value;
            14: write_pj = value;
            15: cell_leakage_na = value;
            16: decoder_leakage_na = value;
            17: sldrv_leakage_na = value;
            18: bldrv_leakage_na = value;
            19: tree_leakage_na = value;
            20: encoder_leakage_na = value;
            default: vdd = value;
        endcase
    endfunction

    // A whole word as a finite number, or UNREADABLE ("0.1x", "abc", "nan").
    localparam real UNREADABLE = -1e300;

    function automatic real number(input string word);
        string rest;
        real value;
        if ($sscanf(word, "%f%s", value, rest) != 1) return UNREADABLE;
        return value == value && value < 1e29 && value > -1e29 ? value : UNREADABLE;
    endfunction

    function automatic string chomp(input string text);
        string line;
        line = text;
        if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
        return line;
    endfunction

    function automatic bit blank_or_comment(input string text);
        string first;
        if ($sscanf(text, "%s", first) < 1) return 1;
        return first.substr(0, 0) == "#";
    endfunction

    task automatic load_parameters(input string path);
        int file, errors, found, count;
        string text, name, word, extra;
        real value;
        bit seen [SCALARS];
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sigtag_model: cannot open %s", path);
        errors = 0;
        while ($fgets(text, file)) begin
            if (blank_or_comment(text)) continue;
            count = $sscanf(text, "%s %s %s", name, word, extra);
            value = number(word);
            found = -1;
            foreach (scalar_names[i]) if (name == scalar_names[i]) found = i;
            if (count != 2 || value == UNREADABLE) begin
                $display("sigtag_model: %s: unreadable line '%s'", path, chomp(text));
                errors++;
            end else if (found < 0) begin
                $display("sigtag_model: %s: unknown parameter %s", path, name);
                errors++;
            end else if (seen[found]) begin
                $display("sigtag_model: %s: %s given twice", path, name);
                errors++;
            end else if (value < 0 || (name == "vdd" && value == 0)) begin
                $display("sigtag_model: %s: %s cannot be %g", path, name, value);
                errors++;
            end else begin
                seen[found] = 1;
                set_scalar(found, value);
            end
        end
        $fclose(file);
        foreach (scalar_names[i]) if (!seen[i]) begin
            $display("sigtag_model: %s: %s is missing", path, scalar_names[i]);
            errors++;
        end
        if (errors) $fatal(1, "sigtag_model: %0d errors in %s", errors, path);
    endtask

    // boundary file

    // the group whose drain can move a node in this state: a is in group 1 and c in group 2,
    // while b and d cross between the groups by the level they hold
    function automatic int movable_group(input int node, input logic state);
        case (node)
            NODE_A: return 1;
            NODE_C: return 2;
            NODE_B: return state ? 1 : 2;
            default: return state ? 2 : 1;
        endcase
    endfunction

    function automatic int node_number(input string word);
        if (word == "a") return NODE_A;
        if (word == "b") return NODE_B;
        if (word == "c") return NODE_C;
        if (word == "d") return NODE_D;
        return -1;
    endfunction

    function automatic string node_name(input int node);
        case (node)
            NODE_A: return "a";
            NODE_B: return "b";
            NODE_C: return "c";
            default: return "d";
        endcase
    endfunction

    function automatic int small_integer(input string word, input int low, input int high);
        for (int value = low; value <= high; value++) if (word == $sformatf("%0d", value)) return value;
        return -1;
    endfunction

    function automatic int point_index(input real charge, input int points, input bit first);
        for (int index = 0; index < points; index++)
            if ((first ? first_point_fc(index) : recovery_point_fc(index)) == charge) return index;
        return -1;
    endfunction

    // a hold and flip pair: each -1 or a charge, and a hold below its flip
    function automatic bit charge_pair(input real hold, input real flip);
        if (!(hold == -1 || hold >= 0) || !(flip == -1 || flip >= 0)) return 0;
        return !(hold >= 0 && flip >= 0 && hold >= flip);
    endfunction

    task automatic load_boundary(input string path);
        int file, errors, count, state, group, point, x, y;
        string text, w0, w1, w2, w3, w4, w5, w6, w7;
        real first, hold, flip, time_ns;
        bit seen_equal [2][4][4];
        bit seen_boundary [2][1:2][FIRST_POINTS][4];
        bit seen_recovery [2][1:2][RECOVERY_POINTS];
        bit seen_window;
        bit good;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sigtag_model: cannot open %s", path);
        errors = 0;
        seen_window = 0;
        while ($fgets(text, file)) begin
            if (blank_or_comment(text)) continue;
            count = $sscanf(text, "%s %s %s %s %s %s %s %s", w0, w1, w2, w3, w4, w5, w6, w7);
            state = small_integer(w1, 0, 1);
            good = 0;
            if (w0 == "capture_window" && count == 3) begin
                hold = number(w1);
                time_ns = number(w2);
                good = hold != UNREADABLE && time_ns >= 0 && hold > time_ns;
                if (good && seen_window) begin
                    $display("sigtag_model: %s: capture_window given twice", path);
                    errors++;
                end else if (good) begin
                    seen_window = 1;
                    capture_window_from_ns = hold;
                    capture_window_to_ns = time_ns;
                end
            end else if (w0 == "equal" && count == 6) begin
                x = node_number(w2);
                y = node_number(w3);
                hold = number(w4);
                flip = number(w5);
                good = state >= 0 && x >= 0 && y >= 0 && charge_pair(hold, flip);
                if (good) good = movable_group(x, state) == 1 && movable_group(y, state) == 2;
                if (good && seen_equal[state][x][y]) begin
                    $display("sigtag_model: %s: equal %0d %s %s given twice", path, state, w2, w3);
                    errors++;
                end else if (good) begin
                    seen_equal[state][x][y] = 1;
                    equal_flip_fc[state][x][y] = flip < 0 ? NEVER_FC : flip;
                end
            end else if (w0 == "boundary" && count == 7) begin
                group = small_integer(w2, 1, 2);
                x = node_number(w4);
                first = number(w3);
                hold = number(w5);
                flip = number(w6);
                good = state >= 0 && group > 0 && x >= 0 && charge_pair(hold, flip);
                point = good ? point_index(first, FIRST_POINTS, 1) : -1;
                good = good && point >= 0 && movable_group(x, state) == 3 - group;
                if (good && seen_boundary[state][group][point][x]) begin
                    $display("sigtag_model: %s: boundary %0d %0d %s %s given twice", path, state, group, w3, w4);
                    errors++;
                end else if (good) begin
                    seen_boundary[state][group][point][x] = 1;
                    boundary_flip_fc[state][group][point][x] = flip < 0 ? NEVER_FC : flip;
                end
            end else if (w0 == "recovery" && count == 5) begin
                group = small_integer(w2, 1, 2);
                first = number(w3);
                time_ns = number(w4);
                good = state >= 0 && group > 0 && time_ns >= 0;
                point = good ? point_index(first, RECOVERY_POINTS, 0) : -1;
                good = good && point >= 0;
                if (good && seen_recovery[state][group][point]) begin
                    $display("sigtag_model: %s: recovery %0d %0d %s given twice", path, state, group, w3);
                    errors++;
                end else if (good) begin
                    seen_recovery[state][group][point] = 1;
                    recovery_ns[state][group][point] = time_ns;
                end
            end
            if (!good) begin
                $display("sigtag_model: %s: unreadable line '%s'", path, chomp(text));
                errors++;
            end
        end
        $fclose(file);

        if (!seen_window) begin
            $display("sigtag_model: %s: capture_window is missing", path);
            errors++;
        end
        for (state = 0; state < 2; state++) begin
            for (x = 0; x < 4; x++) for (y = 0; y < 4; y++)
                if (movable_group(x, state) == 1 && movable_group(y, state) == 2 && !seen_equal[state][x][y]) begin
                    $display("sigtag_model: %s: equal %0d %s %s is missing", path, state, node_name(x),
                             node_name(y));
                    errors++;
                end
            for (group = 1; group <= 2; group++) begin
                for (point = 0; point < FIRST_POINTS; point++) for (x = 0; x < 4; x++)
                    if (movable_group(x, state) == 3 - group && !seen_boundary[state][group][point][x]) begin
                        $display("sigtag_model: %s: boundary %0d %0d %g %s is missing", path, state, group,
                                 first_point_fc(point), node_name(x));
                        errors++;
                    end
                for (point = 0; point < RECOVERY_POINTS; point++)
                    if (!seen_recovery[state][group][point]) begin
                        $display("sigtag_model: %s: recovery %0d %0d %g is missing", path, state, group,
                                 recovery_point_fc(point));
                        errors++;
                    end
            end
        end
        if (errors) $fatal(1, "sigtag_model: %0d errors in %s", errors, path);
        boundary_loaded = 1;
    endtask

    initial begin
        string path;
        // stored starts X; the bench's presets may come before or after this block
        for (int entry = 0; entry < ENTRIES; entry++) begin
            disturbed[entry] = '0;
            struck_next[entry] = 0;
            for (int slot = 0; slot < STRIKE_MEMORY; slot++) struck_at[entry][slot] = -1e9;
            for (int bit_index = 0; bit_index < BITS; bit_index++) begin
                recovered_at[entry][bit_index] = 0;
                for (int node = 0; node < 4; node++) strike_memory_fc[entry][bit_index][node] = 0;
            end
        end
        if ($value$plusargs("sigtag_params=%s", path)) load_parameters(path);
        else $display("note: the model runs untimed without +sigtag_params (zero block delays, no energy)");
        if ($value$plusargs("sigtag_boundary=%s", path)) load_boundary(path);
    end

    // energy

    function automatic bit toggled(input logic old_level, input logic new_level);
        return (old_level === 1'b0 && new_level === 1'b1) || (old_level === 1'b1 && new_level === 1'b0);
    endfunction

    function automatic void spend(input real energy);
        if (counting) event_energy_pj += energy;
    endfunction

    always @(posedge rst_n) if (!counting) begin
        counting = 1;
        counting_from = $realtime;
    end

    // 256 cells, a search-line driver, bit-line driver and tree for each column or entry, one
    // decoder and one encoder
    function automatic real leakage_na();
        return ENTRIES * BITS * cell_leakage_na + 16 * (sldrv_leakage_na + bldrv_leakage_na + tree_leakage_na)
               + decoder_leakage_na + encoder_leakage_na;
    endfunction

    // the array supply of the leakage deck: 256 cells and the 16 match trees
    function automatic real array_leakage_na();
        return ENTRIES * BITS * cell_leakage_na + ENTRIES * tree_leakage_na;
    endfunction

    function automatic real leakage_pj(input realtime from_ns, input realtime to_ns);
        realtime start;
        if (!counting) return 0;
        start = from_ns > counting_from ? from_ns : counting_from;
        return to_ns > start ? leakage_na() * vdd * (to_ns - start) * 1e-6 : 0;
    endfunction

    // search-line drivers

    for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : driver
        logic previous;
        always @(key[bit_index]) begin
            key_time = $realtime;
            line[bit_index] <= #(key[bit_index] === 1'b1 ? sldrv_rise_ns : sldrv_fall_ns) key[bit_index];
        end
        always @(line[bit_index]) begin
            if (toggled(previous, line[bit_index])) spend(column_pj);
            previous = line[bit_index];
        end
    end

    // tristate XOR of each cell, then the entry's NAND4/NOR4 tree

    // A disturbed cell, or any cell of an entry that holds X, makes the entry's match line X at
    // once and for as long as it lasts. The X bypasses the block delays, because a delayed X
    // could land after a definite value that was scheduled earlier.
    for (genvar entry = 0; entry < ENTRIES; entry++) begin : row
        for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : storage
            logic equal, previous;
            assign equal = line[bit_index] ~^ stored[entry][bit_index];
            always @(equal) match[entry][bit_index] <= #(equal === 1'b1 ? xor_rise_ns : xor_fall_ns) equal;
            always @(match[entry][bit_index]) begin
                if (toggled(previous, match[entry][bit_index])) spend(match_pj);
                previous = match[entry][bit_index];
            end
        end

        logic all_equal, tree, previous, unknown;
        assign all_equal = &match[entry];
        always @(all_equal) tree <= #(all_equal === 1'b1 ? tree_rise_ns : tree_fall_ns) all_equal;
        always @(tree) begin
            if (toggled(previous, tree)) spend(ematch_pj);
            previous = tree;
        end
        assign unknown = |disturbed[entry] || ^stored[entry] === 1'bx;
        assign ematch[entry] = unknown ? 1'bx : tree;
    end

    // encoder logic up to the register inputs

    lookup_t computed;
    assign computed = lookup(ematch, valid);

    always @(computed) next <= #(encoder_ns) computed;

    always @(next) settle_time = $realtime;

    // registers on the gated clock, and the pin checks around a capture

    realtime valid_time = 0, search_time = 0, captured_at = 0;
    bit captured = 0, last_unknown = 0;
    bit sampling = 0;                                     // a capture waits for the fall
    realtime fell_at = -1;
    lookup_t sample;

    function automatic bit known(input lookup_t value);
        return ^value !== 1'bx;
    endfunction

    function automatic int output_toggles(input lookup_t old_value, input lookup_t new_value);
        int count = 0;
        for (int index = 0; index < 6; index++) if (toggled(old_value[index], new_value[index])) count++;
        return count;
    endfunction

    function automatic bit too_close(input realtime earlier, input realtime later, input real limit_ns);
        return later - earlier < limit_ns - SLACK_NS;
    endfunction

    // entries struck within the capture window before now
    function automatic logic [ENTRIES-1:0] in_capture_window();
        logic [ENTRIES-1:0] entries;
        realtime ago;
        entries = '0;
        for (int entry = 0; entry < ENTRIES; entry++)
            for (int slot = 0; slot < STRIKE_MEMORY; slot++) begin
                ago = $realtime - struck_at[entry][slot];
                if (ago > capture_window_to_ns + SLACK_NS && ago < capture_window_from_ns - SLACK_NS)
                    entries[entry] = 1'b1;
            end
        return entries;
    endfunction

    // One sample as the registers take it: where a struck entry is in its window, each output
    // that its match line could change is X.
    function automatic lookup_t take_sample(input lookup_t value);
        logic [ENTRIES-1:0] entries, lines;
        lookup_t unsure, result;
        entries = in_capture_window();
        if (entries == '0) return value;
        lines = ematch;
        for (int entry = 0; entry < ENTRIES; entry++) if (entries[entry]) lines[entry] = 1'bx;
        unsure = lookup(lines, valid);
        for (int index = 0; index < 6; index++)
            result[index] = value[index] === unsure[index] ? value[index] : 1'bx;
        if (result !== value) window_samples++;
        return result;
    endfunction

    // the encoder's check of its two samples: the first where they agree, a miss where they
    // differ, X where an X in either leaves it open
    function automatic lookup_t both_samples(input lookup_t first, input lookup_t second);
        logic agree;
        agree = first == second;
        return {first.hit & agree, first.index & {4{agree}}, first.multi & agree};
    endfunction

    always @(posedge clk or negedge rst_n) begin
        lookup_t value;
        if (!rst_n) begin
            {hit, hit_index, multi_hit} <= '0;
            sampling = 0;
        end else if (search === 1'b1) begin
            value = next;
            if ($realtime - settle_time < setup_ns && settle_time > 0) begin
                setup_violations++;
                value = 'x;
            end
            if (too_close(key_time, $realtime, KEY_SETUP_NS)) begin
                pin_violations++;
                value = 'x;
            end
            if (too_close(valid_time, $realtime, KEY_SETUP_NS)) begin
                pin_violations++;
                value = 'x;
            end
            if (too_close(search_time, $realtime, KEY_SETUP_NS)) begin
                pin_violations++;
                value = 'x;
            end
            spend(capture_clock_pj);
            sample = take_sample(value);
            sampling = 1;
            captured = 1;
            captured_at = $realtime;
            lookup_delay_ns = settle_time > key_time ? settle_time - key_time + setup_ns : -1;
        end else begin
            spend(idle_clock_pj);
            if (search !== 1'b0) begin
                {hit, hit_index, multi_hit} <= 'x;
            end else if (too_close(search_time, $realtime, KEY_SETUP_NS) && search_time > 0) begin
                // search fell within the clock gate's setup: the gate may still pass this edge,
                // so a capture of an unknown result goes out at the fall
                pin_violations++;
                sample = 'x;
                sampling = 1;
                captured = 1;
                captured_at = $realtime;
            end
        end
    end

    // Both samples are in at the fall, so the outputs move there. From the next rise to its fall
    // the transistors compare the new first sample with the old second one; we hold the last value.
    always @(negedge clk) begin
        lookup_t second, result;
        if (sampling && rst_n === 1'b1) begin
            second = next;
            if ($realtime - settle_time < setup_ns && settle_time > 0) begin
                setup_violations++;
                second = 'x;
            end
            second = take_sample(second);
            result = both_samples(sample, second);
            spend(capture_output_pj * output_toggles({hit, hit_index, multi_hit}, result));
            {hit, hit_index, multi_hit} <= result;
            last_unknown = !known(result);
            if (last_unknown) unknown_lookups++;
            sampling = 0;
            fell_at = $realtime;
        end
    end

    // hold violations; a capture spoiled before its fall is counted there
    task automatic spoil_capture();
        pin_violations++;
        if (sampling) begin
            sample = 'x;
        end else begin
            {hit, hit_index, multi_hit} <= 'x;
            if (!last_unknown) unknown_lookups++;
            last_unknown = 1;
        end
    endtask

    // Key, valid and the stored words must hold until 1 ns after clk falls, because the second
    // sample would see another lookup.
    task automatic hold_to_fall();
        if (sampling) spoil_capture();
        else if (fell_at >= 0 && too_close(fell_at, $realtime, KEY_HOLD_NS)) spoil_capture();
    endtask

    // the clock gate has latched search by 2 ns after the rise
    task automatic search_hold();
        if (captured && too_close(captured_at, $realtime, SEARCH_HOLD_NS)) spoil_capture();
    endtask

    always @(key) hold_to_fall();

    always @(valid) begin
        valid_time = $realtime;
        hold_to_fall();
    end

    always @(search) begin
        search_time = $realtime;
        search_hold();
    end

    // writes

    // The word line is open while wen is high. waddr and wdata must be set up 1 ns before wen
    // rises and held 2 ns after it falls, and the pulse must last 5 ns. A violation makes X every
    // entry whose word line may have opened: where waddr moved, every entry that agrees with its
    // old and new value on the bits that stayed (3 to 5 opens 1, 3, 5 and 7).

    realtime wen_rise = 0, wen_fall = 0, address_time = 0, data_time = 0;
    bit wen_fell = 0;
    logic [3:0] address_now = 'x, address_old = 'x;     // waddr, and its value before the last change

    function automatic logic [ENTRIES-1:0] opened(input logic [3:0] old_address, input logic [3:0] new_address);
        logic [ENTRIES-1:0] entries;
        for (int entry = 0; entry < ENTRIES; entry++) begin
            entries[entry] = 1'b1;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (old_address[bit_index] === new_address[bit_index] && (old_address[bit_index] === 1'b0
                    || old_address[bit_index] === 1'b1) && old_address[bit_index] !== entry[bit_index])
                    entries[entry] = 1'b0;
        end
        return entries;
    endfunction

    task automatic spoil(input logic [ENTRIES-1:0] entries);
        write_violations++;
        for (int entry = 0; entry < ENTRIES; entry++) if (entries[entry]) stored[entry] = 'x;
    endtask

    function automatic bit word_line_open();
        return wen === 1'b1 || (wen_fell && too_close(wen_fall, $realtime, WRITE_HOLD_NS));
    endfunction

    always @(waddr) begin
        if (word_line_open()) spoil(opened(address_now, waddr));
        address_old = address_now;
        address_now = waddr;
        address_time = $realtime;
    end

    always @(wdata) begin
        if (word_line_open()) spoil(opened(waddr, waddr));
        data_time = $realtime;
    end

    // only a full swing opens or closes the word line; the power-up X does not
    logic wen_old = 'x;

    always @(wen) begin
        if (wen_old === 1'b0 && wen === 1'b1) begin
            wen_rise = $realtime;
            spend(write_pj);
            hold_to_fall();
            if (^waddr === 1'bx) spoil(opened(waddr, waddr));
            else stored[waddr] = wdata;
            if (too_close(address_time, wen_rise, WRITE_SETUP_NS)) spoil(opened(address_old, waddr));
            if (too_close(data_time, wen_rise, WRITE_SETUP_NS)) spoil(opened(waddr, waddr));
        end else if (wen_old === 1'b1 && wen === 1'b0) begin
            wen_fall = $realtime;
            wen_fell = 1;
            if (too_close(wen_rise, wen_fall, WEN_PULSE_NS)) spoil(opened(waddr, waddr));
        end
        wen_old = wen;
    end

    // strikes

    // B(S, first group, first charge, node): linear between the characterised first charges and
    // held at the end points. Next to a point that never flipped, only that point's neighbour
    // itself can flip.
    function automatic real boundary_fc(input logic state, input int group, input real first_fc, input int node);
        real low, high, weight;
        if (first_fc <= first_point_fc(0)) return boundary_flip_fc[state][group][0][node];
        if (first_fc >= first_point_fc(FIRST_POINTS - 1)) return boundary_flip_fc[state][group][FIRST_POINTS - 1][node];
        for (int point = 0; point < FIRST_POINTS - 1; point++) begin
            if (first_fc > first_point_fc(point + 1)) continue;
            low = boundary_flip_fc[state][group][point][node];
            high = boundary_flip_fc[state][group][point + 1][node];
            if (first_fc == first_point_fc(point + 1)) return high;
            if (low >= NEVER_FC || high >= NEVER_FC) return NEVER_FC;
            weight = (first_fc - first_point_fc(point)) / (first_point_fc(point + 1) - first_point_fc(point));
            return low + weight * (high - low);
        end
        return NEVER_FC;
    endfunction

    // R(S, group, charge), interpolated the same way
    function automatic real recovery_time_ns(input logic state, input int group, input real charge_fc);
        real weight;
        if (charge_fc <= recovery_point_fc(0)) return recovery_ns[state][group][0];
        if (charge_fc >= recovery_point_fc(RECOVERY_POINTS - 1)) return recovery_ns[state][group][RECOVERY_POINTS - 1];
        for (int point = 0; point < RECOVERY_POINTS - 1; point++) begin
            if (charge_fc > recovery_point_fc(point + 1)) continue;
            weight = (charge_fc - recovery_point_fc(point)) / (recovery_point_fc(point + 1) - recovery_point_fc(point));
            return recovery_ns[state][group][point]
                   + weight * (recovery_ns[state][group][point + 1] - recovery_ns[state][group][point]);
        end
        return recovery_ns[state][group][RECOVERY_POINTS - 1];
    endfunction

    function automatic real longest_recovery_ns();
        real longest = 0;
        for (int state = 0; state < 2; state++)
            for (int group = 1; group <= 2; group++)
                for (int point = 0; point < RECOVERY_POINTS; point++)
                    if (recovery_ns[state][group][point] > longest) longest = recovery_ns[state][group][point];
        return longest;
    endfunction

    // Charges (fC) of simultaneous strikes on nodes a, b, c and d of one cell. On a cell that is
    // still recovering, the charges of the earlier strikes count as well, node by node.
    task automatic strike(input int entry, input int bit_index, input real charge_a_fc,
                          input real charge_b_fc, input real charge_c_fc, input real charge_d_fc);
        real charge [4];
        real first_fc [1:2];
        real peak_fc [1:2];
        logic state;
        bit flip;
        real recovery;
        charge = '{charge_a_fc, charge_b_fc, charge_c_fc, charge_d_fc};
        if (!boundary_loaded) $fatal(1, "sigtag_model: a strike needs +sigtag_boundary=FILE");
        foreach (charge[node]) if (!(charge[node] >= 0))
            $fatal(1, "sigtag_model: strike charge %g fC on entry %0d bit %0d", charge[node], entry, bit_index);
        strikes++;
        state = stored[entry][bit_index];

        // whatever the cell does, its match node moves and the glitch may reach the next samples
        struck_at[entry][struck_next[entry]] = $realtime;
        struck_next[entry] = (struck_next[entry] + 1) % STRIKE_MEMORY;

        // a cell that holds X stays X
        if (state !== 1'b0 && state !== 1'b1) return;

        if (disturbed[entry][bit_index])
            foreach (charge[node])
                if (strike_memory_fc[entry][bit_index][node] > charge[node])
                    charge[node] = strike_memory_fc[entry][bit_index][node];

        // The boundary was measured with both movable nodes of the first group struck, so a
        // group's first charge is the smaller of its two; a single node is left to the equal pairs.
        first_fc = '{NEVER_FC, NEVER_FC};
        peak_fc = '{0.0, 0.0};
        foreach (charge[node]) begin
            int group = movable_group(node, state);
            if (charge[node] < first_fc[group]) first_fc[group] = charge[node];
            if (charge[node] > peak_fc[group]) peak_fc[group] = charge[node];
        end
        if (peak_fc[1] == 0 && peak_fc[2] == 0) return;

        // Either group as the first, against each movable node of the other. A group below the
        // lowest characterised first charge is not taken as the first: the boundary held down
        // from 20 fC would treat a few fC on one node as 20 fC on both and flip cells that the
        // characterisation saw hold.
        flip = 0;
        for (int group = 1; group <= 2; group++) begin
            if (first_fc[group] < first_point_fc(0)) continue;
            foreach (charge[node])
                if (movable_group(node, state) == 3 - group
                    && charge[node] >= boundary_fc(state, group, first_fc[group], node)) flip = 1;
        end

        // equal pairs
        foreach (charge[x])
            foreach (charge[y])
                if (movable_group(x, state) == 1 && movable_group(y, state) == 2
                    && charge[x] >= equal_flip_fc[state][x][y] && charge[y] >= equal_flip_fc[state][x][y])
                    flip = 1;

        if (flip) begin
            flips++;
            stored[entry][bit_index] = !state;
            disturbed[entry][bit_index] = 1'b0;
            recovered_at[entry][bit_index] = $realtime;
            foreach (charge[node]) strike_memory_fc[entry][bit_index][node] = 0;
            return;
        end

        recovery = 0;
        for (int group = 1; group <= 2; group++)
            if (peak_fc[group] > 0 && recovery_time_ns(state, group, peak_fc[group]) > recovery)
                recovery = recovery_time_ns(state, group, peak_fc[group]);
        if (!disturbed[entry][bit_index] || $realtime + recovery > recovered_at[entry][bit_index])
            recovered_at[entry][bit_index] = $realtime + recovery;
        foreach (charge[node]) strike_memory_fc[entry][bit_index][node] = charge[node];
        disturbed[entry][bit_index] = 1'b1;
        fork
            begin
                #(recovered_at[entry][bit_index] - $realtime);
                if (disturbed[entry][bit_index] && $realtime >= recovered_at[entry][bit_index] - TIMER_SLACK_NS) begin
                    disturbed[entry][bit_index] = 1'b0;
                    for (int node = 0; node < 4; node++) strike_memory_fc[entry][bit_index][node] = 0;
                end
            end
        join_none
    endtask

endmodule
