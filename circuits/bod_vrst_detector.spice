.subckt bod_vrst_detector vrst vrst_ok vdd vss

* half of vrst
* Four long hv diodes in series share vrst about equally and draw tens of na at 3.6 V.
xdiode4 vrst vrst upper vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, sets the standing current
xdiode3 upper upper gate_level vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xdiode4
xdiode2 gate_level gate_level lower vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xdiode4
xdiode1 lower lower vss vss sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same as xdiode4

* sense, two hv thresholds of vrst in all
* The tap switches conduct once vrst passes the tap voltage and one threshold, so decisions
* counted after vrst_ok rises see a connected tap.
xsense low gate_level vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum hv width, beats the load once on
xload1 low vss load1 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack of 3 for about 0.1 ua from vdd while vrst is up
xload2 load1 vss load2 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack of 3 for about 0.1 ua from vdd while vrst is up
xload3 load2 vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stack of 3 for about 0.1 ua from vdd while vrst is up

* output
xinvp vrst_ok low vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, drives one gate
xinvn vrst_ok low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to the pmos

xwirelow low vss cparasitic c=1f
xwiregate gate_level vss cparasitic c=1f
xwireok vrst_ok vss cparasitic c=2f
.ends bod_vrst_detector
