v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/mim_arrays.py, edit the script and not this file} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=TOP}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=BOT}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
model=cap_mim_m3_1
W=2
L=2
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=BOT}
