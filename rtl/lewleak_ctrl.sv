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

  logic [3:0] count;
  logic       fire;

  assign fire = cmp && (count == 4'd0);

  // reset holds the membrane at rest, so input pulses during reset cannot charge it, and leaves
  // the count at the tail of a spike's sequence, so cmp is ignored for one cycle after release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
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
