* ideal stand-in for the vrst release measurement: vrst_ok crosses half vdd at exactly trip, the
* tap switch draws 5 nA at exactly switch_on and tenfold per 115 mV more, and reset_n rises to
* vrst with a delay of time constant 2 us after por_n and vrst_ok (0.5 crossed 1.39 us later);
* gated 0 ignores vrst_ok, released 0 never releases
vdd vdd 0 {vdd}
vrstsource vrst 0 2
vpor por_n 0 pwl(0 0 0.5u 0 0.51u {vdd})
bok vrst_ok 0 v = {vdd} * (1 + tanh((v(vrst) - {trip}) / 0.005)) / 2

vswitched switched 0 0.6
bswitch 0 switched i = 5n * exp((v(vrst) - {switch_on}) / 0.05)

bready ready 0 v = (v(por_n) > 0.6 && ({gated} < 0.5 || v(vrst_ok) > 0.6)) ? 1 : 0
rdelay ready delayed 1k
cdelay delayed 0 2n
breset reset_n 0 v = ({released} > 0.5 && v(delayed) > 0.5) ? v(vrst) : 0

.param vdd=1.2
.csparam vdd_value={vdd}
.csparam stop_time=3.5u
.include ../../../benches/vrst_release.inc
