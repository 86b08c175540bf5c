// Self-checking testbench of the enable sequencer, with the channel model on en
`timescale 1ns / 1ps

module sequencer_tb;

  // Clocks of 40 ns
  localparam int WAKE_CYCLES = 250;
  localparam int MIN_OFF_CYCLES = 250;
  localparam int HOLD_CYCLES = 50_000;
  localparam int STARTUP_CYCLES = 12_500;

  // The held line still carries the array until the hold switches close, about
  // 20 us after en rises, so a power-down must end 500 clocks before the hold runs out.
  localparam int MAX_OFF_CYCLES = HOLD_CYCLES - 500;

  localparam real LSB = 100e-9;
  localparam int CODE = 63;
  localparam real PROGRAMMED = CODE * LSB;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        sync = 1'b0;
  logic [15:0] period = 16'd2000;
  logic [15:0] start = 16'd600;
  logic [15:0] length = 16'd500;
  logic        en;
  real         data_current;
  real         held_current;

  emedac_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .sync(sync),
    .period(period), .start(start), .length(length),
    .en(en)
  );

  // Wake and start-up at the specification's limits, so that a wake one clock
  // short of WAKE_CYCLES leaves the current outside 0.5 LSB at the group start
  emedac_channel_model #(
    .LSB(LSB), .WEIGHT0(1.0), .WEIGHT1(2.0), .WEIGHT2(4.0),
    .WEIGHT3(8.0), .WEIGHT4(16.0), .WEIGHT5(32.0),
    .WAKE_TIME(10e-6), .HOLD_TIME(2e-3), .STARTUP_TIME(500e-6),
    .REFRESH(20.0)
  ) channel (
    .en(en), .code(6'(CODE)), .scan_n(1'b1),
    .data_current(data_current), .held_current(held_current)
  );

  // The model refreshes its current every 20 ns. The clock is offset by 5 ns,
  // so the current read at a negedge is 15 ns after the posedge and never races
  // a refresh.
  initial begin
    #5;
    forever #20 clk = !clk;
  end

  // Schedule of the running case
  string case_name = "power_up";
  bit    may_sleep [65536];
  int    low_left [65536];

  // Reference
  int ref_count = 0;
  bit ref_synced = 1'b0;
  bit ref_en = 1'b1;
  int ref_low_for = 0;
  int ref_high_for = 0;

  // Tallies
  int clock = 0;
  int cases = 0;
  int failures = 0;
  int judged_groups = 0;
  int en_low_for = 0;
  int longest_off = 0;
  bit auto_sync = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s clock %0d: %s", case_name, clock, what);
  endtask

  // Where en may be low, and for how many clocks from each count. We mark the
  // window by walking the groups one period either side, then find the off
  // stretches by scanning two periods, so that nothing depends on modulo sums.
  task automatic plan();
    int p;
    int first;
    int last;
    int position;
    int since_end;
    int run;
    bit window [65536];

    p = period;
    first = int'(start) - WAKE_CYCLES;
    last = int'(start) + int'(length);
    for (int c = 0; c < p; c++)
      window[c] = 1'b0;
    for (int k = -1; k <= 1; k++)
      for (int c = first + k * p; c < last + k * p; c++)
        if (c >= 0 && c < p)
          window[c] = 1'b1;

    since_end = 0;
    for (int step = 0; step < 2 * p; step++) begin
      position = step % p;
      since_end = window[position] ? 0 : since_end + 1;
      if (step >= p)
        may_sleep[position] = !window[position] && since_end <= MAX_OFF_CYCLES;
    end

    run = 0;
    for (int step = 2 * p - 1; step >= 0; step--) begin
      position = step % p;
      run = may_sleep[position] ? run + 1 : 0;
      if (step < p)
        low_left[position] = run;
    end
  endtask

  // Reference step
  // en falls only where it can stay low for MIN_OFF_CYCLES, and once low it
  // stays low for MIN_OFF_CYCLES even when a sync cuts the power-down short.
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count = 0;
      ref_synced = 1'b0;
      ref_en = 1'b1;
      ref_low_for = 0;
    end else begin
      ref_count = (sync || ref_count + 1 >= period) ? 0 : ref_count + 1;
      if (!(ref_synced || sync))
        ref_en = 1'b1;
      else if (ref_en)
        ref_en = low_left[ref_count] < MIN_OFF_CYCLES;
      else
        ref_en = low_left[ref_count] == 0 && ref_low_for >= MIN_OFF_CYCLES;
      ref_synced = ref_synced || sync;
    end
  end

  // One clock, judged at its negedge
  task automatic tick();
    @(negedge clk);
    clock++;
    ref_high_for = ref_en ? ref_high_for + 1 : 0;
    ref_low_for = ref_en ? 0 : ref_low_for + 1;

    if (en !== ref_en)
      fail($sformatf("en %b, expected %b at count %0d", en, ref_en, ref_count));

    // Power-downs as the sequencer gives them, except those cut by reset
    if (!rst_n) begin
      en_low_for = 0;
    end else if (en === 1'b0) begin
      en_low_for++;
      if (en_low_for > longest_off)
        longest_off = en_low_for;
      if (en_low_for == HOLD_CYCLES + 1)
        fail($sformatf("en low for more than %0d clocks, longer than the channel holds its bias",
                       HOLD_CYCLES));
    end else begin
      if (en_low_for > 0 && en_low_for < MIN_OFF_CYCLES)
        fail($sformatf("en low for %0d clocks, fewer than %0d", en_low_for, MIN_OFF_CYCLES));
      en_low_for = 0;
    end

    // Group start, judged where the schedule gave a whole wake-up time
    if (ref_synced && length != 0 && ref_count == start && ref_high_for > WAKE_CYCLES) begin
      judged_groups++;
      if (data_current < PROGRAMMED - 0.5 * LSB || data_current > PROGRAMMED + 0.5 * LSB)
        fail($sformatf("data current %.4f uA at the group start, programmed %.4f uA",
                       data_current * 1e6, PROGRAMMED * 1e6));
    end

    // Regular sync where the counter wraps anyway
    sync = auto_sync && ref_count == period - 1;
  endtask

  task automatic clocks(input int count);
    repeat (count) tick();
  endtask

  task automatic until_count(input int count);
    do tick(); while (ref_count != count);
  endtask

  // New schedule, with a sync at the next clock
  task automatic schedule(input string name, input int new_period, input int new_start,
                          input int new_length);
    case_name = name;
    cases++;
    period = 16'(new_period);
    start = 16'(new_start);
    length = 16'(new_length);
    plan();
    auto_sync = 1'b1;
    sync = 1'b1;
  endtask

  initial begin
    plan();
    #2 rst_n = 1'b0;
    clocks(4);
    rst_n = 1'b1;

    // en stays high over several wraps without a sync, while the channel starts up
    begin : power_up
      cases++;
      clocks(STARTUP_CYCLES + 500);
    end

    // Four lines of 868 clocks, a group of two, as in the whole-channel bench
    begin : four_lines
      schedule("four_lines", 3472, 1736, 1736);
      clocks(3 * 3472);
    end

    // Gaps from group end to the next group start
    begin : gap_249
      schedule("gap_249", 2000, 600, 1751);
      clocks(3 * 2000);
    end
    begin : gap_250
      schedule("gap_250", 2000, 600, 1750);
      clocks(3 * 2000);
    end
    begin : gap_251
      schedule("gap_251", 2000, 600, 1749);
      clocks(3 * 2000);
    end
    begin : gap_499
      schedule("gap_499", 2000, 600, 1501);
      clocks(3 * 2000);
    end
    begin : gap_500
      schedule("gap_500", 2000, 600, 1500);
      clocks(3 * 2000);
    end
    begin : gap_501
      schedule("gap_501", 2000, 600, 1499);
      clocks(3 * 2000);
    end

    // Starts whose wake-up wraps over the end of the period, or just fits
    begin : start_0
      schedule("start_0", 2000, 0, 500);
      clocks(3 * 2000);
    end
    begin : start_100
      schedule("start_100", 2000, 100, 500);
      clocks(3 * 2000);
    end
    begin : start_249
      schedule("start_249", 2000, 249, 500);
      clocks(3 * 2000);
    end
    begin : start_250
      schedule("start_250", 2000, 250, 500);
      clocks(3 * 2000);
    end

    begin : zero_length
      schedule("zero_length", 2000, 800, 0);
      clocks(3 * 2000);
    end

    // Early syncs: in a long power-down, in a wake-up, and 100 clocks after en fell
    begin : sync_early
      schedule("sync_early", 2000, 600, 500);
      clocks(2000);
      until_count(1700);
      sync = 1'b1;
      clocks(2 * 2000);
    end
    begin : sync_early_in_wake
      schedule("sync_early_in_wake", 2000, 100, 500);
      clocks(2000);
      until_count(1900);
      sync = 1'b1;
      clocks(2 * 2000);
    end
    begin : sync_early_after_fall
      schedule("sync_early_after_fall", 2000, 100, 500);
      clocks(2000);
      until_count(700);
      sync = 1'b1;
      clocks(2 * 2000);
    end

    // Late syncs, after the counter has wrapped by itself
    begin : sync_late
      schedule("sync_late", 2000, 600, 500);
      clocks(2000);
      auto_sync = 1'b0;
      sync = 1'b0;
      until_count(300);
      sync = 1'b1;
      auto_sync = 1'b1;
      clocks(2 * 2000);
    end
    begin : sync_late_in_wake
      schedule("sync_late_in_wake", 2000, 600, 500);
      clocks(2000);
      auto_sync = 1'b0;
      sync = 1'b0;
      until_count(400);
      sync = 1'b1;
      auto_sync = 1'b1;
      clocks(2 * 2000);
    end

    // Reset in the middle of a group, then en high until the next sync
    begin : reset_mid_group
      schedule("reset_mid_group", 2000, 600, 500);
      clocks(2000);
      until_count(800);
      #7 rst_n = 1'b0;
      clocks(4);
      rst_n = 1'b1;
      clocks(3 * 2000);
    end

    // The longest period with the shortest groups
    begin : longest_power_down
      schedule("longest_power_down", 65535, 1000, 0);
      clocks(2 * 65535);
    end
    begin : longest_power_down_group
      schedule("longest_power_down_group", 65535, 1000, 1);
      clocks(3 * 65535);
    end

    if (en_low_for > HOLD_CYCLES)
      fail($sformatf("en still low after %0d clocks", en_low_for));

    $display("sequencer bench: %0d cases, %0d clocks, %0d group starts judged, longest power-down %0d clocks",
             cases, clock, judged_groups, longest_off);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
