.subckt bod_core clk inp inn brownout below reset_n vdd vrst vss
xcomparator clk inp inn set_n reset_latch_n vdd vss bod_comparator
xlatch set_n reset_latch_n below below_n vdd vss bod_srlatch
xshifter brownout reset_n vdd vrst vss bod_shifter

* wire loads
xwire_set set_n vss cparasitic c=1f
xwire_reset reset_latch_n vss cparasitic c=1f
xwire_below below vss cparasitic c=2f
xwire_below_n below_n vss cparasitic c=0.5f
.ends bod_core
