`timescale 1ns / 1ps

module barreg_logic_powerup_tb;

  localparam realtime PERIOD = 20.0;
  localparam realtime HOLD = 2.0;
  localparam int CYCLES = 8;
  localparam int OUTPUT_BITS = 31;

  logic        clk = 1'b0;
  logic [3:0]  raddr_a = 4'h3;
  logic [3:0]  raddr_b = 4'hc;
  logic [3:0]  waddr = 4'h5;
  logic [14:0] wdata = 15'h1234;
  logic        we = 1'b1;
  logic        pinv = 1'b0;
  logic [15:0] rbit_a = 16'h8001;
  logic [15:0] rbit_b = 16'h0f0e;
  logic [3:0]  raddr_a_q;
  logic [3:0]  raddr_b_q;
  logic [3:0]  waddr_q;
  logic [15:0] wbit_q;
  logic        we_q;
  logic        perr_a;
  logic        perr_b;

  barreg_logic dut (.*);

  wire [OUTPUT_BITS-1:0] outputs = {raddr_a_q, raddr_b_q, waddr_q, wbit_q, we_q, perr_a, perr_b};

  int seed = 1;
  int samples = 0;
  logic [OUTPUT_BITS-1:0] unknown = '0;

  function automatic int unknown_now();
    int count = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index]))
        count++;
    return count;
  endfunction

  task automatic sample();
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index]))
        unknown[index] = 1'b1;
    samples++;
  endtask

  task automatic new_inputs();
    logic [31:0] choice;
    logic [31:0] data;
    choice = $random(seed);
    data = $random(seed);
    raddr_a = choice[3:0];
    raddr_b = choice[7:4];
    waddr = choice[11:8];
    we = choice[12];
    pinv = choice[13];
    wdata = data[14:0];
    rbit_a = data[31:16];
    rbit_b = choice[31:16];
  endtask

  // Samples fall in the middle of each phase, clear of the unit delays of the gate models.
  initial begin
    #(PERIOD / 4);
    $display("output bits unknown before the first rising edge: %0d of %0d", unknown_now(), OUTPUT_BITS);
    #(PERIOD / 4);

    for (int number = 0; number < CYCLES; number++) begin
      clk = 1'b1;
      #(HOLD);
      new_inputs();
      #(PERIOD / 4 - HOLD);
      sample();
      #(PERIOD / 4);
      clk = 1'b0;
      #(PERIOD / 4);
      sample();
      #(PERIOD / 4);
    end

    $display("samples after the first rising edge: %0d", samples);
    $display("unknown bits of raddr_a_q, raddr_b_q, waddr_q, wbit_q, we_q, perr_a, perr_b: %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
