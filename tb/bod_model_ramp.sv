`timescale 1ns / 1ps

module bod_model_ramp;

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

  function automatic real model_trip(bit range);
    return (vref + dut.offset_mv * 1.0e-3) / (range ? dut.ratio18 : dut.ratio33);
  endfunction

  // por_n pulse, then reset_n must rise within 20 decisions
  task automatic start_released(input string name);
    bit seen = 0;
    @(negedge clk);
    por_n = 1'b0;
    #(period / 4);
    por_n = 1'b1;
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
      $display("FAIL %s: reset_n not released after por_n", name);
    end
  endtask

  // The rail falls from 100 mV above the trip to 0 V, as steps of at most 50 uV, each set
  // from the elapsed time so that the rate is exact.
  task automatic ramp_case(input bit range, input real clock_period, input real rate_v_per_us);
    real trip;
    real start;
    real rate;
    real step_ns;
    real t0;
    real v_brownout = -1.0;
    real v_reset = -1.0;
    real t_reset;
    string name;
    bit done = 0;

    period  = clock_period;
    range18 = range;
    trip    = model_trip(range);
    start   = trip + 0.1;
    rate    = rate_v_per_us * 1.0e-3;
    step_ns = 5.0e-5 / rate;
    $sformat(name, "%s range, %4.0f ns clock, %6.3f V/us", range ? "1.8 V" : "3.3 V", period,
             rate_v_per_us);
    vmon = start;
    #(20.0 * dut.tap_tau_ns);
    start_released(name);

    @(posedge clk);
    #(period / 4);
    t0 = $realtime;
    fork
      begin
        while (vmon > 0.0) begin
          #(step_ns);
          vmon = start - rate * ($realtime - t0);
          if (vmon < 0.0) vmon = 0.0;
        end
        wait (done);
      end
      begin
        @(posedge dut.brownout);
        v_brownout = vmon;
        wait (reset_n !== 1'b1);
        v_reset = vmon;
        t_reset = $realtime - t0;
        done = 1;
      end
      #(start / rate + 40 * period);
    join_any
    disable fork;

    if (!done) begin
      failures++;
      $display("FAIL %s: no reset within 40 periods of the rail reaching 0 V", name);
    end else begin
      $display("%s: brownout at %0.4f V (%0.1f mV from the trip), reset_n low at %0.4f V, %0.1f ns after the rail crossed the trip",
               name, v_brownout, (v_brownout - trip) * 1.0e3, v_reset, t_reset - 0.1 / rate);
    end
  endtask

  real rates[] = '{0.001, 0.003, 0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0};

  initial begin
    #1;
    $display("model trip %0.4f V (3.3 V range), %0.4f V (1.8 V range); rail falls from 100 mV above it to 0 V",
             model_trip(0), model_trip(1));
    for (int range = 0; range <= 1; range++)
      foreach (rates[i]) begin
        ramp_case(range, 100.0, rates[i]);
        ramp_case(range, 1000.0, rates[i]);
      end
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "bod_model_ramp: %0d failures", failures);
    $finish(0);
  end

endmodule
