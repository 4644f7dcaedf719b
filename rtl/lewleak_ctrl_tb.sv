`timescale 1ns / 1ps

module lewleak_ctrl_tb;

  localparam real Period = 20.0;
  localparam int ResetCycles = 8;
  localparam int QuietCycles = 1;
  localparam int SyncCycles = 2;
  localparam int RandomCycles = 20000;
  localparam int Seed = 23;
  localparam int ShownFailures = 20;
  localparam int Idle = 1000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cmp = 1'b0;
  logic spike;
  logic mem_rst;

  int failures = 0;
  int checks = 0;
  bit checking = 1'b0;

  lewleak_ctrl dut (
    .clk(clk),
    .rst_n(rst_n),
    .cmp(cmp),
    .spike(spike),
    .mem_rst(mem_rst)
  );

  always #(Period / 2) clk = ~clk;

  // reference model
  // age counts rising edges since the last accepted decision. Reset stands for the last cycle
  // of a spike's mem_rst, held for the synchroniser's two edges after release: mem_rst falls at
  // the third rising edge after release, and cmp is ignored at that edge and the next.
  int age = Idle;
  int synchronising = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      age = ResetCycles - 1;
      synchronising = SyncCycles;
    end else if (synchronising > 0) begin
      synchronising = synchronising - 1;
    end else begin
      if (age < Idle)
        age = age + 1;
      if (cmp && age > ResetCycles + QuietCycles)
        age = 0;
    end
  end

  function automatic logic model_spike();
    return age == 0;
  endfunction

  function automatic logic model_mem_rst();
    return age < ResetCycles;
  endfunction

  // checks
  task automatic fail(string what);
    failures++;
    if (failures <= ShownFailures)
      $display("FAIL at %t: %s (spike %b mem_rst %b, model %b %b, rst_n %b cmp %b)",
               $time, what, spike, mem_rst, model_spike(), model_mem_rst(), rst_n, cmp);
  endtask

  task automatic compare(string where);
    checks++;
    if (spike !== model_spike() || mem_rst !== model_mem_rst())
      fail({"outputs differ from the model ", where});
  endtask

  task automatic expect_equal(string what, int seen, int wanted);
    checks++;
    if (seen != wanted)
      fail($sformatf("%s: %0d, expected %0d", what, seen, wanted));
  endtask

  always @(negedge clk)
    if (checking)
      compare("at the falling edge");

  // spike and mem_rst counts over a window, taken at the falling edges
  int spikes_seen = 0;
  int reset_cycles_seen = 0;
  int last_spike_cycle = -1;
  int shortest_gap = 1000;
  int cycle = 0;

  always @(negedge clk) begin
    cycle++;
    if (spike === 1'b1) begin
      spikes_seen++;
      if (last_spike_cycle >= 0 && cycle - last_spike_cycle < shortest_gap)
        shortest_gap = cycle - last_spike_cycle;
      last_spike_cycle = cycle;
    end
    if (mem_rst === 1'b1)
      reset_cycles_seen++;
  end

  task automatic clear_counts();
    spikes_seen = 0;
    reset_cycles_seen = 0;
    last_spike_cycle = -1;
    shortest_gap = 1000;
  endtask

  // stimulus, changed on falling edges so that the model and the design sample the same cmp
  task automatic cycles(int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic settle();
    cmp <= 1'b0;
    cycles(ResetCycles + QuietCycles + 4);
  endtask

  task automatic pulse_cmp(int length);
    cmp <= 1'b1;
    cycles(length);
    cmp <= 1'b0;
  endtask

  task automatic assert_reset(string where);
    rst_n = 1'b0;
    #1;
    checks++;
    if (spike !== 1'b0 || mem_rst !== 1'b1)
      fail({"reset not applied at once ", where});
  endtask

  // rising edges until spike is seen high
  int edges_to_spike;

  task automatic edges_until_spike(int limit);
    edges_to_spike = 0;
    while (edges_to_spike < limit) begin
      @(posedge clk);
      edges_to_spike++;
      #1;
      if (spike === 1'b1)
        return;
    end
  endtask

  // mem_rst may fall only on a rising clock edge with rst_n high
  realtime last_rise = 0;

  always @(posedge clk)
    last_rise = $realtime;

  always @(negedge mem_rst) begin
    checks++;
    if (rst_n !== 1'b1 || $realtime != last_rise)
      fail("mem_rst fell off a rising edge or with rst_n low");
  end

  // release offsets after a rising edge: on it, just after it, mid-high, on the falling edge,
  // just after that, mid-low and just before the next rising edge
  real release_offsets[10] = '{0.0, 0.1, 2.5, 5.0, 9.9, 10.0, 10.1, 12.5, 15.0, 19.9};

  int edges_to_release;

  // rising edges after the release until mem_rst falls, spike low throughout
  task automatic release_at_phase(real offset, logic level);
    int shortest;
    edges_to_release = 0;
    @(negedge clk);
    cmp <= level;
    assert_reset($sformatf("before a release %.1f ns after an edge", offset));
    cycles(3);
    @(posedge clk);
    #(offset);
    rst_n = 1'b1;
    while (mem_rst === 1'b1 && edges_to_release <= SyncCycles + 3) begin
      @(posedge clk);
      edges_to_release++;
      #1;
      checks++;
      if (spike !== 1'b0)
        fail($sformatf("spike high in the synchroniser's cycles, release %.1f ns after an edge",
                       offset));
    end

    // a release on the edge itself may be taken at that edge or the next
    shortest = offset == 0.0 ? SyncCycles : SyncCycles + 1;
    checks++;
    if (edges_to_release < shortest || edges_to_release > SyncCycles + 1)
      fail($sformatf("mem_rst fell %0d edges after a release %.1f ns after an edge",
                     edges_to_release, offset));
    if (level) begin
      edges_until_spike(ResetCycles);
      expect_equal($sformatf("edges from mem_rst falling to the first spike, release %.1f ns",
                             offset), edges_to_spike, QuietCycles + 1);
    end
    cmp <= 1'b0;
  endtask

  int random_spikes = 0;
  int random_resets = 0;

  initial begin
    int random_state;
    int chance;
    int wait_ns;

    $timeformat(-9, 0, " ns", 0);

    // power-up reset
    #(Period / 4);
    assert_reset("at power-up");
    checking = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    settle();

    // cmp held high: a spike every eight reset cycles and one quiet cycle
    clear_counts();
    cmp <= 1'b1;
    cycles(60);
    cmp <= 1'b0;
    cycles(ResetCycles + QuietCycles);
    expect_equal("spikes with cmp held high for 60 cycles", spikes_seen, 6);
    expect_equal("shortest spike interval with cmp held high", shortest_gap,
                 ResetCycles + QuietCycles + 1);
    expect_equal("mem_rst cycles with cmp held high", reset_cycles_seen, 6 * ResetCycles);
    settle();

    // cmp high for one cycle
    clear_counts();
    pulse_cmp(1);
    cycles(ResetCycles + QuietCycles + 4);
    expect_equal("spikes for a one-cycle cmp", spikes_seen, 1);
    expect_equal("mem_rst cycles for a one-cycle cmp", reset_cycles_seen, ResetCycles);
    settle();

    // cmp in the last ignored cycle, then in the first cycle after the hold-off
    clear_counts();
    pulse_cmp(1);
    cycles(ResetCycles + QuietCycles - 1);
    pulse_cmp(1);
    cycles(ResetCycles + QuietCycles + 4);
    expect_equal("spikes with cmp in the last ignored cycle", spikes_seen, 1);
    settle();

    clear_counts();
    pulse_cmp(1);
    cycles(ResetCycles + QuietCycles);
    pulse_cmp(1);
    cycles(ResetCycles + QuietCycles + 4);
    expect_equal("spikes with cmp just after the hold-off", spikes_seen, 2);
    expect_equal("spike interval with cmp just after the hold-off", shortest_gap,
                 ResetCycles + QuietCycles + 1);
    settle();

    // cmp in the cycle where mem_rst falls
    clear_counts();
    pulse_cmp(1);
    cycles(ResetCycles - 1);
    pulse_cmp(1);
    cycles(ResetCycles + QuietCycles + 4);
    expect_equal("spikes with cmp as mem_rst falls", spikes_seen, 1);
    settle();

    // rst_n asserted while spike is high, then mid-sequence with mem_rst high
    pulse_cmp(1);
    #(Period / 4);
    checks++;
    if (spike !== 1'b1)
      fail("no spike for a one-cycle cmp before the reset case");
    assert_reset("during a spike");
    cycles(2);
    rst_n = 1'b1;
    cycles(2);
    pulse_cmp(1);
    cycles(3);
    #(Period / 4);
    assert_reset("while mem_rst is high");
    cmp <= 1'b1;
    cycles(2);
    #(Period / 4);
    rst_n = 1'b1;
    edges_until_spike(SyncCycles + ResetCycles + QuietCycles + 4);
    expect_equal("rising edges from release to the first spike, cmp high", edges_to_spike,
                 SyncCycles + QuietCycles + 2);
    cmp <= 1'b0;
    settle();

    // mem_rst high throughout reset, with cmp toggling and the clock running
    #(Period / 4);
    assert_reset("for the long reset");
    for (int i = 0; i < 40; i++) begin
      cmp <= i % 3 != 0;
      #(Period / 4);
      checks++;
      if (mem_rst !== 1'b1 || spike !== 1'b0)
        fail("mem_rst low or spike high while rst_n is low");
      #(Period / 4);
    end
    cmp <= 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    settle();

    // release at every phase of the clock, with cmp low and high; a release on the edge may
    // take either edge, so the model, which takes the next, is set again afterwards
    checking = 1'b0;
    foreach (release_offsets[k]) begin
      release_at_phase(release_offsets[k], 1'b0);
      release_at_phase(release_offsets[k], 1'b1);
    end
    @(negedge clk);
    #(Period / 4);
    assert_reset("after the release sweep");
    cycles(2);
    #(Period / 4);
    rst_n = 1'b1;
    settle();
    checking = 1'b1;

    // seeded random cmp, with short resets at random points of the clock-low half
    random_state = Seed;
    for (int i = 0; i < RandomCycles; i++) begin
      @(negedge clk);
      case ((i / 2000) % 3)
        0: chance = 50;
        1: chance = 10;
        default: chance = 90;
      endcase
      cmp <= ($unsigned($random(random_state)) % 100) < chance;
      if (($unsigned($random(random_state)) % 400) == 0) begin
        wait_ns = 1 + $unsigned($random(random_state)) % 8;
        #(wait_ns);
        assert_reset("at random");
        random_resets++;
        repeat (1 + $unsigned($random(random_state)) % 3) @(negedge clk);
        #(wait_ns);
        rst_n = 1'b1;
      end
      if (model_spike())
        random_spikes++;
    end
    settle();

    $display("random: %0d cycles, %0d spikes, %0d resets", RandomCycles, random_spikes,
             random_resets);
    checks++;
    if (random_spikes < RandomCycles / 40 || random_resets < RandomCycles / 1000)
      fail("random sequence too quiet to test the hold-off or the reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
