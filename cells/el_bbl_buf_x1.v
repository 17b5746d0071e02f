// BBL buffer: a latch open while evaluating, read out by the power clock.
module el_bbl_buf_x1 (
    input  A,
    input  A_N,
    input  PC,
    input  PC_b,
    output Y,
    output Y_N
);
    reg q;

    // q follows A only while the gate evaluates with a complementary pair,
    // so a driver that has returned to zero (A = A_N = 0) leaves it alone
    always @*
        if (!PC && PC_b && (A ^ A_N))
            q = A;

    assign Y = PC & q;
    assign Y_N = PC & !q;
endmodule
