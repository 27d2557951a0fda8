`timescale 1ns / 1ps

module bod_monitor_model (
  input  real  vmon,
  input  logic range18,
  input  logic hyst,
  input  real  vref,
  input  logic clk,
  input  logic por_n,
  output logic reset_n,
  input  real  vdd,
  input  real  vss,
  input  real  vrst
);

  real ratio33;
  real ratio18;
  real release_ratio33;
  real release_ratio18;
  real offset_mv;
  real decision_ns;
  real tap_tau_ns;
  real shifter_ns;
  real vdd_trip_v;
  real vrst_trip_v;
  real vref_level_v;
  logic ready = 1'b0;

  real tap;
  real tap_target;
  real tap_time;

  logic release_tap;
  logic below;
  logic brownout;
  logic por_gated;
  logic vrst_ok;
  logic vref_ok;
  logic vdd_ok;
  logic shifted;

  // parameters
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real plusarg_real(string name);
    string text;
    real value;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "bod_monitor_model: parameter +%s is missing", name);
    else if (!is_number(text))
      $fatal(1, "bod_monitor_model: parameter +%s is '%s', not a number", name, text);
    void'($sscanf(text, "%f", value));
    return value;
  endfunction

  // the tap's first-order lag, exact between events; a zero time constant follows the rail at once
  function automatic real tap_at(real now);
    if (tap_tau_ns == 0.0) return tap_target;
    return tap_target + (tap - tap_target) * $exp(-(now - tap_time) / tap_tau_ns);
  endfunction

  function automatic real tap_goal();
    return (range18 ? ratio18 : ratio33) * (vmon - vss);
  endfunction

  // The release tap sits next to the trip tap on the string and lags the rail with it, so the
  // switch scales the tap at once. An unknown release selects the release tap, which holds reset
  // to the higher level.
  function automatic real release_scale();
    if (release_tap === 1'b0) return 1.0;
    return range18 ? release_ratio18 / ratio18 : release_ratio33 / ratio33;
  endfunction

  initial begin
    ratio33     = plusarg_real("bod_ratio33");
    ratio18     = plusarg_real("bod_ratio18");
    release_ratio33 = plusarg_real("bod_release_ratio33");
    release_ratio18 = plusarg_real("bod_release_ratio18");
    offset_mv   = plusarg_real("bod_offset_mv");
    decision_ns = plusarg_real("bod_decision_ns");
    tap_tau_ns  = plusarg_real("bod_tap_tau_ns");
    shifter_ns  = plusarg_real("bod_shifter_ns");
    vdd_trip_v  = plusarg_real("bod_vdd_trip_v");
    vrst_trip_v = plusarg_real("bod_vrst_trip_v");
    vref_level_v = plusarg_real("bod_vref_level_v");
    if (tap_tau_ns < 0.0 || decision_ns < 0.0 || shifter_ns < 0.0)
      $fatal(1, "bod_monitor_model: +bod_tap_tau_ns, +bod_decision_ns and +bod_shifter_ns must not be negative");
    if (!(release_ratio33 > 0.0 && release_ratio33 < ratio33))
      $fatal(1, "bod_monitor_model: +bod_release_ratio33 must lie above zero and below +bod_ratio33");
    if (!(release_ratio18 > 0.0 && release_ratio18 < ratio18))
      $fatal(1, "bod_monitor_model: +bod_release_ratio18 must lie above zero and below +bod_ratio18");

    // No delay stands between reading vmon here and waiting on it below, so a change made at
    // time 0 by another process is seen either way.
    tap_target = tap_goal();
    tap        = tap_target;
    tap_time   = $realtime;
    ready      = 1'b1;
    forever begin
      @(vmon or vss or range18 or clk);
      tap        = tap_at($realtime);
      tap_time   = $realtime;
      tap_target = tap_goal();
    end
  end

  // release tap select
  // hyst and reset_n are both in the vrst domain. A hyst left open is pulled low in the divider.
  assign release_tap = (hyst === 1'bz ? 1'b0 : hyst) && !reset_n;

  // comparator and SR latch
  always @(posedge clk)
    if (ready)
      below <= #(decision_ns) (tap_at($realtime) * release_scale() < vref - vss + offset_mv * 1.0e-3);

  // debounce
  // Neither detector has hysteresis in DC, so one level serves each input rising and falling.
  assign vrst_ok   = vrst - vss >= vrst_trip_v;
  assign vref_ok   = vref - vss >= vref_level_v;
  assign por_gated = por_n && vrst_ok && vref_ok;

  bod_debounce debounce (
    .clk     (clk),
    .por_n   (por_gated),
    .below   (below),
    .brownout(brownout)
  );

  // level shifter and its vdd detector
  always @(brownout or ready)
    if (ready) shifted <= #(shifter_ns) !brownout;

  // The shifter runs from vrst, so reset_n is taken as low whenever vrst is below the detector's trip.
  assign vdd_ok  = vdd - vss >= vdd_trip_v;
  assign reset_n = vdd_ok && vrst_ok && shifted;

endmodule
