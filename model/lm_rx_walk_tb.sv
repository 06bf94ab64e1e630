// Echoes of one amplitude into the receiver model, delay of stop printed.
`timescale 1ns / 1fs

module lm_rx_walk_tb;

  localparam real ONSET = 2.0;  // ns, as in the transistor walk bench

  real  current = 0.0;
  real  amplitude;
  logic clk = 1'b0, rst_n = 1'b1, trim = 1'b0, load = 1'b0;
  logic [4:0] code_in = 5'b10000;
  logic stop, arm, done;
  logic [4:0] code;
  realtime marked = -1.0;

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

  always @(posedge stop) if (marked < 0.0) marked = $realtime;

  // ECHO
  // 1 ns rise, 2 ns top, 1 ns fall, written every 1 ps.
  initial begin
    real t;
    if (!$value$plusargs("amplitude=%g", amplitude)) $fatal(1, "+amplitude= is not given");
    #(ONSET);
    for (t = 0.0; t < 4.0; t += 0.001) begin
      if (t < 1.0) current = amplitude * t;
      else if (t < 3.0) current = amplitude;
      else current = amplitude * (4.0 - t);
      #0.001;
    end
    current = 0.0;
    #(15.0);
    if (marked < 0.0) $display("unmarked");
    else $display("delay_ps = %.2f", 1e3 * (marked - ONSET));
    $finish;
  end

endmodule
