* ideal stand-in for the vref loss measurement: vref_ok crosses half vdd at exactly level and
* reaches the reset path through a lag that crosses half 100 ns later; reset_n rises to vrst with
* a delay of time constant 2 us once por_n, the lagged vref_ok and a tap above vref all hold, and
* falls at once when one of them ends; gated 0 ignores vref_ok
.param vdd=1.2 vrst=3.3
vtapsource tap_source 0 0.683
rtap tap_source vtap 1k
vrefsource ref_source 0 pwl(0 0.6 1 0.6)
rrefc ref_source vrefc 1k
rref ref_source vref 1k
vpor por_n 0 pwl(0 0 0.5u 0 0.51u {vdd})
bok vref_ok 0 v = {vdd} * (1 + tanh((v(vref) - {level}) / 0.002)) / 2
rlag vref_ok lagged 1k
clag lagged 0 {100n / log(2) / 1k}

bready ready 0 v = (v(por_n) > 0.6 && ({gated} < 0.5 || v(lagged) > 0.6) && v(vtap) > v(vrefc)) ? 1 : 0
rdelay ready delayed 1k
cdelay delayed 0 2n
breset reset_n 0 v = (v(ready) > 0.5 && v(delayed) > 0.5) ? {vrst} : 0

.csparam vdd_value={vdd}
.csparam vrst_value={vrst}
.include ../../../benches/vref_loss.inc
