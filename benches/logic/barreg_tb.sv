`timescale 1ns / 1ps

module barreg_tb;

  localparam realtime FAST_PERIOD = 10.0;
  localparam realtime SLOW_PERIOD = 40.0;
  localparam realtime HOLD = 0.5;
  localparam realtime JUDGE_LEAD = 0.1;
  localparam realtime MODE_DELAY = 1.0;
  localparam realtime TIME_LIMIT = 1_000_000.0;
  localparam int RANDOM_CYCLES = 4000;
  localparam int SEGMENT_CYCLES = 500;
  localparam int DIRECTED_CYCLES = 21;
  localparam logic [14:0] EVEN_DATA = 15'h5555;
  localparam logic [14:0] ODD_DATA = 15'h2AAA;

  logic        clk = 1'b0;
  logic        mode = 1'b0;
  logic [3:0]  waddr = '0;
  logic [14:0] wdata = '0;
  logic        we = 1'b0;
  logic        pinv = 1'b0;
  logic [3:0]  raddr_a = '0;
  logic [3:0]  raddr_b = '0;
  logic [14:0] rdata_a;
  logic        perr_a;
  logic [14:0] rdata_b;
  logic        perr_b;

  barreg dut (.*);

  // clock
  // The low phase is timed when it starts, so a new period takes effect at the next rising edge.
  realtime period = FAST_PERIOD;
  bit      running = 1'b1;
  event    judge;

  initial begin
    #(period);
    while (running) begin
      clk = 1'b1;
      #(period / 2);
      clk = 1'b0;
      #(period / 2 - JUDGE_LEAD);
      ->judge;
      #(JUDGE_LEAD);
    end
  end

  // scoreboard
  logic [15:0] expected [16];
  bit          check_a = 1'b0;
  bit          check_b = 1'b0;
  bit          read_a = 1'b0;
  bit          read_b = 1'b0;
  logic [15:0] word_a;
  logic [15:0] word_b;
  int          planned = 0;
  int          planned_inverted = 0;
  int          judged = 0;
  int          judged_inverted = 0;
  int          failures = 0;
  int          flag_errors = 0;

  initial
    foreach (expected[index])
      expected[index] = 'x;

  always @(posedge clk) begin
    read_a = check_a;
    read_b = check_b;
    word_a = expected[raddr_a];
    word_b = expected[raddr_b];
    if (we)
      expected[waddr] = {^wdata ^ pinv, wdata};
  end

  // A read whose expected word is unknown is left unjudged, so it counts as missed.
  task automatic judge_port(input logic [14:0] data, input logic flag, input logic [15:0] word);
    if ($isunknown(word))
      return;
    for (int bit_index = 0; bit_index < 15; bit_index++)
      if (data[bit_index] !== word[bit_index])
        failures++;
    if (flag !== ^word)
      flag_errors++;
    judged++;
    if (^word)
      judged_inverted++;
  endtask

  always @(judge) begin
    if (read_a)
      judge_port(rdata_a, perr_a, word_a);
    if (read_b)
      judge_port(rdata_b, perr_b, word_b);
    read_a = 1'b0;
    read_b = 1'b0;
  end

  // stimulus
  function automatic logic [14:0] checker_data(input int word);
    return word % 2 == 0 ? EVEN_DATA : ODD_DATA;
  endfunction

  function automatic logic [14:0] inverse_checker_data(input int word);
    return word % 2 == 0 ? ODD_DATA : EVEN_DATA;
  endfunction

  task automatic plan(input logic [3:0] address, input bit wanted, output bit check);
    check = wanted;
    if (wanted) begin
      planned++;
      if (^expected[address] === 1'b1)
        planned_inverted++;
    end
  endtask

  // Inputs change one hold time after the rising edge that captured the previous ones.
  task automatic cycle(input logic [3:0] address_a, input logic [3:0] address_b, input logic [3:0] write_address,
                       input logic [14:0] data, input logic write, input logic invert, input bit check);
    raddr_a = address_a;
    raddr_b = address_b;
    waddr = write_address;
    wdata = data;
    we = write;
    pinv = invert;
    plan(address_a, check, check_a);
    plan(address_b, check, check_b);
    @(posedge clk);
    #(HOLD);
  endtask

  function automatic bit known(input logic [3:0] address);
    return !$isunknown(expected[address]);
  endfunction

  // A mode change waits for an idle cycle, so no input is captured twice across the switch.
  task automatic set_mode(input logic level, input realtime new_period);
    cycle(4'd0, 4'd0, 4'd0, '0, 1'b0, 1'b0, 1'b0);
    @(negedge clk);
    #(MODE_DELAY);
    mode = level;
    period = new_period;
    @(posedge clk);
    #(HOLD);
  endtask

  task automatic preload();
    for (int word = 0; word < 16; word++)
      cycle(word, word, word, inverse_checker_data(word), 1'b1, 1'b0, known(word));
  endtask

  // cycles of the fast transistor pattern (barreg/pattern.py)
  task automatic directed();
    int port_a [DIRECTED_CYCLES] = '{0, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 13, 14, 15, 12, 13, 3, 14, 15};
    int port_b [DIRECTED_CYCLES] = '{0, 1, 2, 3, 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 3, 14, 15};
    for (int number = 0; number < DIRECTED_CYCLES; number++)
      if (number < 16)
        cycle(port_a[number], port_b[number], number, checker_data(number), 1'b1, number == 5 || number == 10, 1'b1);
      else
        cycle(port_a[number], port_b[number], 4'd3, EVEN_DATA, 1'b0, 1'b1, 1'b1);
  endtask

  task automatic random_cycles(inout int seed);
    logic [31:0] choice;
    logic [31:0] data;
    for (int number = 0; number < RANDOM_CYCLES; number++) begin
      if (number % SEGMENT_CYCLES == 0)
        set_mode(number / SEGMENT_CYCLES % 2, number / SEGMENT_CYCLES % 2 ? SLOW_PERIOD : FAST_PERIOD);
      choice = $random(seed);
      data = $random(seed);
      raddr_a = choice[3:0];
      raddr_b = choice[7:4];
      waddr = choice[11:8];
      wdata = data[14:0];
      we = choice[13:12] != 2'b00;
      pinv = choice[16:14] == 3'b000;
      plan(raddr_a, known(raddr_a), check_a);
      plan(raddr_b, known(raddr_b), check_b);
      @(posedge clk);
      #(HOLD);
    end
  endtask

  int seed = 1;

  initial begin
    #(HOLD);
    preload();
    directed();

    set_mode(1'b1, SLOW_PERIOD);
    preload();
    directed();

    random_cycles(seed);

    // one more cycle, so that the last read is judged
    cycle(4'd0, 4'd0, 4'd0, '0, 1'b0, 1'b0, 1'b0);
    @(judge);
    #(JUDGE_LEAD / 2);
    running = 1'b0;

    failures += planned - judged;
    flag_errors += planned_inverted - judged_inverted;
    $display("reads planned %0d, judged %0d, of inverted words %0d and %0d",
             planned, judged, planned_inverted, judged_inverted);
    $display("failures = %0d", failures);
    $display("flag_errors = %0d", flag_errors);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "barreg_tb: no end after %0t", $realtime);
  end

endmodule
