hysteresis of the 3.3 V range, fast mode
.param nominal_fall={0.6 * 116 / 24} nominal_release={0.6 * 116 / 23.5} range18=0
* After each release with hyst high the tap switch leaves vtap a few mV low, recovering over
* microseconds (0.27 mV in the 3.3 V range at slow 2.1 us on), so the falling runs hold the
* start level for 16 cycles after the release before the rail comes down.
.param search_step=0.9375m narrow_halvings=3 full_halvings=8 start_offset=0.15 wait_cycles=16
.include monitor_digital.inc
.include hysteresis.inc
.end
