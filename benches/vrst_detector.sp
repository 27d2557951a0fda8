bod_vrst_detector rising and falling trips
.include $ROOT/circuits/bod_vrst_detector.spice

vrstsource rstsource 0 pwl(0 0 {ramp} {vrst} {ramp + 0.2m} {vrst} {2*ramp + 0.2m} 0)
rrstsource rstsource vrst 10
vddsource vdd 0 {vdd}

xdetector vrst vrst_ok vdd 0 bod_vrst_detector
* reset input of the debounce, as in bod_monitor, with por_n and vref_ok high
xporgate por_gated vdd vrst_ok vdd vdd 0 sg13g2_and3_1
xwirepor por_gated 0 cparasitic c=2f

* Copy of a tap switch with the tap at the trip's 0.6 V and its gate on vrst, as the range latch
* drives it. It is taken as on at 1 Mohm, with which the tap (135 kohm, 0.2 pF) still settles to
* 0.1% within the sixteen fast-mode decisions that precede a release.
vtap tapsource 0 0.605
vswitched switched 0 0.6
xswitch tapsource vrst switched 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The ramps take 2 ms each way. The diodes carry only picoamperes near the trip, so the detector
* lags a falling vrst by far more than a rising one.
.param ramp=2m
.csparam vddc={vdd}
.csparam vrstc={vrst}
.csparam rampc={ramp}
.options method=gear reltol=1e-4
.tran 100n {2*ramp + 0.2m} 0 1u

.include vrst_detector.inc
.end
