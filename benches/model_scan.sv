// Held current of the channel model over 64 codes, with the line timing of inl.sp
`timescale 1ns / 1ps

module model_scan #(
  parameter real LSB       = 100e-9,
  parameter real WEIGHT0   = 1.0,
  parameter real WEIGHT1   = 2.0,
  parameter real WEIGHT2   = 4.0,
  parameter real WEIGHT3   = 8.0,
  parameter real WEIGHT4   = 16.0,
  parameter real WEIGHT5   = 32.0,
  parameter real TAU       = 0.4e-6,
  parameter real WAKE_TIME = 5e-6,
  parameter real RATIO     = 100.0
);

  localparam realtime LINE = 34720.0;
  localparam realtime LEAD = 2000.0;
  localparam realtime SCAN_RISE = 30000.0;

  logic       en;
  logic [5:0] code;
  logic       scan_n;
  real        data_current;
  real        held_current;

  // The deck starts from its operating point, awake, so there is no start-up
  emedac_channel_model #(
    .LSB(LSB), .WEIGHT0(WEIGHT0), .WEIGHT1(WEIGHT1), .WEIGHT2(WEIGHT2),
    .WEIGHT3(WEIGHT3), .WEIGHT4(WEIGHT4), .WEIGHT5(WEIGHT5),
    .TAU(TAU), .WAKE_TIME(WAKE_TIME), .RATIO(RATIO), .STARTUP_TIME(1e-9)
  ) channel (
    .en(en), .code(code), .w(4'd10), .scan_n(scan_n),
    .data_current(data_current), .held_current(held_current)
  );

  // Order 0, 63, 1, 62, ... after a leading code-63 line
  function automatic logic [5:0] code_of(input int line);
    return (line % 2) ? 6'(63 - line / 2) : 6'(line / 2);
  endfunction

  task automatic program_line(input logic [5:0] line_code);
    code = line_code;
    scan_n = 1'b0;
    #(SCAN_RISE);
    scan_n = 1'b1;
    #(LINE - SCAN_RISE);
  endtask

  initial begin
    en = 1'b1;
    code = 6'd0;
    scan_n = 1'b1;
    #(LEAD);
    program_line(6'd63);
    for (int line = 0; line < 64; line++) begin
      program_line(code_of(line));
      $display("code %0d held %.6e", code_of(line), held_current);
    end
    $finish;
  end

endmodule
