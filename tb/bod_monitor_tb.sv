`timescale 1ns / 1ps

module bod_monitor_tb;

  real vmon = 3.3;
  real vref = 0.6;
  real vdd = 1.2;
  real vss = 0.0;
  real vrst = 3.3;
  logic range18 = 1'b0;
  logic hyst = 1'b0;
  logic clk = 1'b0;
  logic por_n;
  logic reset_n;

  bod_monitor_model dut (.*);

  real period = 100.0;
  real rail_high;
  real rail_low;
  string case_name = "start";
  int checks = 0;
  int failures = 0;
  bit supplies_up = 1;
  bit watching = 0;
  real periods[2] = '{100.0, 1000.0};

  always begin
    clk = 1'b1;
    #(period / 2);
    clk = 1'b0;
    #(period / 2);
  end

  // checks
  // rail at which the tap of this ratio meets the model's threshold
  function automatic real rail_at(input real ratio);
    return (vref + dut.offset_mv * 1.0e-3) / ratio;
  endfunction

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.2f ns: %s (below %b, brownout %b, reset_n %b)", case_name, $realtime,
               what, dut.below, dut.brownout, reset_n);
    end
  endtask

  // an unknown reset_n at any time after the first por_n
  always @(reset_n)
    if (watching && $isunknown(reset_n)) begin
      failures++;
      $display("FAIL %s at %0.2f ns: reset_n is unknown (%b)", case_name, $realtime, reset_n);
    end

  // A lost edge is a failed check, so a stopped clock can't pass.
  task automatic wait_edge(input bit rising);
    bit seen = 0;
    fork
      begin
        if (rising) @(posedge clk);
        else @(negedge clk);
        seen = 1;
      end
      #(2 * period);
    join_any
    disable fork;
    check(seen, rising ? "no rising clk edge" : "no falling clk edge");
  endtask

  // One decision on the rail already set. The rail for the next decision is set just after this
  // edge, because the tap must settle within one period of the fast clock.
  task automatic decide(input bit expect_below, input bit expect_brownout, input real next_rail,
                        input string what);
    logic brownout_before;
    wait_edge(1);
    brownout_before = dut.brownout;
    #(period / 50);
    vmon = next_rail;
    #(period / 4 - period / 50);
    check(dut.below === expect_below, {what, ": decision"});
    check(reset_n === (supplies_up && !brownout_before), {what, ": reset_n against brownout"});
    wait_edge(0);
    #0.01;
    check(dut.brownout === expect_brownout, {what, ": brownout"});
    if (expect_brownout !== brownout_before && dut.shifter_ns > 0.02) begin
      #(dut.shifter_ns / 2 - 0.01);
      check(reset_n === !brownout_before, {what, ": reset_n before the shifter delay"});
      #(dut.shifter_ns / 2 + 0.5);
      check(reset_n === !expect_brownout, {what, ": reset_n after the shifter delay"});
    end
  endtask

  task automatic decide_times(input int count, input bit expect_below, input bit expect_brownout,
                              input real next_rail, input string what);
    for (int i = 1; i <= count; i++) decide(expect_below, expect_brownout, next_rail, what);
  endtask

  // sixteen decisions above release reset, the first fifteen don't
  task automatic release_after(input real held_rail, input real next_rail, input string what);
    decide_times(15, 0, 1, held_rail, {what, ", decisions 1 to 15 above"});
    decide(0, 0, next_rail, {what, ", decision 16 above"});
  endtask

  task automatic expect_release(input string what);
    release_after(rail_high, rail_high, what);
  endtask

  // The rail above the release level (rail_high) leaves every case as it was with hyst low.
  task automatic run_case(input bit range, input real clock_period, input bit hyst_level);
    real trip;
    period  = clock_period;
    range18 = range;
    hyst    = hyst_level;
    trip    = rail_at(range ? dut.ratio18 : dut.ratio33);
    rail_high = 1.1 * trip;
    rail_low  = 0.75 * trip;
    $sformat(case_name, "%s range, %0.0f ns clock, hyst %b", range ? "1.8 V" : "3.3 V", period, hyst);

    // por_n low holds reset with the rail high
    vmon  = rail_high;
    por_n = 1'b0;
    #0.01;
    check(dut.brownout === 1'b1, "brownout as por_n falls");
    decide_times(3, 0, 1, rail_high, "por_n low");
    check(!$isunknown(reset_n), "reset_n known with por_n low");
    watching = 1;
    #(period / 4);
    por_n = 1'b1;
    expect_release("after por_n");
    decide_times(3, 0, 0, rail_high, "released");

    // one decision below does not assert, nor do two apart
    decide(0, 0, rail_low, "before a dip");
    decide(1, 0, rail_high, "dip of one decision");
    decide_times(3, 0, 0, rail_high, "after a dip");
    decide(0, 0, rail_low, "before two dips");
    decide(1, 0, rail_high, "first dip");
    decide(0, 0, rail_low, "between dips");
    decide(1, 0, rail_high, "second dip");
    decide_times(18, 0, 0, rail_high, "after two dips");

    // two decisions below assert
    decide(0, 0, rail_low, "before a fall");
    decide(1, 0, rail_low, "fall, decision 1 below");
    decide(1, 1, rail_high, "fall, decision 2 below");
    expect_release("after a fall");

    // a decision below restarts the release count
    decide(0, 0, rail_low, "before a second fall");
    decide(1, 0, rail_low, "second fall, decision 1 below");
    decide(1, 1, rail_high, "second fall, decision 2 below");
    decide_times(14, 0, 1, rail_high, "interrupted release, decisions 1 to 14 above");
    decide(0, 1, rail_low, "interrupted release, decision 15 above");
    decide(1, 1, rail_high, "interrupted release, decision below");
    expect_release("after the interruption");

    // por_n falling in operation sets brownout at once
    wait_edge(1);
    #(period / 4);
    por_n = 1'b0;
    #0.01;
    check(dut.brownout === 1'b1, "brownout as por_n falls in operation");
    #(dut.shifter_ns + 0.5);
    check(reset_n === 1'b0, "reset_n after por_n falls in operation");
    decide_times(2, 0, 1, rail_high, "por_n low in operation");
    #(period / 4);
    por_n = 1'b1;
    expect_release("after por_n in operation");

    // vdd below the shifter's detector
    wait_edge(1);
    #(period / 4);
    vdd = dut.vdd_trip_v - 0.05;
    supplies_up = 0;
    #0.01;
    check(reset_n === 1'b0, "reset_n with vdd below the detector trip");
    decide_times(2, 0, 0, rail_high, "vdd low");
    #(period / 4);
    vdd = 1.2;
    supplies_up = 1;
    #0.01;
    check(reset_n === 1'b1, "reset_n with vdd back");

    // vrst absent, then a release sixteen decisions after it returns
    wait_edge(1);
    #(period / 4);
    vrst = 0.0;
    supplies_up = 0;
    #0.01;
    check(reset_n === 1'b0, "reset_n with vrst absent");
    check(dut.brownout === 1'b1, "brownout with vrst absent");
    decide_times(2, 0, 1, rail_high, "vrst absent");
    #(period / 4);
    vrst = 3.3;
    supplies_up = 1;
    #0.01;
    check(reset_n === 1'b0, "reset_n as vrst returns");
    expect_release("after vrst returns");

    // vref far low with the rail below its trip, so every decision reads above
    wait_edge(1);
    #(period / 4);
    vref = dut.vref_level_v - 0.05;
    #0.01;
    check(dut.brownout === 1'b1, "brownout with vref far low");
    decide_times(19, 0, 1, 0.9 * trip, "vref far low");
    decide(0, 1, rail_high, "vref far low, last decision");
    #(period / 4);
    vref = 0.6;
    #0.01;
    check(reset_n === 1'b0, "reset_n as vref returns");
    expect_release("after vref returns");
  endtask

  // With hyst high the release tap is in use while reset is asserted, so reset is released only
  // above the release level and asserted at the falling trip. Between the levels the rail moves by
  // one gap at a time, so the tap settles well within a fast period.
  task automatic run_hysteresis(input bit range, input real clock_period);
    real trip;
    real release_level;
    real gap;
    real above_release;
    real between;
    real below_trip;
    period  = clock_period;
    range18 = range;
    trip    = rail_at(range ? dut.ratio18 : dut.ratio33);
    release_level = rail_at(range ? dut.release_ratio18 : dut.release_ratio33);
    gap           = release_level - trip;
    above_release = release_level + gap / 2;
    between       = trip + gap / 2;
    below_trip    = trip - gap / 2;
    rail_high     = 1.1 * trip;
    $sformat(case_name, "%s range, %0.0f ns clock, hysteresis", range ? "1.8 V" : "3.3 V", period);
    check(gap > 0.0, "release level above the trip");

    // por_n low with the rail between the levels
    wait_edge(1);
    #(period / 4);
    hyst  = 1'b1;
    por_n = 1'b0;
    vmon  = between;
    #0.01;
    check(dut.brownout === 1'b1, "brownout as por_n falls");
    #(20.0 * dut.tap_tau_ns + dut.shifter_ns + 0.5);
    check(reset_n === 1'b0, "reset_n with por_n low");
    decide_times(3, 1, 1, between, "por_n low, between the levels");
    #(period / 4);
    por_n = 1'b1;
    decide_times(20, 1, 1, between, "hyst high, held between the levels");
    decide(1, 1, above_release, "hyst high, last decision between the levels");
    release_after(above_release, between, "hyst high, above the release level");

    // released, the trip tap holds between the levels
    decide_times(19, 0, 0, between, "hyst high, released between the levels");
    decide(0, 0, below_trip, "hyst high, before a fall");
    decide(1, 0, below_trip, "hyst high, fall, decision 1 below");
    decide(1, 1, between, "hyst high, fall, decision 2 below");
    decide_times(5, 1, 1, between, "hyst high, asserted between the levels");

    // hyst lowered while asserted: the trip tap is back, so the release comes between the levels
    hyst = 1'b0;
    release_after(between, between, "hyst lowered while asserted");

    // hyst raised while released changes nothing
    hyst = 1'b1;
    decide_times(5, 0, 0, between, "hyst raised while released");

    // hyst low asserts at the trip and releases between the levels, as without hysteresis
    hyst = 1'b0;
    decide(0, 0, below_trip, "hyst low, before a fall");
    decide(1, 0, below_trip, "hyst low, fall, decision 1 below");
    decide(1, 1, between, "hyst low, fall, decision 2 below");
    decide_times(5, 0, 1, between, "hyst low, decisions 1 to 5 above between the levels");

    // hyst raised during the release count restarts it and holds reset
    hyst = 1'b1;
    decide_times(10, 1, 1, between, "hyst raised during the release count");
    decide(1, 1, above_release, "hyst raised, last decision between the levels");
    release_after(above_release, rail_high, "hyst raised, above the release level");
    decide_times(2, 0, 0, rail_high, "hyst high, released above the levels");
    hyst = 1'b0;
  endtask

  // por_n falls after time 0, so the debounce sees the edge whatever order the processes start in
  initial begin
    #1;
    // The clock's half period in flight ends before a shorter one starts, so the slow clock
    // comes last.
    foreach (periods[i]) begin
      for (int level = 0; level <= 1; level++) begin
        run_case(0, periods[i], level);
        run_case(1, periods[i], level);
      end
      run_hysteresis(0, periods[i]);
      run_hysteresis(1, periods[i]);
    end
    if (checks == 0) failures++;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
