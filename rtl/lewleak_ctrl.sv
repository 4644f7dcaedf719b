module lewleak_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic cmp,
  output logic spike,
  output logic mem_rst
);

  // the hold-off spans the eight reset cycles and one more, because the
  // comparator decision taken before the membrane was pulled down is stale
  localparam logic [3:0] HoldCycles = 4'd9;

  logic [1:0] release_sync;
  logic       ready;
  logic       clock_enable;
  logic       gated_clk;
  logic [3:0] count;
  logic       fire;

  assign fire = cmp && (count == 4'd0);

  // clock gate
  // the flip-flops are clocked only while cmp is high or the count runs, because with a zero count
  // spike and mem_rst are already low; the reset count of two keeps the synchroniser clocked
  assign clock_enable = cmp || (count != 4'd0);

  sg13g2_lgcp_1 clock_gate (
    .GCLK(gated_clk),
    .CLK(clk),
    .GATE(clock_enable)
  );

  // reset synchroniser, asserted at once and released on the second edge
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};
  end

  assign ready = release_sync[1];

  // reset holds the membrane at rest, so input pulses during reset cannot charge it, and leaves
  // the count at the tail of a spike's sequence, so cmp is ignored for one cycle after release
  always_ff @(posedge gated_clk or negedge ready) begin
    if (!ready) begin
      count   <= 4'd2;
      spike   <= 1'b0;
      mem_rst <= 1'b1;
    end else begin
      spike   <= fire;
      mem_rst <= fire || (count > 4'd2);
      if (fire)
        count <= HoldCycles;
      else if (count != 4'd0)
        count <= count - 4'd1;
    end
  end

endmodule
