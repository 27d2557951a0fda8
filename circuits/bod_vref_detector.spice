.subckt bod_vref_detector vref vref_ok vdd vss

* sense
* Five long lv nmos in series act as one 0.15 um by 100 um device, which the load holds near its
* threshold. The level then sits between 0.29 and 0.56 V over the corners and the crossings, below
* the lowest vref that the trip rows tolerate.
xsense1 low vref sense1 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 5 in series, sets the level
xsense2 sense1 vref sense2 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 5 in series, sets the level
xsense3 sense2 vref sense3 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 5 in series, sets the level
xsense4 sense3 vref sense4 vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 5 in series, sets the level
xsense5 sense4 vref vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 5 in series, sets the level

* load
* Sixteen long lv pmos in series with their gates on vss draw 14 to 25 na from vdd while vref is
* present, and none while it is absent.
xload1 low vss load1 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload2 load1 vss load2 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload3 load2 vss load3 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload4 load3 vss load4 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload5 load4 vss load5 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload6 load5 vss load6 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload7 load6 vss load7 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload8 load7 vss load8 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload9 load8 vss load9 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload10 load9 vss load10 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload11 load10 vss load11 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload12 load11 vss load12 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload13 load12 vss load13 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload14 load13 vss load14 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload15 load14 vss load15 vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current
xload16 load15 vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one of 16 in series, sets the current

* output
xinvp vref_ok low vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, drives one gate
xinvn vref_ok low vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ equal to the pmos

xwirelow low vss cparasitic c=1f
xwireok vref_ok vss cparasitic c=2f
.ends bod_vref_detector
