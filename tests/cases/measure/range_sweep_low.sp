range sweep measurement on both gates low in a band below the turn, as in the range stage that was replaced
.param vdd=1.2 vrst=3.3 broken=1 gate_share=1
.param margin_slope=0.1 margin_offset=0 draw_slope=0.5u draw_offset=0 pin_draw=0.1u
.include range_sweep_stand_in.inc
.include deck_end.inc
.end
