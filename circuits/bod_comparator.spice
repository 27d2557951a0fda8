.subckt bod_comparator clk inp inn set_n reset_n vdd vss

* precharge
xprep fp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharges 3 ff within the low clock phase
xpren fn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as xprep

* cross pair
xcrossp fp fn sp vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.2 um2 for the offset budget, and wide, so it follows fn as a cascode and its own mismatch counts less
xcrossn fn fp sn vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ same as xcrossp

* input pair over a shared tail
xinp sp inp tail vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 32 um2 for the offset budget
xinn sn inn tail vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ same as xinp

* tail
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one switch, so both sides start together; 4 um is the two 2 um per-side switches it replaces

* sense stage
xsensepp dp fp cutp vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ long, conducts only on a node well down; 0.6 um for the 12 to 14 fF of extracted dp wiring
xsensenp dn fn cutn vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as xsensepp

* cut the losing side's pull-up once the other side has decided
xcutp cutp dn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice the sense width, small drop in series
xcutn cutn dp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as xcutp

* clear the sense stage while both nodes are high
xclearpa dp fp clearp vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears dp while fp and fn are both high
xclearpb clearp fn vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked with xclearpa
xclearna dn fn clearn vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xclearpa
xclearnb clearn fp vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked with xclearna

* hold the losing side
xholdp dp dn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeps the losing output low, scaled with the sense device
xholdn dn dp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as xholdp

* drivers
xdrvpp reset_n dp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ strong pmos, so reset_n falls only when dp is well up
xdrvpn reset_n dp vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum nmos for the skew
xdrvnp set_n dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ same as xdrvpp
xdrvnn set_n dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ same as xdrvpn
.ends
