decision measurement whose transients stop part-way, which must print no threshold and no decision time
.param vdd=1.2 vrst=3.3 offset=3m delay=1n stuck=0

* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, from 225 ns on, so ngspice stops on 'timestep too small'
vdrive drive 0 pwl(0 -2 600n 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m

.include decision_stand_in.inc
.include deck_end.inc
.end
