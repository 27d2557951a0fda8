hysteresis search on an ideal monitor whose falling trip rises by 2.3 mV while hyst is high
.param nominal_fall={0.6 * 116 / 24} nominal_release={0.6 * 116 / 23.5} range18=0
.param search_step=0.9375m narrow_halvings=3 full_halvings=8 start_offset=0.15 wait_cycles=16
.param fall_level=2.9022 release_level=2.9604 hyst_shift=2.3m stuck_low=0 release_kick=0
.include hysteresis_stand_in.inc
.include deck_end.inc
.end
