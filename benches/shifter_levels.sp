shifter levels, delay and static current
xdut in out_n vdd vrst vss bod_shifter
cload out_n vss 1p

vvdd vdd 0 {vdd}
vvrst vrst 0 {vrst}
vvss vss 0 0
vdrvdd drvdd 0 {vdd}

* standard-cell-like driver
vdrive drive 0 pulse(0 {vdd} 1u 0.5n 0.5n 3u 20u)
rdrive drive drivein 100
xdrvp in drivein drvdd drvdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvn in drivein vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.csparam vddc={vdd}
.csparam vrstc={vrst}
.options method=gear reltol=1e-4
.save v(in) v(out_n) i(vvrst) i(vvdd)
.tran 0.05n 7u

.control
set num_threads=1
run
let half = vddc/2
let halfr = vrstc/2
meas tran trel trig v(in) val=half fall=1 targ v(out_n) val=halfr rise=1
meas tran tass trig v(in) val=half rise=1 targ v(out_n) val=halfr fall=1
* the driver inverts, so in is low (released) from 1 us to 4 us and high (reset) after
meas tran avrel avg i(vvrst) from=3u to=3.9u
meas tran avres avg i(vvrst) from=6u to=6.9u
meas tran avdrel avg i(vvdd) from=3u to=3.9u
meas tran avdres avg i(vvdd) from=6u to=6.9u
meas tran highworst min v(out_n) from=3u to=3.9u
meas tran lowworst max v(out_n) from=6u to=6.9u
let rel = trel*1e9
let ass = tass*1e9
let irel = -avrel*1e9
let ires = -avres*1e9
let idrel = -avdrel*1e9
let idres = -avdres*1e9
let lowmv = lowworst*1e3
let highshortmv = (vrstc-highworst)*1e3
echo "release_ns = $&rel"
echo "assert_ns = $&ass"
echo "ivrst_released_na = $&irel"
echo "ivrst_reset_na = $&ires"
echo "ivdd_released_na = $&idrel"
echo "ivdd_reset_na = $&idres"
echo "out_low_mv = $&lowmv"
echo "out_high_below_vrst_mv = $&highshortmv"
.endc
.end
