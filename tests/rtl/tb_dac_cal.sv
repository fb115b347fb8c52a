`timescale 1ns / 1ps

// Self-checking testbench of dac_cal with a behavioural skew detector and comparator
module tb_dac_cal;

  localparam int SETTLE = 8;
  localparam real PERIOD = 10.0;
  localparam real SEARCH_NS = (2 * 7 * (SETTLE + 1) + 2) * PERIOD;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic pd = 1'b0;
  logic cmp = 1'b0;
  logic cmp_clk, chop, done, clipped;
  logic [7:0] trim;

`ifdef GATE_LEVEL
  dac_cal dut (.*);
`else
  dac_cal #(.SETTLE(SETTLE)) dut (.*);
`endif

  always #(PERIOD / 2) clk = !clk;

  // Plant
  // skew is how much wider phase A is than phase B at mid code, in ps. The comparator sees
  // the chopped signal plus its own offset, and its latch holds cmp until the next strobe.
  real plant_skew = 0.0;
  real plant_step = 0.5;
  real plant_offset = 0.0;
  real plant_sign = 1.0;

  function automatic logic plant_cmp(input int trim_value, input logic chop_value, input real skew,
                                     input real step, input real offset, input real sign);
    real signal, seen;
    signal = sign * (skew + step * (trim_value / 2.0 - 64.0));
    seen = (chop_value ? -signal : signal) + offset;
    return seen > 0.0;
  endfunction

  always @(posedge cmp_clk) #0.3 cmp = plant_cmp(trim, chop, plant_skew, plant_step, plant_offset, plant_sign);

  // Reference
  // Exhaustive search for the largest code that does not make A wider, as a correct SAR finds.
  function automatic int expected_pass(input real skew, input real step, input real offset,
                                       input logic chopped);
    int found;
    found = 0;
    for (int code = 1; code < 128; code++)
      if (!(plant_cmp(2 * code, chopped, skew, step, offset, 1.0) ^ chopped)) found = code;
    return found;
  endfunction

  // Bookkeeping
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  task automatic report();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "dac_cal testbench failed");
    $finish;
  endtask

  // Output monitors
  logic reset_seen = 1'b0;
  int strobes = 0;
  logic strobe_chop[0:63];
  int strobe_trim[0:63];
  real last_change = 0.0;
  real strobe_rise = 0.0;
  int root_toggles = 0;
  int search_toggles = 0;

  always @(trim or chop) last_change = $realtime;

  always @(posedge cmp_clk) begin
    if (strobes < 64) begin
      strobe_chop[strobes] = chop;
      strobe_trim[strobes] = trim;
    end
    strobes++;
    strobe_rise = $realtime;
    check($realtime - last_change >= SETTLE * PERIOD - 0.01,
          $sformatf("trim or chop changed %0.2f ns before the strobe", $realtime - last_change));
    check(trim[0] == 1'b0, "half-step bit set during a search");
  end

  always @(negedge cmp_clk)
    if (!pd && rst_n && strobes > 0)
      check($realtime - strobe_rise > PERIOD - 0.01 && $realtime - strobe_rise < PERIOD + 0.01,
            $sformatf("strobe %0.2f ns wide", $realtime - strobe_rise));

  always @(dut.root_clk) root_toggles++;
  always @(dut.search_clk) search_toggles++;

  always @(negedge clk)
    if (reset_seen && ^{cmp_clk, chop, trim, done, clipped} === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("UNKNOWN at %0.1f ns: cmp_clk=%b chop=%b trim=%b done=%b clipped=%b", $realtime, cmp_clk,
                 chop, trim, done, clipped);
    end

  // Stimulus helpers
  // Inputs change off the clock edges, as they come from another domain.
  task automatic pulse_start();
    #3.3 start = 1'b1;
    #(2.5 * PERIOD) start = 1'b0;
  endtask

  task automatic wait_ns(input real delay);
    #(delay);
  endtask

  task automatic wait_strobes(input int count);
    real limit;
    limit = $realtime + SEARCH_NS;
    while (strobes < count && $realtime < limit) #0.5;
    check(strobes >= count, $sformatf("strobe %0d never came", count));
  endtask

  task automatic set_plant(input real skew, input real step, input real offset);
    plant_skew = skew;
    plant_step = step;
    plant_offset = offset;
  endtask

  // Full calibration
  // Checks the code against the reference SAR, the ideal code within one half step, clipped,
  // the strobe sequence and the search time.
  task automatic calibrate(input real skew, input real step, input real offset);
    int first, second, expected, elapsed_cycles;
    logic expect_clipped;
    real ideal, began;
    string label;

    label = $sformatf("skew %0.2f step %0.3f offset %0.2f", skew, step, offset);
    if ($test$plusargs("trace")) $display("%0.1f ns: calibrate %s", $realtime, label);
    set_plant(skew, step, offset);
    first = expected_pass(skew, step, offset, 1'b0);
    second = expected_pass(skew, step, offset, 1'b1);
    expected = first + second + 1;
    expect_clipped = first == 0 || first == 127 || second == 0 || second == 127;
    ideal = 128.0 - 2.0 * skew / step;

    strobes = 0;
    began = $realtime;
    pulse_start();
    wait_ns(4 * PERIOD);
    check(done == 1'b0, {"done not cleared by start, ", label});

    elapsed_cycles = 0;
    while (!done && elapsed_cycles < 400) begin
      @(posedge clk);
      elapsed_cycles++;
    end
    #1;
    check(done === 1'b1, {"search did not finish, ", label});
    check($realtime - began < SEARCH_NS + 5 * PERIOD && $realtime - began > SEARCH_NS,
          $sformatf("search took %0.1f ns, %s", $realtime - began, label));
    check(trim == expected, $sformatf("trim %0d, expected %0d, %s", trim, expected, label));
    check(clipped == expect_clipped, $sformatf("clipped %b, expected %b, %s", clipped, expect_clipped, label));
    if (!expect_clipped)
      check(trim >= ideal - 1.0 && trim <= ideal + 1.0,
            $sformatf("trim %0d more than a half step from %0.2f, %s", trim, ideal, label));
    check(strobes == 14, $sformatf("%0d strobes, %s", strobes, label));
    for (int i = 0; i < 14 && i < strobes; i++) check(strobe_chop[i] == (i >= 7), {"chop pattern, ", label});
    check(strobe_trim[0] == 128 && strobe_trim[7] == 128, {"passes do not start at mid code, ", label});
    check(chop == 1'b0 && cmp_clk == 1'b0, {"chop or cmp_clk left high, ", label});
  endtask

  // Interrupted calibration
  // The plant is moved far from the last result, so a leaked trial code would show. cause 0 is
  // pd, cause 1 is a second start. The interrupt comes delay_after ns after the rise of strobe
  // number strobe_index, or after the search starts for strobe_index 0.
  task automatic interrupt(input int cause, input int strobe_index, input real delay_after, input logic expect_commit);
    logic [7:0] previous;
    int strobes_before, first, second;
    string label;

    label = $sformatf("%s after strobe %0d + %0.1f ns", cause == 0 ? "pd" : "start", strobe_index, delay_after);
    previous = trim;
    if ($test$plusargs("trace")) $display("%0.1f ns: interrupt %s", $realtime, label);
    set_plant(previous > 128 ? 25.0 : -25.0, 0.45, 2.0);
    first = expected_pass(plant_skew, plant_step, plant_offset, 1'b0);
    second = expected_pass(plant_skew, plant_step, plant_offset, 1'b1);
    strobes = 0;
    if (strobe_index == 0) begin
      #3.3 start = 1'b1;
      @(posedge dut.busy);
      wait_ns(delay_after);
      start = 1'b0;
    end else begin
      pulse_start();
      wait_strobes(strobe_index);
      wait_ns(strobe_rise + delay_after - $realtime);
    end

    if (cause == 0) begin
      pd = 1'b1;
      #1;
      if (!expect_commit) check(trim == previous, {"trim not restored at once, ", label});
      wait_ns(5 * PERIOD);
      if (expect_commit) begin
        check(trim == first + second + 1 && done == 1'b1, {"finished search not committed, ", label});
        previous = trim;
      end else begin
        check(trim == previous, {"trim not restored, ", label});
        check(done == 1'b0, {"done set by an aborted search, ", label});
      end
      check(chop == 1'b0 && cmp_clk == 1'b0, {"chop or cmp_clk high in pd, ", label});
      root_toggles = 0;
      search_toggles = 0;
      wait_ns(1000.0);
      check(root_toggles == 0 && search_toggles == 0,
            $sformatf("clocks toggled %0d and %0d times in pd, %s", root_toggles, search_toggles, label));
      strobes_before = strobes;
      #2.1 pd = 1'b0;
      repeat (10) begin
        @(negedge clk);
        check(trim == previous && cmp_clk == 1'b0, {"trial code or strobe on wake, ", label});
      end
    end else begin
      pulse_start();
      wait_ns(6 * PERIOD);
      check(trim == previous, {"trim not restored, ", label});
      check(done == 1'b0, {"done set by an aborted search, ", label});
      check(chop == 1'b0 && cmp_clk == 1'b0, {"chop or cmp_clk high after abort, ", label});
      strobes_before = strobes;
    end

    wait_ns(SEARCH_NS);
    check(strobes == strobes_before, {"a search ran after the abort, ", label});
    check(trim == previous, {"trim moved after the abort, ", label});
  endtask

  // Tests
  real grid_skew[9] = '{-40.0, -20.0, -10.0, -3.3, 0.0, 2.7, 10.0, 20.0, 40.0};
  real grid_offset[3] = '{-6.0, 0.0, 5.0};
  real grid_step[3] = '{0.35, 0.5, 0.6};
  int abort_strobe[4] = '{3, 7, 9, 13};

  initial begin
    real skew, step, offset;
    logic [7:0] held;
    int seed;

    if ($test$plusargs("plant_sign_swapped")) plant_sign = -1.0;

    // reset with pd low, then with pd high
    #0.5 rst_n = 1'b0;
    #0.5 reset_seen = 1'b1;
    wait_ns(5 * PERIOD);
    check(trim == 8'd128 && done == 1'b0 && clipped == 1'b0 && chop == 1'b0 && cmp_clk == 1'b0,
          "reset values");
    #0.7 rst_n = 1'b1;
    wait_ns(10 * PERIOD);
    check(trim == 8'd128 && done == 1'b0 && cmp_clk == 1'b0, "values after reset");
    pd = 1'b1;
    rst_n = 1'b0;
    wait_ns(5 * PERIOD);
    check(trim == 8'd128 && done == 1'b0 && clipped == 1'b0, "reset values in pd");
    #0.7 rst_n = 1'b1;
    wait_ns(10 * PERIOD);
    pd = 1'b0;
    wait_ns(10 * PERIOD);

    // no clock activity while idle
    root_toggles = 0;
    search_toggles = 0;
    wait_ns(50 * PERIOD);
    check(search_toggles == 0, "search clock runs while idle");
    check(root_toggles == 100, $sformatf("root clock toggled %0d times in 500 ns", root_toggles));

    // grid of skews, offsets and steps
    foreach (grid_skew[i])
      foreach (grid_offset[j])
        foreach (grid_step[k]) calibrate(grid_skew[i], grid_step[k], grid_offset[j]);

    // range ends, where a pass clips
    foreach (grid_step[k]) begin
      step = grid_step[k];
      for (int side = -1; side <= 1; side += 2)
        for (int slack = -3; slack <= 3; slack++) calibrate(side * (64.0 * step + slack * 0.4 * step), step, 3.1);
      calibrate(70.0, step, -5.0);
      calibrate(-70.0, step, 5.0);
    end

    // random cases
    seed = 20261219;
    for (int n = 0; n < 120; n++) begin
      skew = ($urandom(seed) % 9000) / 100.0 - 45.0;
      step = 0.35 + ($urandom(seed) % 2500) / 10000.0;
      offset = ($urandom(seed) % 1400) / 100.0 - 7.0;
      calibrate(skew, step, offset);
    end

    // pd and a second start in each pass
    calibrate(-12.0, 0.5, 1.0);
    for (int cause = 0; cause < 2; cause++)
      foreach (abort_strobe[i]) begin
        interrupt(cause, abort_strobe[i], 14.3, 1'b0);
        calibrate(8.0 + i, 0.5, -2.0);
      end

    // pd just after the search starts, during the last strobe, and in the cycle after the
    // last decision, which commits
    interrupt(0, 0, 1.0, 1'b0);
    interrupt(0, 14, 5.0, 1'b0);
    calibrate(3.0, 0.4, 1.5);
    interrupt(0, 14, 17.0, 1'b1);

    // start held high across pd does not start a search on wake
    held = trim;
    strobes = 0;
    #3.1 start = 1'b1;
    wait_ns(SEARCH_NS + 10 * PERIOD);
    check(done == 1'b1 && strobes == 14, "start as a level");
    held = trim;
    strobes = 0;
    pd = 1'b1;
    wait_ns(30 * PERIOD);
    #1.9 pd = 1'b0;
    wait_ns(SEARCH_NS);
    check(strobes == 0 && trim == held && done == 1'b1, "start level held across pd started a search");

    // a start edge inside pd is ignored
    start = 1'b0;
    wait_ns(5 * PERIOD);
    pd = 1'b1;
    wait_ns(10 * PERIOD);
    pulse_start();
    wait_ns(10 * PERIOD);
    #2.3 pd = 1'b0;
    wait_ns(SEARCH_NS);
    check(strobes == 0 && trim == held, "start pulse inside pd started a search");
    pd = 1'b1;
    wait_ns(10 * PERIOD);
    #4.1 start = 1'b1;
    wait_ns(10 * PERIOD);
    #2.3 pd = 1'b0;
    wait_ns(SEARCH_NS);
    check(strobes == 0 && trim == held, "start raised inside pd started a search");
    start = 1'b0;
    wait_ns(5 * PERIOD);

    // reset during a search returns the mid code
    calibrate(-20.0, 0.5, 0.0);
    strobes = 0;
    set_plant(15.0, 0.5, 0.0);
    pulse_start();
    wait_strobes(9);
    #4.4 rst_n = 1'b0;
    #1;
    check(trim == 8'd128 && done == 1'b0 && clipped == 1'b0 && chop == 1'b0, "reset during a search");
    wait_ns(3 * PERIOD);
    #0.7 rst_n = 1'b1;
    wait_ns(SEARCH_NS);
    check(trim == 8'd128 && strobes == 9, "search after reset without start");
    calibrate(15.0, 0.5, 0.0);

    report();
  end

  initial begin
    #2ms;
    check(1'b0, "testbench timed out");
    report();
  end

endmodule
