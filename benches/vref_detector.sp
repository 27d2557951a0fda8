bod_vref_detector level, current and core-supply ripple
.include $ROOT/circuits/bod_vref_detector.spice

vrefsource refsource 0 {reference}
rrefsource refsource vref 1k

* square ripple of 100 mV peak to peak, 1 ns edges and 50 MHz about the corner's supply in the
* transient; the DC sweeps see the corner's supply alone
vddsource vdd_dc 0 {vdd}
vripple vdd vdd_dc dc 0 pulse(-0.05 0.05 0 1n 1n 9n 20n)

xdetector vref vref_ok vdd 0 bod_vref_detector
* reset input of the debounce, as in bod_monitor, on its own ammeter
vgatesupply vdd gatesupply 0
xporgate por_gated gatesupply gatesupply vref_ok gatesupply 0 sg13g2_and3_1
xwirepor por_gated 0 cparasitic c=2f

* vref at the lowest level that the trip rows tolerate through the ripple
.param reference=0.59
.csparam vddc={vdd}
.options method=gear reltol=1e-4
.tran 0.1n 10u 0 0.2n
.include vref_detector.inc
.end
