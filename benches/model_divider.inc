* divider with the core as its load, ratios and tap lag in both ranges, then the release taps'
* ratios with hyst high and reset_n low
.param range18=0 nominal=2.90 release=0
.param ramp_start=1u
xdivider vmon range18 hyst divider_reset_n vref_in vtap vrefc vrst 0 bod_divider
xcore clk vtap vrefc brownout below reset_n vdd vrst 0 bod_core
xnext below_next below vdd 0 sg13g2_inv_1
xbrownout brownout vdd 0 sg13g2_tielo
cload reset_n 0 1p
vdd vdd 0 {vdd}
vrst vrst 0 {vrst}
vref vref 0 0.6
rref vref vref_in 1k
vclk clk 0 0
vhyst hyst 0 {release ? vrst : 0}
vdivider_reset divider_reset_n 0 {release ? 0 : vrst}
rrange_up vmon range18 {range18 ? 1k : 1g}
rrange_down range18 0 {range18 ? 1g : 1k}
vmon vmon 0 pwl(0 {nominal + 0.05} {ramp_start} {nominal + 0.05} {ramp_start + 100n} {nominal - 0.05})

.control
set num_threads=1
save v(vmon) v(vtap) v(vrefc)
* the release runs sit about the release levels, 23.5/116 and 42/116 of the rail at vref
foreach release 0 1
  foreach range 0 1
    if $range eq 0
      if $release eq 0
        alterparam nominal = 2.90
      else
        alterparam nominal = 2.96
      end
    else
      if $release eq 0
        alterparam nominal = 1.62
      else
        alterparam nominal = 1.66
      end
    end
    alterparam range18 = $range
    alterparam release = $release
    reset
    tran 1n 4u 0 2n
    meas tran tap_high find v(vtap) at=0.99u
    meas tran rail_high find v(vmon) at=0.99u
    meas tran reference find v(vrefc) at=0.99u
    meas tran tap_low find v(vtap) at=4u
    meas tran rail_low find v(vmon) at=4u
    let ratio = (tap_high / rail_high + tap_low / rail_low) / 2
    if $release eq 0
      let reference_error_mv = (reference - 0.6) * 1000
      let tap_middle = (tap_high + tap_low) / 2
      meas tran tap_cross when v(vtap)=$&tap_middle fall=1 from=1u
      let tap_lag_ns = (tap_cross - 1.05u) * 1e9
      if $range eq 0
        echo "ratio33 = $&ratio"
        echo "tap_lag33_ns = $&tap_lag_ns"
      else
        echo "ratio18 = $&ratio"
        echo "tap_lag18_ns = $&tap_lag_ns"
      end
      echo "reference_error_mv = $&reference_error_mv"
    else
      if $range eq 0
        echo "release_ratio33 = $&ratio"
      else
        echo "release_ratio18 = $&ratio"
      end
    end
    destroy all
  end
end
.endc
