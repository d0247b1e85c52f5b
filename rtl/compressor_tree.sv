// Wallace tree that reduces TERMS operands to a sum and a carry word with the same total.
// Each level adds its operands three at a time in rows of full adders, with no carry running
// along a row, and passes the one or two left over to the next level. The depth grows as
// log1.5 of TERMS, about two gate delays a level. All arithmetic wraps at WIDTH bits.

module compressor_tree #(
    parameter int TERMS = 3,
    parameter int WIDTH = 8
) (
    input  logic [TERMS-1:0][WIDTH-1:0] terms,
    output logic [WIDTH-1:0]            sum,
    output logic [WIDTH-1:0]            carry
);
    function automatic int count_after(int levels);
        int count = TERMS;
        for (int level = 0; level < levels; level++)
            count -= count / 3;
        return count;
    endfunction

    function automatic int depth();
        int levels = 0;
        while (count_after(levels) > 2)
            levels++;
        return levels;
    endfunction

    localparam int LEVELS = depth();

    for (genvar level = 0; level <= LEVELS; level++) begin : stage
        localparam int COUNT = count_after(level);
        logic [COUNT-1:0][WIDTH-1:0] row;

        if (level == 0) begin : first
            assign row = terms;
        end else begin : adders
            localparam int ABOVE = count_after(level - 1);
            localparam int GROUPS = ABOVE / 3;

            always_comb begin
                for (int group = 0; group < GROUPS; group++) begin
                    row[2*group] = stage[level-1].row[3*group] ^ stage[level-1].row[3*group+1]
                                 ^ stage[level-1].row[3*group+2];
                    row[2*group+1] = ((stage[level-1].row[3*group] & stage[level-1].row[3*group+1])
                                    | (stage[level-1].row[3*group] & stage[level-1].row[3*group+2])
                                    | (stage[level-1].row[3*group+1] & stage[level-1].row[3*group+2])) << 1;
                end
                for (int rest = 3 * GROUPS; rest < ABOVE; rest++)
                    row[rest-GROUPS] = stage[level-1].row[rest];
            end
        end
    end

    assign sum = stage[LEVELS].row[0];
    assign carry = (TERMS > 1) ? stage[LEVELS].row[TERMS > 1 ? 1 : 0] : '0;
endmodule
