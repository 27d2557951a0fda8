`timescale 1ns / 1ps

module bod_model_phases;

  localparam int Phases = 100;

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
  int failures = 0;

  always begin
    clk = 1'b1;
    #(period / 2);
    clk = 1'b0;
    #(period / 2);
  end

  task automatic wait_release(input string name, output bit seen);
    seen = 0;
    fork
      begin
        wait (reset_n === 1'b1);
        seen = 1;
      end
      #(20 * period);
    join_any
    disable fork;
    if (!seen) begin
      failures++;
      $display("FAIL %s: reset_n not released", name);
    end
  endtask

  // The rail steps from 50 mV above the trip to 50 mV below with a 10 ns edge, starting a set
  // time after a rising clk edge; the delay runs from the start of the edge to reset_n falling.
  task automatic phase_sweep(input bit range, input real clock_period);
    real trip;
    real high;
    real low;
    real phase;
    real t0;
    real delay;
    real shortest = 1.0e30;
    real longest = -1.0;
    real shortest_phase;
    real longest_phase;
    string name;
    bit seen;

    period  = clock_period;
    range18 = range;
    trip    = (vref + dut.offset_mv * 1.0e-3) / (range ? dut.ratio18 : dut.ratio33);
    high    = trip + 0.05;
    low     = trip - 0.05;
    $sformat(name, "%s range, %0.0f ns clock", range ? "1.8 V" : "3.3 V", period);

    vmon = high;
    @(negedge clk);
    por_n = 1'b0;
    #(period / 4);
    por_n = 1'b1;
    wait_release(name, seen);

    for (int k = 0; k < Phases; k++) begin
      phase = k * period / Phases;
      #(20.0 * dut.tap_tau_ns);
      @(posedge clk);
      #(phase);
      t0 = $realtime;
      for (int i = 1; i <= 20; i++) begin
        vmon = high - (high - low) * i / 20.0;
        #0.5;
      end
      seen = 0;
      fork
        begin
          wait (reset_n !== 1'b1);
          seen = 1;
        end
        #(10 * period);
      join_any
      disable fork;
      if (!seen) begin
        failures++;
        $display("FAIL %s, phase %0.2f ns: no reset within 10 periods", name, phase);
      end else begin
        delay = $realtime - t0;
        $display("%s, step %6.2f ns after a rising edge: reset after %7.2f ns", name, phase, delay);
        if (delay < shortest) begin
          shortest = delay;
          shortest_phase = phase;
        end
        if (delay > longest) begin
          longest = delay;
          longest_phase = phase;
        end
      end
      vmon = high;
      wait_release(name, seen);
    end

    $display("%s: reset delay min %0.2f ns (step %0.2f ns after the edge), max %0.2f ns (step %0.2f ns after the edge), %0d phases",
             name, shortest, shortest_phase, longest, longest_phase, Phases);
  endtask

  initial begin
    #1;
    phase_sweep(0, 100.0);
    phase_sweep(1, 100.0);
    phase_sweep(0, 1000.0);
    phase_sweep(1, 1000.0);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "bod_model_phases: %0d failures", failures);
    $finish(0);
  end

endmodule
