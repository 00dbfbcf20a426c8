module bodix_code (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] hit,
  output logic [1:0] code,
  output logic       valid,
  output logic       bubble
);

  logic [2:0] hit_q;

  // comparator outputs are stored before any decoding, so a comparator that is still
  // switching at the edge can only leave 001 or 011 for a charge near 3000 e
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_q <= 3'b000;
      valid <= 1'b0;
    end else begin
      hit_q <= hit;
      valid <= 1'b1;
    end
  end

  // code is the number of comparators that fired, also for a bubble pattern
  assign code[1] = (hit_q[0] & hit_q[1]) | (hit_q[1] & hit_q[2]) | (hit_q[0] & hit_q[2]);
  assign code[0] = ^hit_q;

  // a comparator fired above one that did not
  assign bubble = (hit_q[1] & ~hit_q[0]) | (hit_q[2] & ~hit_q[1]);

endmodule
