// ---------------------------------------------------------------------------
// lickstart_edges.sv  ck4 edges per reference cycle from cntfe
// ---------------------------------------------------------------------------
`timescale 1ps/1fs

module lickstart_edges (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [7:0] count,
    output logic [3:0] edges,
    output logic       valid
);

    logic [7:0] word;
    logic [3:0] index;
    logic [3:0] last;
    logic [3:0] primed;

    // One bit of the Johnson word changes per ck4 edge, so each bit is
    // synchronised alone and any sample is the old word or the new one.
    lickstart_sync #(.WIDTH(8)) count_sync (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (count),
        .q     (word)
    );

    // Johnson word to its place in the 16 states
    always_comb begin
        index = '0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            index += 4'(word[bit_index]);
        if (word[7])
            index = 4'(16 - int'(index));
    end

    // The difference modulo 16 counts every edge while fewer than 16 fall in
    // one reference cycle, which holds up to a 16 GHz ring.
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            last   <= '0;
            edges  <= '0;
            primed <= '0;
        end else begin
            last   <= index;
            edges  <= index - last;
            primed <= {primed[2:0], 1'b1};
        end

    // The synchroniser takes two edges, the first sampled index a third and
    // the first difference of two samples a fourth. The difference after the
    // third edge is taken from the reset value of last, not from a sample.
    assign valid = primed[3];

endmodule
