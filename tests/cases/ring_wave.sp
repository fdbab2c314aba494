* stored wave for tests/test_clock_measure.py: a 3-stage ring of nfet 0.42/1 and pfet 1/1 on 0.9 V at tt, 27 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vdd vdd 0 0.9
.subckt inverter in out vdd
xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
.ends
x1 n1 n2 vdd inverter
x2 n2 n3 vdd inverter
x3 n3 n1 vdd inverter
cload n1 0 20f
.ic v(n1)=0 v(n2)=0.9 v(n3)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 300n 100n 0.5n uic
linearize v(n1)
wrdata ring_wave.txt v(n1)
.endc
.end
