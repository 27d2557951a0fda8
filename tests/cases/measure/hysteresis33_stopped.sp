hysteresis search whose first transient stops part-way, which must print no figure
.param nominal_fall={0.6 * 116 / 24} nominal_release={0.6 * 116 / 23.5} range18=0
.param search_step=0.9375m narrow_halvings=3 full_halvings=8 start_offset=0.15 wait_cycles=16
.param fall_level=2.9022 release_level=2.9604 hyst_shift=0 stuck_low=0 release_kick=0

* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, from 225 ns on, so ngspice stops on 'timestep too small'
vdrive drive 0 pwl(0 -2 600n 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m

.include hysteresis_stand_in.inc
.include deck_end.inc
.end
