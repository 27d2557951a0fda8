range sweep measurement whose transient stops part-way, so it must print no figure
.param vdd=1.2 vrst=3.3 broken=0 gate_share=1
.param margin_slope=0.1 margin_offset=0 draw_slope=0.5u draw_offset=0 pin_draw=0.1u
* a node whose current flips sign at 0.5 V has no solution while its drive is between
* -0.5 and 1.5 V, from 112 us on, so ngspice stops on 'timestep too small'
vdrive drive 0 pwl(0 -2 150u 2)
rdrive drive flip 1k
bflip flip 0 i = v(flip) > 0.5 ? 1m : -1m
.include range_sweep_stand_in.inc
.include deck_end.inc
.end
