module barreg_logic (
    input  logic        clk,
    input  logic [3:0]  raddr_a,
    input  logic [3:0]  raddr_b,
    input  logic [3:0]  waddr,
    input  logic [14:0] wdata,
    input  logic        we,
    input  logic        pinv,
    input  logic [15:0] rbit_a,
    input  logic [15:0] rbit_b,
    output logic [3:0]  raddr_a_q,
    output logic [3:0]  raddr_b_q,
    output logic [3:0]  waddr_q,
    output logic [15:0] wbit_q,
    output logic        we_q,
    output logic        perr_a,
    output logic        perr_b
);

  logic [14:0] wdata_q;
  logic        pinv_q;

  // read address latches, open while clk is low
  always_latch begin
    if (!clk) begin
      raddr_a_q = raddr_a;
      raddr_b_q = raddr_b;
    end
  end

  // write registers
  always_ff @(posedge clk) begin
    waddr_q <= waddr;
    wdata_q <= wdata;
    we_q    <= we;
    pinv_q  <= pinv;
  end

  // even parity, inverted while pinv is set
  assign wbit_q = {^wdata_q ^ pinv_q, wdata_q};

  // read parity check
  assign perr_a = ^rbit_a;
  assign perr_b = ^rbit_b;

endmodule
