`timescale 1ns / 1ps

module bod_reset_tb;

  localparam real Period = 100.0;
  localparam int Cycles = 60;
  localparam int FirstDecision = 4;

  real vmon = 3.3;
  real vref = 0.6;
  real vdd = 1.2;
  real vss = 0.0;
  real vrst = 3.3;
  logic range18 = 1'b0;
  logic hyst = 1'b0;
  logic clk = 1'b1;
  logic por_n;
  logic reset_n;

  logic below_direct = 1'bx;
  logic brownout_direct;

  int checks = 0;
  int failures = 0;

  bod_debounce direct (
    .clk     (clk),
    .por_n   (por_n),
    .below   (below_direct),
    .brownout(brownout_direct)
  );

  bod_monitor_model dut (.*);

  // The clock starts high, so the first falling edge after por_n comes before any decision and
  // both debounce blocks sample an unknown below.
  initial begin
    forever begin
      #(Period / 2);
      clk = ~clk;
    end
  end

  task automatic check_known(input string when);
    checks += 3;
    if ($isunknown(brownout_direct)) begin
      failures++;
      $display("FAIL %s at %0.2f ns: brownout of bod_debounce is %b", when, $realtime, brownout_direct);
    end
    if ($isunknown(dut.brownout)) begin
      failures++;
      $display("FAIL %s at %0.2f ns: brownout of the model is %b", when, $realtime, dut.brownout);
    end
    if ($isunknown(reset_n)) begin
      failures++;
      $display("FAIL %s at %0.2f ns: reset_n of the model is %b", when, $realtime, reset_n);
    end
  endtask

  task automatic wait_edge(input bit rising);
    bit seen = 0;
    fork
      begin
        if (rising) @(posedge clk);
        else @(negedge clk);
        seen = 1;
      end
      #(2 * Period);
    join_any
    disable fork;
    checks++;
    if (!seen) begin
      failures++;
      $display("FAIL at %0.2f ns: no %s clk edge", $realtime, rising ? "rising" : "falling");
    end
  endtask

  // a dip of three decisions below in the middle of the run
  function automatic logic decision_of(int cycle);
    return cycle >= 30 && cycle < 33;
  endfunction

  // por_n falls after time 0, so both blocks see the edge whatever order the processes start in
  initial begin
    #1;
    por_n = 1'b0;
    #(Period / 4 - 1);
    por_n = 1'b1;
    check_known("as por_n rises");

    // below of bod_debounce stays unknown until the rising edge of cycle FirstDecision
    for (int cycle = 1; cycle <= Cycles; cycle++) begin
      wait_edge(0);
      #0.01;
      check_known($sformatf("after the falling edge of cycle %0d", cycle));
      #(Period / 4);
      check_known($sformatf("in the low phase of cycle %0d", cycle));
      wait_edge(1);
      if (cycle >= FirstDecision) below_direct <= #2 decision_of(cycle);
      vmon = decision_of(cycle + 1) ? 2.5 : 3.3;
      #(Period / 4);
      check_known($sformatf("in the high phase of cycle %0d", cycle));
    end

    // released sixteen decisions after the dip
    checks++;
    if (brownout_direct !== 1'b0 || dut.brownout !== 1'b0 || reset_n !== 1'b1) begin
      failures++;
      $display("FAIL at %0.2f ns: not released at the end (brownout %b and %b, reset_n %b)",
               $realtime, brownout_direct, dut.brownout, reset_n);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
