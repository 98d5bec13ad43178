// Timed real-number model of the sigtag macro, with the macro's pins. Every lookup is computed
// as the macro does it and timed block by block: the search-line driver, the tristate XOR of each
// cell, the entry's match tree and the encoder, each with its characterised delay for the edge it
// passes. Energy is counted per event and leakage over time. strike() takes a particle strike on
// the nodes of one cell and decides, from the characterised critical charges, whether the cell
// recovers (after its recovery time) or flips.
//
// The parameters of one corner are read from a file (+sigtag_params=FILE), in ns, fC, pJ and nA.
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
    localparam real VDD = 1.8;

    // pin timing of a write, from the datasheet
    localparam real WRITE_SETUP_NS = 1.0;
    localparam real WRITE_HOLD_NS = 2.0;

    // cell nodes, as indices of the strike tables
    localparam int NODE_A = 0, NODE_B = 1, NODE_C = 2, NODE_D = 3;

    // block delays (ns)
    real sldrv_rise_ns, sldrv_fall_ns;
    real xor_rise_ns, xor_fall_ns;
    real tree_rise_ns, tree_fall_ns;
    real encoder_ns, setup_ns;

    // energies (pJ) and leakage (nA)
    real column_pj, ematch_pj, capture_pj, idle_clock_pj, write_pj;
    real cell_leakage_na;
    real supply_v;

    // strikes: charges in fC, -1 where no charge up to the characterised top flips the cell
    real group_flip_fc [2][1:2];             // [state][group]
    real pair_flip_fc [2][4][4];             // [state][group 1 node][group 2 node]
    real recovery_ns [2][1:2];               // [state][group], at 150 fC

    // state
    logic [BITS-1:0] stored [ENTRIES];
    logic [BITS-1:0] disturbed [ENTRIES];    // cells between a strike and their recovery
    logic [BITS-1:0] line;                   // search lines at the cells
    logic [BITS-1:0] match [ENTRIES];
    logic [ENTRIES-1:0] ematch;
    lookup_t next;                           // register inputs

    // figures
    realtime key_time, settle_time;
    real lookup_delay_ns;                    // of the last captured lookup, -1 if nothing moved
    event lookup_done;
    int setup_violations, write_violations, strikes, flips;
    real energy_pj;
    realtime leakage_from;

    // parameters

    string scalar_names [15] = '{"sldrv_rise_ns", "sldrv_fall_ns", "xor_rise_ns", "xor_fall_ns",
                                 "tree_rise_ns", "tree_fall_ns", "encoder_ns", "setup_ns",
                                 "column_pj", "ematch_pj", "capture_pj", "idle_clock_pj",
                                 "write_pj", "cell_leakage_na", "vdd"};

    // Lines: "NAME VALUE" for each of scalar_names, "group STATE GROUP FLIP_FC RECOVERY_NS" for
    // each state and group, and "pair STATE X Y FLIP_FC" for each node pair that was struck, X
    // moved through group 1 and Y through group 2, numbered as the NODE_ constants.
    task automatic load_parameters(input string path);
        int file, errors, state, group, x, y;
        string text, name;
        real value, recovery;
        bit seen_scalar [15];
        bit seen_group [2][1:2];
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sigtag_model: cannot open %s", path);
        for (state = 0; state < 2; state++)
            for (x = 0; x < 4; x++)
                for (y = 0; y < 4; y++) pair_flip_fc[state][x][y] = -1;
        errors = 0;
        while ($fgets(text, file)) begin
            if ($sscanf(text, "group %d %d %f %f", state, group, value, recovery) == 4
                && (state == 0 || state == 1) && (group == 1 || group == 2)) begin
                group_flip_fc[state][group] = value;
                recovery_ns[state][group] = recovery;
                seen_group[state][group] = 1;
            end else if ($sscanf(text, "pair %d %d %d %f", state, x, y, value) == 4
                         && (state == 0 || state == 1) && x >= 0 && x < 4 && y >= 0 && y < 4) begin
                pair_flip_fc[state][x][y] = value;
            end else if ($sscanf(text, "%s %f", name, value) == 2) begin
                int found = -1;
                foreach (scalar_names[i]) if (name == scalar_names[i]) found = i;
                if (found < 0) begin
                    $display("sigtag_model: %s: unknown parameter %s", path, name);
                    errors++;
                end else begin
                    seen_scalar[found] = 1;
                    case (found)
                        0: sldrv_rise_ns = value;
                        1: sldrv_fall_ns = value;
                        2: xor_rise_ns = value;
                        3: xor_fall_ns = value;
                        4: tree_rise_ns = value;
                        5: tree_fall_ns = value;
                        6: encoder_ns = value;
                        7: setup_ns = value;
                        8: column_pj = value;
                        9: ematch_pj = value;
                        10: capture_pj = value;
                        11: idle_clock_pj = value;
                        12: write_pj = value;
                        13: cell_leakage_na = value;
                        14: supply_v = value;
                    endcase
                end
            end else if (text != "\n") begin
                $display("sigtag_model: %s: unreadable line %s", path, text);
                errors++;
            end
        end
        $fclose(file);
        foreach (scalar_names[i]) if (!seen_scalar[i]) begin
            $display("sigtag_model: %s: %s is missing", path, scalar_names[i]);
            errors++;
        end
        for (state = 0; state < 2; state++)
            for (group = 1; group <= 2; group++) if (!seen_group[state][group]) begin
                $display("sigtag_model: %s: group %0d %0d is missing", path, state, group);
                errors++;
            end
        if (errors) $fatal(1, "sigtag_model: %0d errors in %s", errors, path);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("sigtag_params=%s", path)) $fatal(1, "sigtag_model: no +sigtag_params=FILE");
        load_parameters(path);
        energy_pj = 0;
        leakage_from = 0;
        setup_violations = 0;
        write_violations = 0;
        strikes = 0;
        flips = 0;
        lookup_delay_ns = -1;
        for (int entry = 0; entry < ENTRIES; entry++) begin
            stored[entry] = 'x;
            disturbed[entry] = '0;
        end
    end

    // search-line drivers

    for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : driver
        always @(key[bit_index]) begin
            key_time = $realtime;
            energy_pj += column_pj;
            line[bit_index] <= #(key[bit_index] ? sldrv_rise_ns : sldrv_fall_ns) key[bit_index];
        end
    end

    // tristate XOR of each cell, then the entry's NAND4/NOR4 tree

    for (genvar entry = 0; entry < ENTRIES; entry++) begin : row
        for (genvar bit_index = 0; bit_index < BITS; bit_index++) begin : storage
            logic equal;
            assign equal = disturbed[entry][bit_index] ? 1'bx : line[bit_index] ~^ stored[entry][bit_index];
            always @(equal) match[entry][bit_index] <= #(equal === 1'b0 ? xor_fall_ns : xor_rise_ns) equal;
        end

        logic all_equal;
        assign all_equal = &match[entry];
        always @(all_equal) begin
            if (all_equal !== ematch[entry] && all_equal !== 1'bx) energy_pj += ematch_pj;
            ematch[entry] <= #(all_equal === 1'b0 ? tree_fall_ns : tree_rise_ns) all_equal;
        end
    end

    // encoder logic up to the register inputs

    lookup_t computed;
    assign computed = lookup(ematch, valid);

    always @(computed) next <= #(encoder_ns) computed;

    always @(next) settle_time = $realtime;

    // registers on the gated clock

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {hit, hit_index, multi_hit} <= '0;
        end else if (search) begin
            if ($realtime - settle_time < setup_ns && settle_time > 0) begin
                setup_violations++;
                {hit, hit_index, multi_hit} <= 'x;
            end else begin
                {hit, hit_index, multi_hit} <= {next.hit, next.index, next.multi};
            end
            lookup_delay_ns = settle_time > key_time ? settle_time - key_time + setup_ns : -1;
            energy_pj += capture_pj;
            -> lookup_done;
        end else begin
            energy_pj += idle_clock_pj;
        end
    end

    // writes: the word line is open while wen is high; address and data must be set up 1 ns
    // before wen rises and held 2 ns after it falls, or the entry is written unknown

    realtime wen_rise, wen_fall, data_change;
    logic [3:0] write_address;
    logic [BITS-1:0] write_data;

    always @(wdata or waddr) begin
        data_change = $realtime;
        if (wen || ($realtime - wen_fall < WRITE_HOLD_NS && wen_fall > 0)) begin
            write_violations++;
            stored[write_address] = 'x;
        end
    end

    always @(posedge wen) begin
        wen_rise = $realtime;
        write_address = waddr;
        write_data = wdata;
        if (wen_rise - data_change < WRITE_SETUP_NS) begin
            write_violations++;
            stored[waddr] = 'x;
        end else begin
            stored[waddr] = wdata;
        end
        energy_pj += write_pj;
    end

    always @(negedge wen) wen_fall = $realtime;

    // strikes

    // the group whose drain can move a node: a is in group 1 and c in group 2, while b and d
    // cross between the groups, so their struck drain depends on the level they hold
    function automatic int struck_group(input int node, input logic state);
        case (node)
            NODE_A: return 1;
            NODE_C: return 2;
            NODE_B: return state ? 1 : 2;   // b holds !state: p+ drain in group 1, n+ in group 2
            default: return state ? 2 : 1;  // d holds !state: p+ drain in group 2, n+ in group 1
        endcase
    endfunction

    // Charges of the double-exponential strikes on nodes a, b, c and d of one cell, all starting
    // together; 0 for a node not struck.
    task automatic strike(input int entry, input int bit_index, input real charge_a_fc,
                          input real charge_b_fc, input real charge_c_fc, input real charge_d_fc);
        real charge [4];
        real group_charge [1:2];
        logic state;
        bit flip;
        real recovery;
        charge = '{charge_a_fc, charge_b_fc, charge_c_fc, charge_d_fc};
        state = stored[entry][bit_index];
        strikes++;
        if (state === 1'bx || disturbed[entry][bit_index]) begin
            $display("sigtag_model: strike on entry %0d bit %0d while it holds no settled value", entry, bit_index);
            stored[entry][bit_index] = 'x;
            return;
        end

        // both groups: a sensitive pair at or above its critical charge flips the cell
        group_charge = '{0.0, 0.0};
        flip = 0;
        for (int node = 0; node < 4; node++) begin
            int group = struck_group(node, state);
            if (charge[node] > group_charge[group]) group_charge[group] = charge[node];
            if (group != 1 || charge[node] <= 0) continue;
            for (int other = 0; other < 4; other++) begin
                real critical = pair_flip_fc[state][node][other];
                if (struck_group(other, state) != 2 || charge[other] <= 0) continue;
                if (critical > 0 && charge[node] >= critical && charge[other] >= critical) flip = 1;
            end
        end

        // one group alone: flips only at or above the group's own critical charge
        recovery = 0;
        for (int group = 1; group <= 2; group++) begin
            if (group_charge[group] <= 0) continue;
            if (group_flip_fc[state][group] > 0 && group_charge[group] >= group_flip_fc[state][group]) flip = 1;
            if (recovery_ns[state][group] > recovery) recovery = recovery_ns[state][group];
        end

        disturbed[entry][bit_index] = 1'b1;
        if (flip) begin
            flips++;
            stored[entry][bit_index] = !state;
        end
        fork
            begin
                #(recovery);
                disturbed[entry][bit_index] = 1'b0;
            end
        join_none
    endtask

    function automatic logic disturbed_cell(input int entry, input int bit_index);
        return disturbed[entry][bit_index];
    endfunction

    // energy and leakage

    // array leakage over time, in pJ: 256 cells at the supply
    function automatic real leakage_pj(input realtime now);
        return ENTRIES * BITS * cell_leakage_na * 1e-9 * supply_v * (now - leakage_from) * 1e-9 * 1e12;
    endfunction

    function automatic real total_energy_pj();
        return energy_pj + leakage_pj($realtime);
    endfunction

endmodule
