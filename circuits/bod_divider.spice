.subckt bod_divider vmon range18 hyst reset_n vref vtap vrefc vrst vss

* divider string and its replica
* The replica has both ends on vref, so it draws no current, and gives vrefc the impedance
* of vtap, down to single units near the taps, to keep the comparator's kickback common mode.
* Its capacitors return to vss, which is as quiet as vmon, to keep kickback off vref.
xstring vmon trip33 release33 trip18 release18 vss vmon vss bod_string
xreplica vref replicatrip33 replicarelease33 replicatrip18 replicarelease18 vref vss vss bod_replica

* range bias on vrst
* Four long diodes put gate_level near half of vrst for a few nA. The tail and the two
* current thresholds all copy one reference, so the thresholds are fixed ratios of the tail.
xbias4 vrst vrst bias_upper vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, sets the standing current
xbias3 bias_upper bias_upper gate_level vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xbias4
xbias2 gate_level gate_level bias_lower vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xbias4
xbias1 bias_lower bias_lower vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xbias4
xsource sink_gate gate_level vrst vrst sg13_hv_pmos w=0.3u l=72u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, about 0.11 uA with half of vrst on the gate; 72 um long for the power budget
xsinkdiode sink_gate sink_gate vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ low overdrive, so the tail works down to a 1.6 V rail; 16 um2 for matched fractions

* range comparator on vmon
* range18 against vmon on a pair of unequal width. Each side's current is copied and set
* against its own fraction of the tail. pin_high rises once the range18 side takes more
* than 0.68 of the tail, rail_high once the vmon side takes more than 0.4, and both are low
* while the tail is starved.
xtail common sink_gate vss vss sg13_hv_nmos w=3u l=8u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1.5 times xsinkdiode, about 0.17 uA
xinputpin load_pin range18 common vss sg13_hv_nmos w=2.4u l=18u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 8 times xinputrail, takes 0.89 of the tail with range18 at vmon
xinputrail load_rail vmon common vss sg13_hv_nmos w=0.3u l=18u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, so the pair works in strong inversion and range18 must come near vmon
xloadpin load_pin load_pin vmon vmon sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, low drop to keep the pair out of triode; narrow, so load_pin moves fast
xloadrail load_rail load_rail vmon vmon sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xloadpin
xcopypin pin_high load_pin vmon vmon sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xloadpin
xcopyrail rail_high load_rail vmon vmon sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xloadpin
xthresholdpin pin_high sink_gate vss vss sg13_hv_nmos w=2.04u l=8u ng=1 as=0.694p ad=0.694p ps=4.76u pd=4.76u $ 0.68 of the tail
xthresholdrail rail_high sink_gate vss vss sg13_hv_nmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 0.4 of the tail; with 0.68 it sums to 1.08
* The copies gain a few percent from their larger drain voltage, which at a 3.6 V rail ate the
* 8% between the fractions, so each output also holds the other low.
xlockpin rail_high pin_high vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sinks many times the copy current once on
xlockrail pin_high rail_high vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xlockpin

* rail detector
* Below about 1.15 V of rail the tail is starved and either output can stand part-way up, so
* rail_low holds both low and the latch keeps its state. The sense device works at the
* current density of xinputrail carrying the whole tail, so the release tracks the corner.
xrailup rail_low gate_level vrst vrst sg13_hv_pmos w=0.3u l=288u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ a quarter of xsource, about 0.03 uA
xrailsense rail_low vmon vss vss sg13_hv_nmos w=0.3u l=108u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ takes xrailup's current from 1.15 V of rail at tt, 0.97 V at fast, 1.34 V at slow
xholdpin pin_high rail_low vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ sinks many times the copy current once on
xholdrail rail_high rail_low vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xholdpin

* range latch on vrst
* Only pin_high and rail_high pull it, and rail_low holds both low below about 1.15 V of rail, so
* the latch keeps the selection and the chosen tap switch stays fully on while the rail collapses.
* With vrst down, pin_high and rail_high float up from the copies' leakage and the lockout picks
* one at random, so the pull-downs draw through a copy of the reference, which rises with the
* sinks that settle those outputs first.
xpull33 sel33 pin_high enable33 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch in series with xenable33, fully on from 1.2 V of pin_high
xenable33 enable33 sink_gate vss vss sg13_hv_nmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 8 times xsinkdiode, about 1 uA against the latch pull-up's 0.33 uA
xpull18 sel18 rail_high enable18 vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ equal to xpull33
xenable18 enable18 sink_gate vss vss sg13_hv_nmos w=16u l=8u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ equal to xenable33
* A weak latch pmos would have to be long, and its gate would slow the latch nodes, so each
* pull-up is a short pmos below a long one that is always on.
xlimit33 supply33 vss vrst vrst sg13_hv_pmos w=0.3u l=87u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long and weak, so the limited pull-downs win
xlimit18 supply18 vss vrst vrst sg13_hv_pmos w=0.3u l=87u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xlimit33
xlatchp33 sel33 sel18 supply33 vrst sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ short, little gate on the latch nodes
xlatchp18 sel18 sel33 supply18 vrst sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xlatchp33
xlatchn33 sel33 sel18 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds the low side against leakage only
xlatchn18 sel18 sel33 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xlatchn33
* vrst rising with the rail down lifts sel33 and holds sel18, so the 3.3 V range, the higher
* trip, is the state at power-up
xpowerup33 vrst sel33 cap_cmim w=2.6u l=2.6u $ 10 fF, several times the gate load of each side
xpowerup18 sel18 vss cap_cmim w=2.6u l=2.6u $ equal to xpowerup33

