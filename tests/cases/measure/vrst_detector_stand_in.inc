* ideal stand-in for the vrst detector measurement: vrst_ok crosses half vdd at exactly trip in
* DC and crosses 6.9 us late on the ramps (11.4 mV at 1.65 V/ms), the tap switch draws 5 nA at
* exactly switch_on, and vrst and vdd feed 100 Mohm and 10 Mohm
.param vdd=1.2 vrst=3.3 ramp=2m
vrstsource vrst 0 pwl(0 0 {ramp} {vrst} {ramp + 0.2m} {vrst} {2*ramp + 0.2m} 0)
vddsource vdd 0 {vdd}
rvrstload vrst 0 100meg
rvddload vdd 0 10meg
braw raw 0 v = {vdd} * (1 + tanh((v(vrst) - {trip}) / 0.002)) / 2
rlag raw vrst_ok 10k
clag vrst_ok 0 1n
bgate por_gated 0 v = v(vrst_ok)

vswitched switched 0 0.6
bswitch 0 switched i = 5n * exp((v(vrst) - {switch_on}) / 0.05)

.csparam vddc={vdd}
.csparam vrstc={vrst}
.csparam rampc={ramp}
.tran 100n {2*ramp + 0.2m} 0 1u
.include ../../../benches/vrst_detector.inc
