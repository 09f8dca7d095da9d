`timescale 1ns / 1ps

// The logic as written around a behavioural array, for simulation only. The times are the
// datasheet's: clock to data at most 1.90 ns fast and 2.05 ns slow, no output change before
// 0.55 ns, and the flags valid 0.90 ns after the data.
module barreg #(
    parameter realtime T_CO_FAST = 1.90,
    parameter realtime T_CO_SLOW = 2.05,
    parameter realtime T_OH      = 0.55,
    parameter realtime T_FLAG    = 0.90
) (
    input  logic        clk,
    input  logic        mode,
    input  logic [3:0]  waddr,
    input  logic [14:0] wdata,
    input  logic        we,
    input  logic        pinv,
    input  logic [3:0]  raddr_a,
    input  logic [3:0]  raddr_b,
    output logic [14:0] rdata_a,
    output logic        perr_a,
    output logic [14:0] rdata_b,
    output logic        perr_b
);

  logic [3:0]  raddr_a_q;
  logic [3:0]  raddr_b_q;
  logic [3:0]  waddr_q;
  logic [15:0] wbit_q;
  logic        we_q;
  logic [15:0] rbit_a;
  logic [15:0] rbit_b;
  logic        check_a;
  logic        check_b;

  barreg_logic logic_block (
      .clk,
      .raddr_a,
      .raddr_b,
      .waddr,
      .wdata,
      .we,
      .pinv,
      .rbit_a,
      .rbit_b,
      .raddr_a_q,
      .raddr_b_q,
      .waddr_q,
      .wbit_q,
      .we_q,
      .perr_a(check_a),
      .perr_b(check_b)
  );

  barreg_array_model #(
      .T_CO_FAST(T_CO_FAST),
      .T_CO_SLOW(T_CO_SLOW),
      .T_OH(T_OH)
  ) array (
      .clk,
      .mode,
      .raddr_a_q,
      .raddr_b_q,
      .waddr_q,
      .wbit_q,
      .we_q,
      .rbit_a,
      .rbit_b
  );

  assign rdata_a = rbit_a[14:0];
  assign rdata_b = rbit_b[14:0];

  // flag delay after the data
  assign #(T_FLAG) perr_a = check_a;
  assign #(T_FLAG) perr_b = check_b;

endmodule
