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
    function automatic lookup_t lookup(input logic [15:0] ematch, input logic [15:0] valid);
        lookup_t result;
        logic [15:0] counted;
        int count;
        counted = ematch & valid;
        result = '0;
        count = 0;
        for (int entry = 15; entry >= 0; entry--) begin
            if (counted[entry]) begin
                result.index = 4'(entry);
                count++;
            end
        end
        result.hit = count > 0;
        result.multi = count > 1;
        return result;
    endfunction

endpackage
