// Enable sequencer of the DAC channel. A cycle counter is restarted by sync and
// wraps at period, and en is raised WAKE_CYCLES before the group at start and
// dropped when the group of length cycles has ended, never for less than
// MIN_OFF_CYCLES or more than MAX_OFF_CYCLES, and held high from reset until the
// first sync. The white level w is loaded at sync from a code written earlier,
// and a sync that changes it keeps en high for W_SETTLE_CYCLES.
module emedac_sequencer #(
  parameter int unsigned WAKE_CYCLES     = 250,
  parameter int unsigned MIN_OFF_CYCLES  = 250,
  parameter int unsigned MAX_OFF_CYCLES  = 49_500,
  parameter int unsigned W_SETTLE_CYCLES = 5000
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sync,
  input  logic [15:0] period,
  input  logic [15:0] start,
  input  logic [15:0] length,
  input  logic        w_write,
  input  logic [3:0]  w_next,
  output logic        en,
  output logic [3:0]  w
);

  // The channel holds its bias for at most 2 ms (50,000 cycles) while en is low,
  // and the held line still carries the array until the hold switches close,
  // about 20 us after en rises. A 16-bit period allows 65,285 cycles off, so we
  // end every power-down after MAX_OFF_CYCLES and wake early.

  localparam int OFF_WIDTH = $clog2(MIN_OFF_CYCLES + 2);
  localparam logic [17:0] WAKE = 18'(WAKE_CYCLES);
  localparam logic [17:0] MIN_OFF = 18'(MIN_OFF_CYCLES);
  localparam logic [17:0] MAX_OFF = 18'(MAX_OFF_CYCLES);
  localparam int SETTLE_WIDTH = $clog2(W_SETTLE_CYCLES + 2);
  localparam logic [SETTLE_WIDTH-1:0] SETTLE_LAST =
      SETTLE_WIDTH'(W_SETTLE_CYCLES > 0 ? W_SETTLE_CYCLES - 1 : 0);
  localparam logic [3:0] W_NOMINAL = 4'd10;

  logic [15:0] count;
  logic [15:0] count_next;
  logic        synced;
  logic [OFF_WIDTH-1:0] off_count;
  logic        en_next;

  // Schedule, with start below period
  logic [17:0] sleep_cycles;
  logic [17:0] off_cycles;
  logic        may_sleep;
  logic [16:0] stop_sum;
  logic [15:0] stop;

  assign sleep_cycles = {2'b00, period} - {2'b00, length} - WAKE;
  assign may_sleep = !sleep_cycles[17] && sleep_cycles >= MIN_OFF;
  assign off_cycles = (sleep_cycles > MAX_OFF) ? MAX_OFF : sleep_cycles;
  assign stop_sum = {1'b0, start} + {1'b0, length};
  assign stop = (stop_sum >= {1'b0, period}) ? 16'(stop_sum - {1'b0, period}) : stop_sum[15:0];

  // Cycle counter
  always_comb begin
    if (sync || {1'b0, count} + 17'd1 >= {1'b0, period})
      count_next = '0;
    else
      count_next = count + 16'd1;
  end

  // Position after the end of the group
  logic [15:0] offset;
  logic        asleep;
  logic        may_fall;
  logic        rested;

  assign offset = (count_next >= stop) ? count_next - stop : count_next - stop + period;
  assign asleep = may_sleep && {2'b00, offset} < off_cycles;
  assign may_fall = asleep && {2'b00, offset} + MIN_OFF <= off_cycles;
  assign rested = off_count >= OFF_WIDTH'(MIN_OFF_CYCLES);

  // White level
  logic [3:0] w_pending;
  logic       w_change;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic       settling;

  assign w_change = W_SETTLE_CYCLES > 0 && sync && w_pending != w;
  assign settling = w_change || settle_count != '0;

  // A sync that moves the counter can shorten a power-down already under way.
  // We then keep en low until MIN_OFF_CYCLES have passed, even if that eats
  // into the wake-up, because a short drop disturbs the held bias. A change of
  // w likewise raises en at once only if en has been low that long already.
  always_comb begin
    if (!(synced || sync))
      en_next = 1'b1;
    else if (en)
      en_next = settling || !may_fall;
    else
      en_next = (settling || !asleep) && rested;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      synced <= 1'b0;
      en <= 1'b1;
      off_count <= '0;
      w_pending <= W_NOMINAL;
      w <= W_NOMINAL;
      settle_count <= '0;
    end else begin
      count <= count_next;
      synced <= synced || sync;
      en <= en_next;

      // A write in the clock of a sync waits for the following sync
      if (w_write)
        w_pending <= w_next;
      if (sync)
        w <= w_pending;

      if (w_change)
        settle_count <= SETTLE_LAST;
      else if (settle_count != '0)
        settle_count <= settle_count - SETTLE_WIDTH'(1);

      if (en_next)
        off_count <= '0;
      else if (en)
        off_count <= OFF_WIDTH'(1);
      else if (!rested)
        off_count <= off_count + OFF_WIDTH'(1);
    end
  end

endmodule
