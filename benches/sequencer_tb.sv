// Self-checking testbench of the enable sequencer, with the channel model on en
`timescale 1ns / 1ps

module sequencer_tb;

  // Clocks of 40 ns
  localparam int WAKE_CYCLES = 250;
  localparam int MIN_OFF_CYCLES = 250;
  localparam int HOLD_CYCLES = 50_000;
  localparam int STARTUP_CYCLES = 12_500;
  localparam int W_SETTLE_CYCLES = 5000;
  localparam logic [3:0] W_NOMINAL = 4'd10;

  // The held line still carries the array until the hold switches close, about
  // 20 us after en rises, so a power-down must end 500 clocks before the hold runs out.
  localparam int MAX_OFF_CYCLES = HOLD_CYCLES - 500;

  localparam real LSB = 100e-9;
  localparam int CODE = 63;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        sync = 1'b0;
  logic [15:0] period = 16'd2000;
  logic [15:0] start = 16'd600;
  logic [15:0] length = 16'd500;
  logic        w_write = 1'b0;
  logic [3:0]  w_next = W_NOMINAL;
  logic        en;
  logic [3:0]  w;
  real         data_current;
  real         held_current;

  emedac_sequencer #(
    .W_SETTLE_CYCLES(W_SETTLE_CYCLES)
  ) sequencer (
    .clk(clk), .rst_n(rst_n), .sync(sync),
    .period(period), .start(start), .length(length),
    .w_write(w_write), .w_next(w_next),
    .en(en), .w(w)
  );

  // Wake and start-up at the specification's limits, so that a wake one clock
  // short of WAKE_CYCLES leaves the current outside 0.5 LSB at the group start
  emedac_channel_model #(
    .LSB(LSB), .WEIGHT0(1.0), .WEIGHT1(2.0), .WEIGHT2(4.0),
    .WEIGHT3(8.0), .WEIGHT4(16.0), .WEIGHT5(32.0),
    .WAKE_TIME(10e-6), .HOLD_TIME(2e-3), .STARTUP_TIME(500e-6),
    .REFRESH(20.0)
  ) channel (
    .en(en), .code(6'(CODE)), .w(w), .scan_n(1'b1),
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
  logic [3:0] ref_w_pending = W_NOMINAL;
  logic [3:0] ref_w = W_NOMINAL;
  int ref_settle_left = 0;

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
  // A sync that changes w holds en high for W_SETTLE_CYCLES clocks, counting its own.
  always @(posedge clk or negedge rst_n) begin
    bit settling;
    if (!rst_n) begin
      ref_count = 0;
      ref_synced = 1'b0;
      ref_en = 1'b1;
      ref_low_for = 0;
      ref_w_pending = W_NOMINAL;
      ref_w = W_NOMINAL;
      ref_settle_left = 0;
    end else begin
      if (sync && ref_w_pending != ref_w)
        ref_settle_left = W_SETTLE_CYCLES;
      settling = ref_settle_left > 0;
      if (settling)
        ref_settle_left--;

      ref_count = (sync || ref_count + 1 >= period) ? 0 : ref_count + 1;
      if (!(ref_synced || sync))
        ref_en = 1'b1;
      else if (ref_en)
        ref_en = settling || low_left[ref_count] < MIN_OFF_CYCLES;
      else
        ref_en = (settling || low_left[ref_count] == 0) && ref_low_for >= MIN_OFF_CYCLES;
      ref_synced = ref_synced || sync;

      if (sync)
        ref_w = ref_w_pending;
      if (w_write)
        ref_w_pending = w_next;
    end
  end

  // LSB at the white level
  function automatic real level_lsb();
    return LSB * (10.0 + ref_w) / 20.0;
  endfunction

  // One clock, judged at its negedge
  task automatic tick();
    @(negedge clk);
    clock++;
    ref_high_for = ref_en ? ref_high_for + 1 : 0;
    ref_low_for = ref_en ? 0 : ref_low_for + 1;

    if (en !== ref_en)
      fail($sformatf("en %b, expected %b at count %0d", en, ref_en, ref_count));
    if (w !== ref_w)
      fail($sformatf("w %0d, expected %0d at count %0d", w, ref_w, ref_count));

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

    // Group start, judged where the schedule gave a whole wake-up time. A group
    // inside a settle window is not judged, because the new level only has to
    // be reached by the end of the window.
    if (ref_synced && length != 0 && ref_count == start && ref_high_for > WAKE_CYCLES
        && ref_settle_left == 0) begin
      real programmed;
      programmed = CODE * level_lsb();
      judged_groups++;
      if (data_current < programmed - 0.5 * level_lsb()
          || data_current > programmed + 0.5 * level_lsb())
        fail($sformatf("data current %.4f uA at the group start, programmed %.4f uA",
                       data_current * 1e6, programmed * 1e6));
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

  // One-clock write of the white level
  task automatic write_w(input logic [3:0] value);
    w_next = value;
    w_write = 1'b1;
    tick();
    w_write = 1'b0;
  endtask

  // From a sync that changed w, where the schedule has en low at the end of the window
  task automatic settle_window();
    clocks(W_SETTLE_CYCLES - 1);
    if (en !== 1'b1)
      fail("en low before the end of the settle window");
    tick();
    if (en !== 1'b0)
      fail("en still high after the settle window");
  endtask

  task automatic expect_w(input logic [3:0] value, input string where);
    if (w !== value)
      fail($sformatf("w %0d %s, expected %0d", w, where, value));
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

    // White level written in a power-down and loaded at the next sync, which
    // wakes the group for the settle window
    begin : w_load_powered_down
      schedule("w_load_powered_down", 2000, 600, 200);
      clocks(2000);
      until_count(1500);
      write_w(4'd14);
      expect_w(4'd10, "after the write");
      until_count(1999);
      if (en !== 1'b0)
        fail("group not powered down before the loading sync");
      tick();
      expect_w(4'd14, "at the loading sync");
      if (en !== 1'b1)
        fail("en low at the loading sync");
      settle_window();
      clocks(2 * 2000);
    end

    // The same level again
    begin : w_load_same
      case_name = "w_load_same";
      cases++;
      until_count(1500);
      write_w(4'd14);
      until_count(1999);
      tick();
      expect_w(4'd14, "at the sync");
      if (en !== 1'b0)
        fail("en high at a sync that keeps w");
      clocks(2 * 2000);
    end

    // Reset between a write and its sync, which loses the write
    begin : w_reset_before_sync
      case_name = "w_reset_before_sync";
      cases++;
      until_count(1500);
      write_w(4'd3);
      #7 rst_n = 1'b0;
      clocks(4);
      rst_n = 1'b1;
      expect_w(4'd10, "after reset");
      until_count(1999);
      tick();
      expect_w(4'd10, "at the first sync after reset");
      if (en !== 1'b0)
        fail("en high after the first sync, as if w had changed");
      clocks(2 * 2000);
    end

    // Write in the clock of a sync, loaded one sync later
    begin : w_write_at_sync
      schedule("w_write_at_sync", 2000, 100, 500);
      write_w(4'd7);
      expect_w(4'd10, "at the sync of the write");
      until_count(1999);
      tick();
      expect_w(4'd7, "at the next sync");
      settle_window();
      clocks(2 * 2000);
    end

    // Change of w at an early sync 100 clocks after en fell. en rises only once
    // it has been low for MIN_OFF_CYCLES.
    begin : w_load_after_fall
      case_name = "w_load_after_fall";
      cases++;
      until_count(300);
      write_w(4'd0);
      until_count(700);
      sync = 1'b1;
      tick();
      expect_w(4'd0, "at the early sync");
      if (en !== 1'b0)
        fail("en high at the early sync, inside the shortest power-down");
      settle_window();
      clocks(2 * 2000);
    end

    // Back to the nominal level for the cases below
    begin : w_back_to_nominal
      case_name = "w_back_to_nominal";
      cases++;
      write_w(W_NOMINAL);
      clocks(W_SETTLE_CYCLES + 2 * 2000);
      expect_w(W_NOMINAL, "at the end");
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