* release select on vrst
* hyst and reset_n are both in the vrst domain, so release is high only while hyst is high and
* reset is asserted. A hyst left open is pulled low, and a hyst at a mid level leaves one of the
* release switches at least half on, so a tap is always connected.
xhystpull hyst sink_gate vss vss sg13_hv_nmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 15 nA, a copy of the reference
xhystinvp hyst_n hyst vrst vrst sg13_hv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives one gate pair
xhystinvn hyst_n hyst vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to the pmos
xnorp1 norp hyst_n vrst vrst sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series, twice as wide
xnorp2 release reset_n norp vrst sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ equal to xnorp1
xnorn1 release hyst_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv nmos
xnorn2 release reset_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to xnorn1
xtripinvp trip release vrst vrst sg13_hv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives eight switch gates
xtripinvn trip release vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum hv nmos

* trip and release switches
* The tap in use moves half a unit down (3.3 V range) or one (1.8 V range) while release is high,
* and the replica moves with it, so the switches' gate charge is common mode. The comparator's
* gate charge at the old tap level is not, and the tap takes about 2 us to settle after each move.
* About 4 kohm each, small beside the taps.
xtrip33 trip33 trip tap33 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrelease33 release33 release tap33 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtrip18 trip18 trip tap18 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrelease18 release18 release tap18 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreplicatrip33 replicatrip33 trip replica33 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreplicarelease33 replicarelease33 release replica33 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreplicatrip18 replicatrip18 trip replica18 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreplicarelease18 replicarelease18 release replica18 vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* range switches
* about 3 kohm with vrst on the gate, small beside the 340 kohm tap
xswitch33 tap33 sel33 vtap vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch18 tap18 sel18 vtap vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplica33 replica33 sel33 vrefc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplica18 replica18 sel18 vrefc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The tap not in use is switched onto a stand-in for the comparator gate, so its compensation
* stays right and it injects no charge into the string on a rail step.
xspare33 tap33 sel18 spare vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspare18 tap18 sel33 spare vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplicaspare33 replica33 sel18 replicaspare vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplicaspare18 replica18 sel33 replicaspare vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 190 fF like a 16 um2 comparator input gate
xgatespare spare vss cap_cmim w=11.20u l=11.20u
xgatereplicaspare replicaspare vss cap_cmim w=11.20u l=11.20u

* load compensation
* 195 fF of gate, switch and wire times 24/92 or 43/73. The tap then leads a 1 V/us ramp by about
* 15 ns. Half these sizes took the lead away, but left the tap so slow after a 450 mV fall that a
* rail stepped to 50 mV below the trip was not reset within 400 ns. Each release tap shares its
* trip tap's capacitor.
xload24 vmon trip33 cap_cmim w=5.77u l=5.77u $ 51 fF
xloadreplica24 vss replicatrip33 cap_cmim w=5.77u l=5.77u
xload43 vmon trip18 cap_cmim w=8.70u l=8.70u $ 115 fF
xloadreplica43 vss replicatrip18 cap_cmim w=8.70u l=8.70u

* wire estimates
xwiretap vtap vss cparasitic c=5f
xwireref vrefc vss cparasitic c=5f
xwire33 tap33 vss cparasitic c=2f
xwire18 tap18 vss cparasitic c=2f
xwirespare spare vss cparasitic c=2f
xwirereplica33 replica33 vss cparasitic c=2f
xwirereplica18 replica18 vss cparasitic c=2f
xwiretrip trip vss cparasitic c=3f
xwirerelease release vss cparasitic c=3f
xwirehyst hyst_n vss cparasitic c=1f
xwirereplicaspare replicaspare vss cparasitic c=2f
xwirecommon common vss cparasitic c=1f
xwireloadpin load_pin vss cparasitic c=1f
xwireloadrail load_rail vss cparasitic c=1f
xwirepinhigh pin_high vss cparasitic c=1f
xwirerailhigh rail_high vss cparasitic c=1f
xwiresinkgate sink_gate vss cparasitic c=2f
xwireenable33 enable33 vss cparasitic c=1f
xwireenable18 enable18 vss cparasitic c=1f
xwiresupply33 supply33 vss cparasitic c=1f
xwiresupply18 supply18 vss cparasitic c=1f
xwiregatelevel gate_level vss cparasitic c=1f
xwirebiasupper bias_upper vss cparasitic c=1f
xwirebiaslower bias_lower vss cparasitic c=1f
xwireraillow rail_low vss cparasitic c=1f
.ends bod_divider
