range sweep measurement on a divider that never takes the 1.8 V range
.param vdd=1.2 vrst=3.3 broken=3 gate_share=1
.param margin_slope=0.1 margin_offset=0 draw_slope=0.5u draw_offset=0 pin_draw=0.1u
.include range_sweep_stand_in.inc
.include deck_end.inc
.end
