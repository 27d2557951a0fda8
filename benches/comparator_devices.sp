comparator device currents
vvdd vdd 0 {vdd}
vg g 0 0
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vgp gp 0 {vdd}
vdp1 dp1 0 0
vdp2 dp2 0 0
vr r 0 1
xn1 d1 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 d2 g 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 dp1 gp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 dp2 gp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr r 0 0 rhigh w=1u l=10u b=0
.control
set num_threads=1
op
print -i(vr)
dc vg 0 1.2 0.1
print i(vd1) i(vd2)
dc vgp 1.32 0 -0.1
print i(vdp1) i(vdp2)
.endc
.end
