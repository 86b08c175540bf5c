// Real-number model of one channel and the pixel it programs. The data current
// is the LSB, scaled by (10 + w)/20 for the white level, times the weighted sum
// of the code bits, and it moves to a new code or level with one time constant.
// After en rises it approaches its level so that it is within 0.5 LSB of full
// scale one wake-up time later, or one start-up time later when the channel was
// off for longer than it holds its bias. The pixel keeps the data current over
// its ratio from the rising edge of scan_n.
`timescale 1ns / 1ps

module emedac_channel_model #(
  // Amperes and seconds, from the block benches
  parameter real LSB          = 100e-9,
  parameter real WEIGHT0      = 1.0,
  parameter real WEIGHT1      = 2.0,
  parameter real WEIGHT2      = 4.0,
  parameter real WEIGHT3      = 8.0,
  parameter real WEIGHT4      = 16.0,
  parameter real WEIGHT5      = 32.0,
  parameter real TAU          = 0.4e-6,
  parameter real WAKE_TIME    = 5e-6,
  parameter real RATIO        = 100.0,
  parameter real HOLD_TIME    = 2e-3,
  parameter real STARTUP_TIME = 100e-6,
  // Refresh of data_current while it moves, in ns (0: only at en and code events)
  parameter real REFRESH      = 0.0
) (
  input  logic       en,
  input  logic [5:0] code,
  input  logic [3:0] w,
  input  logic       scan_n,
  output real        data_current,
  output real        held_current
);

  localparam real NS = 1e-9;

  // A full-scale wake starts 63 LSB away and ends 0.5 LSB away
  localparam real WAKE_SPAN = 126.0;

  // Off since long before time zero, so the first enable is a cold start
  real lsb = LSB;
  real weight [6] = '{WEIGHT0, WEIGHT1, WEIGHT2, WEIGHT3, WEIGHT4, WEIGHT5};
  real ratio = RATIO;
  logic powered = 1'b0;
  real off_time = -1.0;
  real wake_end = 0.0;
  real start_current = 0.0;
  real target = 0.0;
  real step_time = 0.0;
  real time_constant = TAU;

  function automatic real programmed(input logic [5:0] bits);
    real sum;
    sum = 0.0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (bits[bit_index])
        sum += weight[bit_index];
    return lsb * ((10.0 + w) / 20.0) * sum;
  endfunction

  function automatic real current_at(input real now);
    if (!powered)
      return 0.0;
    return target + (start_current - target) * $exp(-(now - step_time) / time_constant);
  endfunction

  // Move from the present current towards the programmed one
  task automatic retarget(input real now);
    start_current = current_at(now);
    target = programmed(code);
    step_time = now;
    data_current = start_current;
  endtask

  // Own LSB, weights and ratio of one column under mismatch
  task automatic set_column(input real column_lsb, input real weight0, input real weight1,
                            input real weight2, input real weight3, input real weight4,
                            input real weight5, input real column_ratio);
    lsb = column_lsb;
    weight = '{weight0, weight1, weight2, weight3, weight4, weight5};
    ratio = column_ratio;
    retarget($realtime * NS);
  endtask

  initial begin
    data_current = 0.0;
    held_current = 0.0;
  end

  // Enable
  always @(en) begin
    real now;
    now = $realtime * NS;
    if (en === 1'b1 && !powered) begin
      real wake;
      wake = (now - off_time > HOLD_TIME) ? STARTUP_TIME : WAKE_TIME;
      powered = 1'b1;
      start_current = 0.0;
      target = programmed(code);
      step_time = now;
      wake_end = now + wake;
      time_constant = wake / $ln(WAKE_SPAN);
    end else if (en !== 1'b1 && powered) begin
      powered = 1'b0;
      off_time = now;
    end
    data_current = current_at(now);
  end

  // Code or level step, settling with TAU unless a wake is still under way
  always @(code or w) begin
    real now;
    now = $realtime * NS;
    retarget(now);
    if (now >= wake_end)
      time_constant = TAU;
  end

  // Pixel sampling when scan_n rises
  always @(posedge scan_n)
    held_current = current_at($realtime * NS) / ratio;

  // Refresh for benches that watch the data current
  if (REFRESH > 0.0) begin : refresh
    always #(REFRESH) data_current = current_at($realtime * NS);
  end

endmodule
