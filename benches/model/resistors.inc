* Resistor strings of the three cells and RL, with the core powered down

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 0
Venb enb 0 {vdd}
Vbn vbn 0 0
Vbp vbp 0 {vdd}
Vvtop vtop 0 0
Vin in 0 1.4
Voref voref 0 1.2

* each string at half of full scale across it, about VCM
Vrhx rhx 0 1.6
Vrlx rlx 0 1.2
Vrh0 rh0 0 1.6
Vrl0 rl0 0 1.2
Vrhr rhr 0 1.6
Vrlr rlr 0 1.2
Vsum sum 0 1.2
Vout out 0 1.8
Xcore in in in in in in in sum out vtop voref
+ rhx rhx rlx rlx rh0 rh0 rl0 rl0 rhr rhr rlr rlr vbn vbp en enb vdd vss ferla_core

.control
set wr_singlescale
option numdgt=10
op
let string_x = 0.4/(-i(vrhx))
let string_x0 = 0.4/(-i(vrh0))
let string_ref = 0.4/(-i(vrhr))
let load = 0.6/(-i(vout))
print string_x string_x0 string_ref load > resistors.txt
.endc
