* inverter whose input leaks 0.95 times 10 nA to VSS at 1.2 V
.subckt pin_current_leaky_inv A Y VDD VSS
xmn Y A VSS VSS sg13_lv_nmos w=740n l=130n ng=1
xmp Y A VDD VDD sg13_lv_pmos w=1000n l=130n ng=1
rleak A VSS 126.3158e6
.ends
