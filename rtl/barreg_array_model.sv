`timescale 1ns / 1ps

// the timing parameters have no defaults, so that barreg (rtl/barreg_model.sv) holds the only values
module barreg_array_model #(
    parameter realtime T_CO_FAST,
    parameter realtime T_CO_SLOW,
    parameter realtime T_OH
) (
    input  logic        clk,
    input  logic        mode,
    input  logic [3:0]  raddr_a_q,
    input  logic [3:0]  raddr_b_q,
    input  logic [3:0]  waddr_q,
    input  logic [15:0] wbit_q,
    input  logic        we_q,
    output logic [15:0] rbit_a,
    output logic [15:0] rbit_b
);

  logic [15:0] words [16];

  initial begin
    foreach (words[index])
      words[index] = 'x;
    rbit_a = 'x;
    rbit_b = 'x;
  end

  // reads
  // Address and word are taken at the access time, so an address that moves while clk is high
  // reads a wrong word. The write of that cycle comes later, at the falling edge.
  always @(posedge clk) begin
    rbit_a <= #(T_OH) 'x;
    rbit_b <= #(T_OH) 'x;
    if (!$isunknown(mode)) begin
      #(mode ? T_CO_SLOW : T_CO_FAST);
      rbit_a = words[raddr_a_q];
      rbit_b = words[raddr_b_q];
    end
  end

  // write
  // An unknown enable or address spoils every word that the write could have reached.
  always @(negedge clk) begin
    if (we_q === 1'b1 && !$isunknown(waddr_q))
      words[waddr_q] = wbit_q;
    else if (we_q !== 1'b0) begin
      foreach (words[index])
        if ($isunknown(waddr_q) || waddr_q == index)
          words[index] = 'x;
    end
  end

endmodule
