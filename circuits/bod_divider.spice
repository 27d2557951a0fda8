.subckt bod_divider vmon range18 vref vtap vrefc vrst vss

* divider string and its replica
* The replica has both ends on vref, so it draws no current, and gives vrefc the impedance
* of vtap, down to single units near the taps, to keep the comparator's kickback common mode.
* Its capacitors return to vss, which is as quiet as vmon, to keep kickback off vref.
xstring vmon tap24 tap43 vss vmon vss bod_string
xreplica vref replica24 replica43 vref vss vss bod_replica

* range inverter on vmon
* minimum hv devices, static input
xinvertp range33 range18 vmon vmon sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinvertn range33 range18 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* range shifter on vrst
* Both pull-downs are off while the rail is collapsed, so the weak latch keeps the selection and the
* chosen tap switch stays fully on.
* 1u pull-down beats the weak latch pmos with 1.2 V of vmon on its gate
xpull33 sel33 range18 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpull18 sel18 range33 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* long weak latch so the pull-downs win
xlatchp33 sel33 sel18 vrst vrst sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlatchp18 sel18 sel33 vrst vrst sg13_hv_pmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlatchn33 sel33 sel18 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlatchn18 sel18 sel33 vss vss sg13_hv_nmos w=0.3u l=3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tap switches
* about 3 kohm with vrst on the gate, small beside the 135 kohm tap
xswitch33 tap24 sel33 vtap vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch18 tap43 sel18 vtap vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplica33 replica24 sel33 vrefc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplica18 replica43 sel18 vrefc vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The tap not in use is switched onto a stand-in for the comparator gate, so its compensation
* stays right and it injects no charge into the string on a rail step.
xspare33 tap24 sel18 spare vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspare18 tap43 sel33 spare vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplicaspare33 replica24 sel18 replicaspare vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreplicaspare18 replica43 sel33 replicaspare vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 190 fF like a 16 um2 comparator input gate
xgatespare spare vss cap_cmim w=11.20u l=11.20u
xgatereplicaspare replicaspare vss cap_cmim w=11.20u l=11.20u

* load compensation
* 195 fF of gate, switch and wire times 24/92
xload24 vmon tap24 cap_cmim w=5.77u l=5.77u
xloadreplica24 vss replica24 cap_cmim w=5.77u l=5.77u
* 195 fF of gate, switch and wire times 43/73
xload43 vmon tap43 cap_cmim w=8.70u l=8.70u
xloadreplica43 vss replica43 cap_cmim w=8.70u l=8.70u

* wire estimates
xwiretap vtap vss cparasitic c=5f
xwireref vrefc vss cparasitic c=5f
xwire24 tap24 vss cparasitic c=2f
xwire43 tap43 vss cparasitic c=2f
xwirespare spare vss cparasitic c=2f
xwirereplica24 replica24 vss cparasitic c=2f
xwirereplica43 replica43 vss cparasitic c=2f
xwirereplicaspare replicaspare vss cparasitic c=2f
.ends bod_divider
