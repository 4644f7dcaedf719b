`timescale 1ns / 1ps

module lewleak_ctrl_reset_tb;

  localparam real Period = 20.0;

  logic clk = 1'b0;
  logic rst_n;
  logic cmp;
  logic spike;
  logic mem_rst;

  int unknowns = 0;
  int checks = 0;

  lewleak_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .cmp(cmp),
    .spike(spike),
    .mem_rst(mem_rst)
  );

  task automatic check(string name, logic [3:0] value, string where);
    checks++;
    if ($isunknown(value)) begin
      unknowns++;
      $display("UNKNOWN at %t: %s is %b, %s", $time, name, value, where);
    end
  endtask

  // every output and register of the control logic
  task automatic check_all(string where);
    check("spike", spike, where);
    check("mem_rst", mem_rst, where);
    check("count", dut.count, where);
    check("spike register", dut.spike, where);
    check("mem_rst register", dut.mem_rst, where);
    check("fire", dut.fire, where);
    check("synchroniser", dut.release_sync, where);
    check("clock enable", dut.clock_enable, where);
  endtask

  task automatic clock(int count, string where);
    repeat (count) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 4) check_all(where);
      #(Period / 4) clk = 1'b0;
    end
  endtask

  // rst_n and cmp start unknown, as at power-up
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #5 rst_n = 1'b0;
    #1 check_all("after rst_n falls, clock stopped");

    clock(4, "in reset, clock running, cmp unknown");
    cmp = 1'b1;
    clock(2, "in reset, cmp high");
    cmp = 1'bx;

    // cmp is ignored for four rising edges after release, so it may still be unknown at the
    // first; it is known from the second on, to keep the clock gate's enable defined
    #(Period / 4) rst_n = 1'b1;
    #1 check_all("after release");
    clock(1, "first cycle after release, cmp unknown");
    #(Period / 2) clk = 1'b1;
    #1 cmp = 1'b0;
    #(Period / 4) check_all("second cycle after release");
    #(Period / 4) clk = 1'b0;
    clock(4, "after release, cmp low");
    cmp = 1'b1;
    clock(24, "after release, cmp high");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
