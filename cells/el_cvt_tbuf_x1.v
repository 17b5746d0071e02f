// Dual-rail to single-rail converter with a three-state output.
module el_cvt_tbuf_x1 (
    input  A,
    input  A_N,
    input  EN,
    output Z
);
    reg q;

    // q takes the value of a split pair and holds while both rails are low
    always @*
        if (A && !A_N)
            q = 1'b1;
        else if (!A && A_N)
            q = 1'b0;

    assign Z = EN ? q : 1'bz;
endmodule
