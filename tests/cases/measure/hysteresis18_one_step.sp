hysteresis search of the 1.8 V range on an ideal monitor whose falling trip falls by 0.6 mV while hyst is high, into the next search step
.param nominal_fall={0.6 * 116 / 43} nominal_release={0.6 * 116 / 42} range18=1
.param search_step=0.625m narrow_halvings=3 full_halvings=8 start_offset=0.1 wait_cycles=16
.param fall_level=1.6175 release_level=1.658 hyst_shift=-0.6m stuck_low=0 release_kick=0
.include hysteresis_stand_in.inc
.include deck_end.inc
.end
