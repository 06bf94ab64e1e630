`timescale 1ns / 1fs

module lm_trim_tb;

  localparam time PERIOD = 100;       // 10 MHz bench clock
  localparam real STEP_MV = 0.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = 5'b00000;
  logic       stop;
  logic       arm;
  logic [4:0] code;
  logic       done;
  logic       settle;
  real        current = 0.0;

  real offset_mv = 0.0;  // chain offset referred to the lm_pa1 input
  int  passed = 0;
  int  failed = 0;
  bit  reset_seen = 1'b0;

  // The receiver model holds lm_trim. Its parameter file gives a DAC of exactly STEP_MV a code
  // and a chain that trips at zero, so that the right code is known for every offset.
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

  assign settle = receiver.settle;

  always #(PERIOD / 2) clk = ~clk;
  always @(offset_mv) receiver.offset = 1e-3 * offset_mv;

  // CHECKING
  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0t: %s (code %0d, done %b, settle %b)", $time, what, code, done, settle);
    end
  endtask

  // Icarus gives $isunknown of a concatenation as 1, so each output is tested alone.
  function automatic bit outputs_known();
    return !($isunknown(code) || $isunknown(done) || $isunknown(settle) || $isunknown(stop)
             || $isunknown(arm));
  endfunction

  always @(code, done, settle, stop, arm) begin
    if (reset_seen && !outputs_known()) begin
      failed++;
      $display("FAIL at %0t: unknown output %b %b %b %b %b", $time, code, done, settle, stop, arm);
    end
  end

  // The right code leaves the corrected offset at or below zero, and one code up above it.
  // Where the offset falls on a code exactly, either neighbour is right, because the model's
  // arithmetic in volts rounds differently from this bench's in millivolts.
  function automatic bit code_fits(input real offset, input int candidate);
    real margin = 1e-6;
    bit below = (candidate == 0) || (offset + (real'(candidate) - 16.0) * STEP_MV <= margin);
    bit above = (candidate == 31) || (offset + (real'(candidate) - 15.0) * STEP_MV >= -margin);
    return below && above;
  endfunction

  // STIMULUS
  // Inputs change on falling edges, and outputs are checked just after rising edges.
  task automatic rising(input int count = 1);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic reset_pulse();
    @(negedge clk);
    #20 rst_n = 1'b0;
    #1;
    reset_seen = 1'b1;
    check(outputs_known(), "outputs known in reset");
    check(code == 5'b10000 && !done && settle, "reset state without a clock edge");
    @(negedge clk);
    rst_n = 1'b1;
    #1;
    check(!settle, "settle released with reset");
  endtask

  task automatic run_trim(input real offset);
    int done_edge = 0;
    logic [4:0] result;
    string label = $sformatf("offset %0.3f mV", offset);

    offset_mv = offset;
    @(negedge clk);
    trim = 1'b1;
    for (int edge_count = 1; edge_count <= 8; edge_count++) begin
      rising();
      if (edge_count == 4) check(!done, {label, ": done low during the search"});
      if (done && done_edge == 0 && edge_count > 4) done_edge = edge_count;
    end
    check(done_edge != 0, {label, ": done by the eighth clock"});
    check(code_fits(offset, code), $sformatf("%s: code %0d does not fit", label, code));
    if (offset >= -8.0 && offset <= 8.0) begin
      check(offset + (real'(code) - 16.0) * STEP_MV > -STEP_MV - 1e-9, {label, ": residual within a step"});
    end

    result = code;
    rising(6);
    check(code == result && done, {label, ": code held while trim is high"});
    @(negedge clk);
    trim = 1'b0;
    rising(4);
    check(code == result && done, {label, ": code held after trim"});
  endtask

  task automatic reload(input logic [4:0] value);
    @(negedge clk);
    code_in = value;
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    code_in = ~value;
    #1;
    check(code == value && done, $sformatf("reload of %05b with one edge", value));
    rising(3);
    check(code == value && done, $sformatf("reloaded %05b held", value));
  endtask

  // SEQUENCE
  real offsets[] = '{0.0, 0.1, -0.1, 0.25, -0.25, 0.5, -0.5, 3.0, -3.0, 3.2, -3.2, 1.37, -5.61,
                     7.5, -7.5, 7.75, -7.75, 8.0, -8.0, 7.9, -7.9, 12.0, -12.0};
  logic [4:0] held;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    #15;
    check($isunknown(code), "register unknown before the first reset");
    reset_pulse();
    rising(3);
    check(code == 5'b10000 && !done, "idle after reset");

    foreach (offsets[i]) run_trim(offsets[i]);

    // load
    reload(5'b01011);
    reload(5'b11111);
    reload(5'b00000);

    // a new trim after a load starts again from midscale
    run_trim(-2.0);

    // load wins over a running search
    offset_mv = 4.0;
    @(negedge clk);
    trim = 1'b1;
    rising(5);
    reload(5'b10101);
    rising(6);
    check(code == 5'b10101 && done, "load ends a running search");
    @(negedge clk);
    trim = 1'b0;
    rising(3);

    // trim dropped in the middle of a search
    offset_mv = -6.3;
    @(negedge clk);
    trim = 1'b1;
    rising(5);
    @(negedge clk);
    trim = 1'b0;
    rising(3);
    held = code;
    offset_mv = 6.3;
    rising(6);
    check(code == held && !done, "search abandoned when trim falls");

    // reset in the middle of a search, with trim held through it
    offset_mv = 2.2;
    @(negedge clk);
    trim = 1'b1;
    rising(5);
    reset_pulse();
    rising(8);
    check(done && code_fits(2.2, code), "search restarts when trim is held through reset");
    @(negedge clk);
    trim = 1'b0;
    rising(3);

    // reset after a finished trim and after a load
    reload(5'b00111);
    reset_pulse();
    rising(2);
    check(code == 5'b10000 && !done, "reset after a load");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "time-out");
  end

endmodule
