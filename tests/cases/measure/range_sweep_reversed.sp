range sweep measurement on an ideal divider whose margin and rail draw shrink as the rail rises
.param vdd=1.2 vrst=3.3 broken=0 gate_share=1
.param margin_slope=-0.1 margin_offset=0.5 draw_slope=-0.5u draw_offset=2u pin_draw=-0.2u
.include range_sweep_stand_in.inc
.include deck_end.inc
.end
