comparator current and losing output through the evaluation phase, 2 mV at stiff inputs, slow mode
.param difference=2m
xcomparator clk inp inn set_n reset_n vdd 0 bod_comparator
xlatch set_n reset_n below below_n vdd 0 bod_srlatch

vdd vdd 0 {vdd}
vinp inp 0 {0.6 + difference / 2}
vinn inn 0 {0.6 - difference / 2}
vclk clk_source 0 pulse(0 {vdd} 500n 0.5n 0.5n 499.5n 1u)
rclk clk_source clk 100

* copy of the output driver, swept for its threshold
xcopyp copy_out copy_in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcopyn copy_out copy_in 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
vcopy copy_in 0 0

.csparam half_vdd={vdd/2}
.csparam vdd_value={vdd}

.control
set num_threads=1
setplot const

dc vcopy 0 $&vdd_value 1m
meas dc threshold when v(copy_out)=$&half_vdd
echo "driver_threshold_v = $&threshold"
setplot const
destroy all

* the second evaluation, from 1.5 us to 2 us; the decision is taken in its first 5 ns
foreach sign 1 -1
  let value = $sign * 2m
  alterparam difference = $&value
  reset
  save v(xcomparator.fp) v(xcomparator.fn) v(xcomparator.dp) v(xcomparator.dn) i(vdd)
  tran 0.1n 2.5u 0 1n
  meas tran fp_end find v(xcomparator.fp) at=1.99u
  meas tran fn_end find v(xcomparator.fn) at=1.99u
  meas tran dp_peak max v(xcomparator.dp) from=1.505u to=2u
  meas tran dn_peak max v(xcomparator.dn) from=1.505u to=2u
  meas tran evaluation_charge integ i(vdd) from=1.51u to=2u
  meas tran precharge_charge integ i(vdd) from=2.1u to=2.5u
  let evaluation_ua = -evaluation_charge / 0.49u * 1e6
  let precharge_ua = -precharge_charge / 0.4u * 1e6
  if $sign gt 0
    let losing_node_v = fn_end
    let losing_output_v = dn_peak
  else
    let losing_node_v = fp_end
    let losing_output_v = dp_peak
  end
  echo "losing_node_v = $&losing_node_v"
  echo "losing_output_v = $&losing_output_v"
  echo "evaluation_ua = $&evaluation_ua"
  echo "precharge_ua = $&precharge_ua"
  setplot const
  destroy all
end
.endc
.end
