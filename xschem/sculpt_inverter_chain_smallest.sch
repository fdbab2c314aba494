v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/inverter_chains.py, edit the script and not this file} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1
L=0.35
W=0.42
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP1
L=0.35
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN2
L=0.35
W=0.84
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP2
L=0.35
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUT1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=OUT1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=OUT}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=OUT1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=OUT1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
