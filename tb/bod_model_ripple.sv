`timescale 1ns / 1ps

module bod_model_ripple;

  localparam real Period = 100.0;
  localparam int Cycles = 100000;
  localparam real CoreSupply = 1.2;
  localparam real Ripple = 0.1;

  real vmon = 3.3;
  real vref = 0.6;
  real vdd = CoreSupply;
  real vss = 0.0;
  real vrst = 3.3;
  logic range18 = 1'b0;
  logic hyst = 1'b0;
  logic clk = 1'b0;
  logic por_n;
  logic reset_n;

  bod_monitor_model dut (.*);

  int failures = 0;
  int false_resets = 0;
  bit rippling = 0;

  always begin
    clk = 1'b1;
    #(Period / 2);
    clk = 1'b0;
    #(Period / 2);
  end

  always @(posedge dut.brownout or reset_n)
    if (rippling && (dut.brownout !== 1'b0 || reset_n !== 1'b1)) false_resets++;

  // one supply edge of 1 ns, as four steps
  task automatic supply_edge(input real level);
    real from = vdd;
    for (int i = 1; i <= 4; i++) begin
      vdd = from + (level - from) * i / 4.0;
      #0.25;
    end
  endtask

  // A 50 MHz square wave locked to the clock, whose first rising edge in each cycle starts
  // 0, 0.25, 0.5 or 0.75 ns after the rising clk edge, stepped every 25 cycles.
  task automatic ripple_run(input bit range);
    real trip;
    real edge_delay;
    int counted_before;
    bit seen;
    string name;

    range18 = range;
    trip    = (vref + dut.offset_mv * 1.0e-3) / (range ? dut.ratio18 : dut.ratio33);
    vmon    = trip + 0.02;
    vdd     = CoreSupply - Ripple / 2;
    $sformat(name, "%s range", range ? "1.8 V" : "3.3 V");
    #(20.0 * dut.tap_tau_ns);
    @(negedge clk);
    por_n = 1'b0;
    #(Period / 4);
    por_n = 1'b1;
    seen = 0;
    fork
      begin
        wait (reset_n === 1'b1);
        seen = 1;
      end
      #(20 * Period);
    join_any
    disable fork;
    if (!seen) begin
      failures++;
      $display("FAIL %s: reset_n not released before the ripple", name);
    end

    counted_before = false_resets;
    rippling = 1;
    for (int cycle = 0; cycle < Cycles; cycle++) begin
      seen = 0;
      fork
        begin
          @(posedge clk);
          seen = 1;
        end
        #(2 * Period);
      join_any
      disable fork;
      if (!seen) begin
        failures++;
        $display("FAIL %s: clk stopped at cycle %0d", name, cycle);
        break;
      end
      edge_delay = 0.25 * ((cycle / 25) % 4);
      #(edge_delay);
      for (int k = 0; k < 10; k++) begin
        supply_edge(k % 2 == 0 ? CoreSupply + Ripple / 2 : CoreSupply - Ripple / 2);
        #(Period / 10 - 1.0);
      end
    end
    rippling = 0;
    $display("%s: rail %0.4f V (20 mV above the model trip), vdd %0.3f V +- %0.3f V square at 50 MHz, %0d cycles: %0d false resets",
             name, vmon, CoreSupply, Ripple / 2, Cycles, false_resets - counted_before);
  endtask

  initial begin
    #1;
    ripple_run(0);
    ripple_run(1);
    $display("false_resets = %0d", false_resets);
    $display("failures = %0d", failures + false_resets);
    if (failures + false_resets > 0) $fatal(1, "bod_model_ripple: %0d failures", failures + false_resets);
    $finish(0);
  end

endmodule
