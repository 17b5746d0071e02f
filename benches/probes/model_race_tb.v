// Chain P -> N -> P -> N -> P of BBL buffers carrying a fixed bit pattern.

`timescale 1ps/1ps

`ifndef SKEW
 `define SKEW 0              // ps by which PC_b leads PC, negative when it lags
`endif

`ifdef EVAL_MODEL
 `define BUF bbl_buf_eval
`else
 `define BUF bbl_buf_edge
`endif

module model_race_tb;
  localparam HALF    = 1000;  // 500 MHz power clock
  localparam CYCLES  = 64;
  localparam LATENCY = 2;     // cycles from source to the last P stage

  reg phase = 0;
  reg PC    = 0;
  reg PC_b  = 1;

  // CLOCKS
  always #HALF phase = !phase;

  // Zero skew puts both edges in one time step, and the order of the two
  // assignments then decides which process the simulator wakes first.
  always @(phase)
    if (`SKEW > 0) begin
      PC_b = !phase;
      #(`SKEW) PC = phase;
    end else if (`SKEW < 0) begin
      PC = phase;
      #(0 - `SKEW) PC_b = !phase;
    end else begin
`ifdef PCB_FIRST
      PC_b = !phase;
      PC   = phase;
`else
      PC   = phase;
      PC_b = !phase;
`endif
    end

  // SOURCE
  reg [15:0] pattern = 16'b1011_0010_0111_0100;
  reg [CYCLES-1:0] sent = 0;
  reg bit_now = 0;
  wire A, A_N;

  // A P stage on held full-swing data gives the chain an input that
  // returns to zero like any other BBL output.
  `BUF stage_p0 (.PC(PC), .PC_b(PC_b), .A(bit_now), .A_N(!bit_now), .Y(A), .Y_N(A_N));

  // CHAIN
  wire n1, n1_n, p1, p1_n, n2, n2_n, p2, p2_n;

  `BUF stage_n1 (.PC(PC_b), .PC_b(PC),   .A(A),  .A_N(A_N),  .Y(n1), .Y_N(n1_n));
  `BUF stage_p1 (.PC(PC),   .PC_b(PC_b), .A(n1), .A_N(n1_n), .Y(p1), .Y_N(p1_n));
  `BUF stage_n2 (.PC(PC_b), .PC_b(PC),   .A(p1), .A_N(p1_n), .Y(n2), .Y_N(n2_n));
  `BUF stage_p2 (.PC(PC),   .PC_b(PC_b), .A(n2), .A_N(n2_n), .Y(p2), .Y_N(p2_n));

  // STIMULUS AND CHECK
  // Bit k is set in the middle of the low phase before PC high phase k.
  // Every output is read in the middle of its own boost phase, where a
  // correct stage shows exactly one high rail.
  integer cycle;
  integer errors_n1 = 0, errors_p1 = 0, errors_n2 = 0, errors_p2 = 0;

  initial begin
    #(HALF / 2);
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      bit_now = pattern[cycle % 16];
      sent[cycle] = bit_now;
      if (cycle >= LATENCY) begin
        if ({n1, n1_n} !== {sent[cycle-1], !sent[cycle-1]}) errors_n1 = errors_n1 + 1;
        if ({n2, n2_n} !== {sent[cycle-2], !sent[cycle-2]}) errors_n2 = errors_n2 + 1;
      end

      #HALF;
      if (cycle >= LATENCY) begin
        if ({p1, p1_n} !== {sent[cycle-1], !sent[cycle-1]}) errors_p1 = errors_p1 + 1;
        if ({p2, p2_n} !== {sent[cycle-2], !sent[cycle-2]}) errors_p2 = errors_p2 + 1;
      end
      #HALF;
    end

    $display("checked %0d cycles, errors n1 %0d p1 %0d n2 %0d p2 %0d",
             CYCLES - LATENCY, errors_n1, errors_p1, errors_n2, errors_p2);
    $finish;
  end

`ifdef TRACE
  initial begin
    $monitor("%6t ps  PC %b PC_b %b  n1 %b n1_n %b  p1.q %b",
             $time, PC, PC_b, n1, n1_n, stage_p1.q);
    #(8 * HALF) $monitoroff;
  end
`endif
endmodule
