.subckt bod_core clk inp inn brownout below reset_n vdd vrst vss
xcomparator clk inp inn set_n reset_latch_n vdd vss bod_comparator
xlatch set_n reset_latch_n below below_n vdd vss bod_srlatch
xshifter brownout reset_n vdd vrst vss bod_shifter
.ends bod_core
