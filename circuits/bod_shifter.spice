.subckt bod_shifter in out_n vdd vrst vss
* complement of in
xinvp inb in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the 10 um pull-down gate
xinvn inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the pmos for a centred threshold

* pull-downs and footer
xpulla a in foot vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1.08 v gate must beat the load at 3.6 v, ss -40 c
xpullb b inb foot vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ same as xpulla
xfoot foot vddok vss vss sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ full vrst gate, small drop in series

* cross-coupled loads
xloada a b vrst vrst sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the pull-downs win about 2:1
xloadb b a vrst vrst sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as xloada

* vdd detector
* The only standing current in the block flows here. Below the trip the footer opens and xforce pulls b to
* vrst, so the latch falls into reset whatever state it held and whatever in does.
xsense vddlow vdd vss vss sg13_hv_nmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ long, puts the trip near 0.86 v at tt
xweak1 vddlow vdd w1 vrst sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of 8 for about 0.1 ua
xweak2 w1 vdd w2 vrst sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of 8 for about 0.1 ua
xweak3 w2 vdd w3 vrst sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of 8 for about 0.1 ua
xweak4 w3 vdd w4 vrst sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of 8 for about 0.1 ua
xweak5 w4 vdd w5 vrst sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of 8 for about 0.1 ua
xweak6 w5 vdd w6 vrst sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of 8 for about 0.1 ua
xweak7 w6 vdd w7 vrst sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of 8 for about 0.1 ua
xweak8 w7 vdd vrst vrst sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stack of 8 for about 0.1 ua
xokp vddok vddlow vrst vrst sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the footer and xforce gates
xokn vddok vddlow vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the pmos

* reset while vdd is low
xforce b vddok vrst vrst sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts b in tens of ns once the footer is open

* output
xoutp out_n b vrst vrst sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 1 pf rises in about 1 ns
xoutn out_n b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 1 pf falls in about 1 ns
.ends
