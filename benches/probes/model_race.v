// Two behavioural models of the BBL buffer, for the phase race probe.

`timescale 1ps/1ps

`ifndef T_RISE
 `define T_RISE 50
`endif
`ifndef T_FALL
 `define T_FALL 40
`endif

// REGISTER MODEL AS IN THE ARCHITECTURE
module bbl_buf_edge (
  input  PC,
  input  PC_b,                // unused in this model
  input  A,
  input  A_N,
  output Y,
  output Y_N
);
  reg q;

  always @(posedge PC)
    q <= A;

  assign Y   = PC & q;
  assign Y_N = PC & !q;

  specify
    specparam t_rise = `T_RISE, t_fall = `T_FALL;
    (PC => Y)   = (t_rise, t_fall);
    (PC => Y_N) = (t_rise, t_fall);
  endspecify
endmodule

// EVALUATION LATCH MODEL
module bbl_buf_eval (
  input  PC,
  input  PC_b,
  input  A,
  input  A_N,
  output Y,
  output Y_N
);
  reg q;

  // q follows A only while evaluating with a complementary pair, so a
  // driver that has returned to zero (A = A_N = 0) leaves it untouched.
  always @*
    if (!PC && PC_b && (A ^ A_N))
      q = A;

  assign Y   = PC & q;
  assign Y_N = PC & !q;

  specify
    specparam t_rise = `T_RISE, t_fall = `T_FALL;
    (PC => Y)   = (t_rise, t_fall);
    (PC => Y_N) = (t_rise, t_fall);
  endspecify
endmodule
