// Reset test of the enable sequencer: unknown inputs until reset, then no unknown en or w
`timescale 1ns / 1ps

module sequencer_reset;

  localparam int CHECKED_CLOCKS = 6000;
  localparam int PERIOD = 2000;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        sync = 1'bx;
  logic [15:0] period = 'x;
  logic [15:0] start = 'x;
  logic [15:0] length = 'x;
  logic        w_write = 1'bx;
  logic [3:0]  w_next = 'x;
  logic        en;
  logic [3:0]  w;
  int          unknowns = 0;

  emedac_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .sync(sync),
    .period(period), .start(start), .length(length),
    .w_write(w_write), .w_next(w_next),
    .en(en), .w(w)
  );

  task automatic look(input int clock);
    if ($isunknown(en)) begin
      unknowns++;
      $display("UNKNOWN clock %0d: en is %b", clock, en);
    end
    if ($isunknown(w)) begin
      unknowns++;
      $display("UNKNOWN clock %0d: w is %b", clock, w);
    end
  endtask

  initial begin
    // Reset asserted while every other input is still unknown
    #100;
    rst_n = 1'b0;
    #1 look(0);

    // Known inputs under reset, then release after eight clocks
    #99;
    clk = 1'b0;
    sync = 1'b0;
    period = 16'(PERIOD);
    start = 16'd600;
    length = 16'd500;
    w_write = 1'b0;
    w_next = 4'd12;

    // The first sync comes at clock 100, and then one every period. A new w
    // is written before the second sync, so that a settle window runs as well.
    for (int clock = 1; clock <= CHECKED_CLOCKS; clock++) begin
      #20 clk = 1'b1;
      #20 clk = 1'b0;
      if (clock == 8)
        rst_n = 1'b1;
      sync = clock % PERIOD == 100;
      w_write = clock == 1000;
      look(clock);
    end

    $display("reset test: %0d clocks after reset checked", CHECKED_CLOCKS);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
