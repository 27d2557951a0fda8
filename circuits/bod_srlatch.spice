.subckt bod_srlatch set_n reset_n below below_n vdd vss

* set side nand
xsetpa below set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ near minimum, 2 ff load, equal to keep the latch symmetric
xsetpb below below_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ near minimum, 2 ff load, equal to keep the latch symmetric
xsetna below set_n setmid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ near minimum, 2 ff load, equal to keep the latch symmetric
xsetnb setmid below_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ near minimum, 2 ff load, equal to keep the latch symmetric

* reset side nand
xresetpa below_n reset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ near minimum, 2 ff load, equal to keep the latch symmetric
xresetpb below_n below vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ near minimum, 2 ff load, equal to keep the latch symmetric
xresetna below_n reset_n resetmid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ near minimum, 2 ff load, equal to keep the latch symmetric
xresetnb resetmid below vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ near minimum, 2 ff load, equal to keep the latch symmetric
.ends
