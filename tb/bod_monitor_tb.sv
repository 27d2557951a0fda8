`timescale 1ns / 1ps

module bod_monitor_tb;

  real vmon = 3.3;
  real vref = 0.6;
  real vdd = 1.2;
  real vss = 0.0;
  real vrst = 3.3;
  logic range18 = 1'b0;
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

  always begin
    clk = 1'b1;
    #(period / 2);
    clk = 1'b0;
    #(period / 2);
  end

  // checks
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0.2f ns: %s (below %b, brownout %b, reset_n %b)", case_name, $realtime,
               what, dut.below, dut.brownout, reset_n);
    end
  endtask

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
  task automatic expect_release(input string what);
    decide_times(15, 0, 1, rail_high, {what, ", decisions 1 to 15 above"});
    decide(0, 0, rail_high, {what, ", decision 16 above"});
  endtask

  task automatic run_case(input bit range, input real clock_period);
    real trip;
    period  = clock_period;
    range18 = range;
    trip    = (vref + dut.offset_mv * 1.0e-3) / (range ? dut.ratio18 : dut.ratio33);
    rail_high = 1.1 * trip;
    rail_low  = 0.75 * trip;
    $sformat(case_name, "%s range, %0.0f ns clock", range ? "1.8 V" : "3.3 V", period);

    // por_n low holds reset with the rail high
    vmon  = rail_high;
    por_n = 1'b0;
    #0.01;
    check(dut.brownout === 1'b1, "brownout as por_n falls");
    decide_times(3, 0, 1, rail_high, "por_n low");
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

  // por_n falls after time 0, so the debounce sees the edge whatever order the processes start in
  initial begin
    #1;
    run_case(0, 100.0);
    run_case(1, 100.0);
    run_case(0, 1000.0);
    run_case(1, 1000.0);
    if (checks == 0) failures++;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
