* the debounce block's inner cells as XSPICE gates, its cells on clk, below and brownout as
* transistors (design notes, "Debounce logic as digital gates")
.include ../build/logic/bod_debounce_digital.spice

.control
* XSPICE instances make ngspice lower trtol from 7 to 1 for the whole circuit, which took about
* 60% more time points; 7 keeps the step control of the benches without them
set xtrtol=7
.endc
