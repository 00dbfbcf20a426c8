`timescale 1ns / 1ps

module bodix_code_tb;

  localparam real HALF_PERIOD = 12.5;
  localparam int RANDOM_CYCLES = 200;
  localparam int REPORTED_FAILURES = 10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [2:0] hit = 3'bxxx;
  wire  [1:0] code;
  wire        valid;
  wire        bubble;

  bodix_code dut (
    .clk   (clk),
    .rst_n (rst_n),
    .hit   (hit),
    .code  (code),
    .valid (valid),
    .bubble(bubble)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // reference model
  logic [2:0] model_hit = 3'b000;
  logic       model_valid = 1'b0;

  function automatic logic [1:0] model_code(input logic [2:0] pattern);
    int fired = 0;
    for (int i = 0; i < 3; i++)
      if (pattern[i]) fired++;
    return fired[1:0];
  endfunction

  function automatic logic model_bubble(input logic [2:0] pattern);
    return !(pattern == 3'b000 || pattern == 3'b001 || pattern == 3'b011 || pattern == 3'b111);
  endfunction

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_hit   <= 3'b000;
      model_valid <= 1'b0;
    end else begin
      model_hit   <= hit;
      model_valid <= 1'b1;
    end
  end

  // checking
  int failures = 0;
  int checks = 0;
  int seed = 1947;

  function automatic bit outputs_match(input string when);
    logic [3:0] seen;
    logic [3:0] expected;
    seen = {code, valid, bubble};
    expected = {model_code(model_hit), model_valid, model_bubble(model_hit)};
    if (!$isunknown(seen) && seen === expected)
      return 1'b1;
    if (failures < REPORTED_FAILURES)
      $display("mismatch %s at %0.1f ns: stored %b, code %b valid %b bubble %b, expected code %b valid %b bubble %b",
               when, $realtime, model_hit, code, valid, bubble,
               expected[3:2], expected[1], expected[0]);
    return 1'b0;
  endfunction

  task automatic count(input bit passed);
    checks++;
    if (!passed)
      failures++;
  endtask

  // one clock cycle: hit moves at the falling edge, the outputs must hold until the rising edge
  // and show the new pattern 1 ns after it
  task automatic cycle(input logic [2:0] pattern);
    bit held;
    bit updated;
    @(negedge clk);
    hit = pattern;
    #(HALF_PERIOD - 1.0);
    held = outputs_match("before edge");
    @(posedge clk);
    #1.0;
    updated = outputs_match("after edge");
    count(held && updated);
  endtask

  // asynchronous reset between edges, held for two cycles, released at a falling edge
  task automatic reset_pulse(input logic [2:0] pattern);
    @(posedge clk);
    #5.0;
    rst_n = 1'b0;
    #1.0;
    count(outputs_match("in reset, before any edge"));
    repeat (2)
      cycle(pattern);
    @(negedge clk);
    rst_n = 1'b1;
    cycle(pattern);
  endtask

  initial begin
    // reset test, with unknown comparator outputs
    rst_n = 1'b0;
    #1.0;
    count(outputs_match("at power-up reset"));
    repeat (3)
      cycle(3'bxxx);
    repeat (2)
      cycle($random(seed));
    @(negedge clk);
    rst_n = 1'b1;
    cycle(3'b011);
    count(valid === 1'b1 && code === 2'd2);

    // every pattern after every pattern
    for (int previous = 0; previous < 8; previous++)
      for (int next = 0; next < 8; next++) begin
        cycle(previous[2:0]);
        cycle(next[2:0]);
      end

    // random patterns
    for (int i = 0; i < RANDOM_CYCLES; i++)
      cycle($random(seed));

    reset_pulse(3'b111);
    reset_pulse(3'b101);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

  initial begin
    #100us;
    $fatal(1, "bench did not finish");
  end

endmodule
