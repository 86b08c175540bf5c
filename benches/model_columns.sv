// Held current of many model columns over 64 codes, each with its own LSB, weights and ratio
`timescale 1ns / 1ps

module model_columns;

  localparam realtime LINE = 34720.0;
  localparam realtime SCAN_RISE = 30000.0;
  localparam realtime POWER_UP = 1.0e6;

  logic       en;
  logic [5:0] code;
  logic       scan_n;
  real        data_current;
  real        held_current;

  emedac_channel_model channel (
    .en(en), .code(code), .w(4'd10), .scan_n(scan_n),
    .data_current(data_current), .held_current(held_current)
  );

  string columns_path;
  string held_path;
  int    count;
  int    columns_file;
  int    held_file;
  real   lsb;
  real   weight [6];
  real   ratio;

  initial begin
    if (!$value$plusargs("columns=%s", columns_path) || !$value$plusargs("held=%s", held_path)
        || !$value$plusargs("count=%d", count)) begin
      $display("ERROR: usage: vvp model_columns.vvp +columns=FILE +held=FILE +count=N");
      $finish;
    end
    columns_file = $fopen(columns_path, "r");
    held_file = $fopen(held_path, "w");
    if (columns_file == 0 || held_file == 0) begin
      $display("ERROR: cannot open %s or %s", columns_path, held_path);
      $finish;
    end

    en = 1'b1;
    code = 6'd0;
    scan_n = 1'b1;
    #(POWER_UP);

    for (int column = 0; column < count; column++) begin
      if ($fscanf(columns_file, "%f %f %f %f %f %f %f %f", lsb, weight[0], weight[1],
                  weight[2], weight[3], weight[4], weight[5], ratio) != 8) begin
        $display("ERROR: column %0d of %0d is missing or garbled", column, count);
        $finish;
      end
      channel.set_column(lsb, weight[0], weight[1], weight[2], weight[3], weight[4], weight[5],
                         ratio);

      // One line each, codes 0 to 63
      for (int line = 0; line < 64; line++) begin
        code = 6'(line);
        scan_n = 1'b0;
        #(SCAN_RISE);
        scan_n = 1'b1;
        #(LINE - SCAN_RISE);
        $fwrite(held_file, "%.6e%s", held_current, line == 63 ? "\n" : " ");
      end
    end

    $fclose(held_file);
    $finish;
  end

endmodule
