* ideal stand-in for the vref detector measurement: vref_ok crosses half vdd at exactly level,
* which moves by shift times the ripple on vdd; the detector draws 20 nA and the gate on its own
* ammeter 100 nA
.param vdd=1.2 reference=0.59
vrefsource refsource 0 {reference}
rrefsource refsource vref 1k
vddsource vdd_dc 0 {vdd}
vripple vdd vdd_dc dc 0 pulse(-0.05 0.05 0 1n 1n 9n 20n)
bok vref_ok 0 v = v(vdd) * (1 + tanh((v(vref) - {level} - {shift} * (v(vdd) - {vdd})) / 0.002)) / 2
rdetector vdd 0 60meg
vgatesupply vdd gatesupply 0
rgate gatesupply 0 12meg
bgate por_gated 0 v = v(vref_ok)
.csparam vddc={vdd}
.tran 0.1n 10u 0 0.2n
.include ../../../benches/vref_detector.inc
