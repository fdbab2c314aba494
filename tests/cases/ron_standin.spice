* stand-in switch pairs with known resistances from A and B to IN
.param ra=10k rb=20k
.subckt sculpt_switch_pair_smallest in a b dnw vss
ra a in {ra}
rb b in {rb}
.ends
.subckt sculpt_switch_pair in a b dnw vss
ra a in {ra/10}
rb b in {rb/10}
.ends
.subckt sculpt_switch_pair_largest in a b dnw vss
ra a in {ra/100}
rb b in {rb/100}
.ends
