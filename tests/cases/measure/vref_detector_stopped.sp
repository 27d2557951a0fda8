vref detector measurement whose transient stops part-way, which must print no ripple figure
.param level=0.45 shift=0

* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, from 225 ns on, so ngspice stops on 'timestep too small'
vdrive drive 0 pwl(0 -2 600n 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m

.include vref_detector_stand_in.inc
.include deck_end.inc
.end
