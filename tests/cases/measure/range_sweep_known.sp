range sweep measurement on an ideal divider whose margin and rail draw grow with the rail
.param vdd=1.2 vrst=3.3 broken=0 gate_share=0.9
.param margin_slope=0.1 margin_offset=0 draw_slope=0.5u draw_offset=0 pin_draw=0.1u
.include range_sweep_stand_in.inc
.include deck_end.inc
.end
