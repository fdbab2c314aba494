v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/switch_pairs.py, edit the script and not this file} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=A}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=B}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=DNW}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNA
L=0.35
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNB
L=0.35
W=40
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=IN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=IN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=IN}
