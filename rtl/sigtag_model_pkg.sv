// Reference function of the sigtag macro's model: what one lookup registers, from the
// entries' raw match lines and valid flags. The encoder's own bench checks the logic against it.
package sigtag_model_pkg;

    typedef struct packed {
        logic       hit;
        logic [3:0] index;
        logic       multi;
    } lookup_t;

    // A line counts only where its entry is valid; the lowest such index wins, and multi is set
    // where two or more count. With no hit the index reads 0.
    //
    // An unknown line (or valid flag) makes an output X exactly where its value could change the
    // output: hit where no definite hit exists, the index where the unknown entry sits below the
    // lowest definite hit, multi where the count could fall on either side of two.
    function automatic lookup_t lookup(input logic [15:0] ematch, input logic [15:0] valid);
        lookup_t result;
        logic [15:0] counted;
        int definite, unknown, unknown_below;
        counted = ematch & valid;
        result = '0;
        definite = 0;
        unknown = 0;
        unknown_below = 0;
        for (int entry = 0; entry < 16; entry++) begin
            if (counted[entry] === 1'b1) begin
                if (definite == 0) begin
                    result.index = 4'(entry);
                    unknown_below = unknown;
                end
                definite++;
            end else if (counted[entry] !== 1'b0) begin
                unknown++;
            end
        end

        if (definite > 0) result.hit = 1'b1;
        else if (unknown > 0) result.hit = 1'bx;

        if (definite > 0 && unknown_below > 0) result.index = 'x;
        else if (definite == 0 && unknown > 0) result.index = 'x;

        if (definite >= 2) result.multi = 1'b1;
        else if (definite + unknown >= 2) result.multi = 1'bx;
        return result;
    endfunction

endpackage
