comparator output stage threshold
.param wp=0.3u lp=0.5u wn=1u ln=1u
vvdd vdd 0 {vdd}
vin in 0 0
xp1 out in vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn1 out in 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 out2 in vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn2 out2 in 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp3 out3 in vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn3 out3 in 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.csparam vhalf={vdd/2}
.control
set num_threads=1
dc vin 0 0.8 0.002
meas dc th1 when v(out)=vhalf
meas dc th2 when v(out2)=vhalf
meas dc th3 when v(out3)=vhalf
dc vin 0 0 1
print -i(vvdd)
.endc
.end
