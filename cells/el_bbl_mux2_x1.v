// BBL two-way multiplexer: a latch open while evaluating, read out by the power clock.
module el_bbl_mux2_x1 (
    input  D0,
    input  D0_N,
    input  D1,
    input  D1_N,
    input  S,
    input  S_N,
    input  PC,
    input  PC_b,
    output Y,
    output Y_N
);
    reg q;

    // q follows the selected input only while the gate evaluates with every
    // pair complementary, so drivers that have returned to zero leave it alone
    always @*
        if (!PC && PC_b && (D0 ^ D0_N) && (D1 ^ D1_N) && (S ^ S_N))
            q = S ? D1 : D0;

    assign Y = PC & q;
    assign Y_N = PC & !q;
endmodule
