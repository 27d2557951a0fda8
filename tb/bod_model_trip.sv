`timescale 1ns / 1ps

module bod_model_trip;

  localparam real Period = 100.0;
  localparam int SettleCycles = 4;

  real vmon = 3.3;
  real vref = 0.6;
  real vdd = 1.2;
  real vss = 0.0;
  real vrst = 3.3;
  logic range18 = 1'b0;
  logic hyst = 1'b0;
  logic clk = 1'b0;
  logic por_n = 1'b1;
  logic reset_n;

  bod_monitor_model dut (.*);

  // rising edges at whole periods
  initial begin
    #(Period);
    forever begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  end

  function automatic real search_arg(string name);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "bod_model_trip: +%s is missing", name);
    else if (!dut.is_number(text))
      $fatal(1, "bod_model_trip: +%s is '%s', not a number", name, text);
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  // The rail sits 20 mV beyond the level for at least twenty tap time constants, then steps to it
  // with a 10 ns edge, down for the trip and up for the release level. As in the transistor
  // search, whose run starts half a period before the step, the step starts half a period before
  // a rising edge and below is sampled 4.5 and 5.5 periods after the run's start, so the fourth
  // and fifth decisions after the step are read. The level counts as below unless both read above
  // in the release search, and as above unless both read below in the trip search.
  task automatic try_level(input real level, input bit rising, output bit is_below);
    real settle_end;
    real step_start;
    real side;
    logic first;
    logic second;
    side = rising ? -0.02 : 0.02;
    vmon = level + side;
    settle_end = $realtime + 20.0 * dut.tap_tau_ns;
    step_start = $ceil((settle_end - Period / 2) / Period) * Period + Period / 2;
    #(step_start - $realtime);
    for (int i = 1; i <= 20; i++) begin
      vmon = level + side * (1.0 - i / 20.0);
      #0.5;
    end
    #(step_start + SettleCycles * Period - $realtime);
    first = dut.below;
    #(Period);
    second = dut.below;
    if ($isunknown({first, second}))
      $fatal(1, "bod_model_trip: below is unknown at %0.6f V", level);
    is_below = rising ? first || second : first && second;
  endtask

  // release search: hyst high and por_n low hold reset, so the release tap is in use
  function automatic bit release_search();
    string text;
    if (!$value$plusargs("release=%s", text)) return 0;
    if (text != "0" && text != "1")
      $fatal(1, "bod_model_trip: +release must be 0 or 1, not '%s'", text);
    return text == "1";
  endfunction

  initial begin
    real nominal;
    real span;
    real low;
    real high;
    real level;
    real halvings;
    real range_value;
    bit is_below;
    bit moved_low;
    bit moved_high;
    bit rising;

    rising      = release_search();
    range_value = search_arg("range18");
    nominal     = search_arg("nominal");
    span        = search_arg("span");
    halvings    = search_arg("halvings");
    if (range_value != 0.0 && range_value != 1.0)
      $fatal(1, "bod_model_trip: +range18 must be 0 or 1");
    if (!(span > 0.0) || halvings < 1.0 || halvings != $floor(halvings))
      $fatal(1, "bod_model_trip: +span must be above zero and +halvings a whole number from 1");
    range18 = range_value == 1.0;
    hyst    = rising;
    por_n   = !rising;

    // bisection
    moved_low  = 0;
    moved_high = 0;
    low  = nominal - span;
    high = nominal + span;
    for (int count = 0; count < halvings; count++) begin
      level = (low + high) / 2;
      try_level(level, rising, is_below);
      if (is_below) begin
        low = level;
        moved_low = 1;
      end else begin
        high = level;
        moved_high = 1;
      end
    end

    if (!(moved_low && moved_high))
      $fatal(1, "bod_model_trip: the %s lies outside %0.6f V +- %0.6f V",
             rising ? "release level" : "trip", nominal, span);
    if (rising) $display("release_v = %0.6f", (low + high) / 2);
    else $display("trip_v = %0.6f", (low + high) / 2);
    $finish(0);
  end

endmodule
