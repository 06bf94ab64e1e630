// Production trim of the receiver model at a list of chain offsets, code printed for each.
`timescale 1ns / 1fs

module lm_rx_trim_tb;

  localparam time PERIOD = 100;  // 10 MHz tester clock

  real  current = 0.0;
  logic clk = 1'b0, rst_n = 1'b0, trim = 1'b0, load = 1'b0;
  logic [4:0] code_in = 5'b00000;
  logic stop, arm, done;
  logic [4:0] code;

  lm_rx_model receiver (
      .in(current),
      .clk(clk),
      .rst_n(rst_n),
      .trim(trim),
      .load(load),
      .code_in(code_in),
      .stop(stop),
      .arm(arm),
      .code(code),
      .done(done)
  );

  always #(PERIOD / 2) clk = ~clk;

  // TRIM SEQUENCE
  // Reset with the input settled, trim raised on a falling edge, code read ten clocks later.
  initial begin
    string path;
    int fd, status;
    real offset_mv;
    if (!$value$plusargs("offsets=%s", path)) $fatal(1, "+offsets= is not given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    forever begin
      status = $fscanf(fd, "%g", offset_mv);
      if (status != 1) break;
      receiver.offset = 1e-3 * offset_mv;
      rst_n = 1'b0;
      trim = 1'b0;
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
      repeat (2) @(negedge clk);
      trim = 1'b1;
      repeat (10) @(negedge clk);
      if (!done) $display("trim at %.3f mV not done", offset_mv);
      else $display("trimmed %.4f %0d", offset_mv, code);
      trim = 1'b0;
    end
    $fclose(fd);
    $finish;
  end

endmodule
