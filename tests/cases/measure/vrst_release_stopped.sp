vrst release measurement whose transients stop part-way, which must count as misses
.param trip=1.5 switch_on=1.2 gated=1 released=1

* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, from 225 ns on, so ngspice stops on 'timestep too small'
vdrive drive 0 pwl(0 -2 600n 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m

.include vrst_release_stand_in.inc
.include deck_end.inc
.end
