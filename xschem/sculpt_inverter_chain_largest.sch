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
W=0.5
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
L=1
W=1.5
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
W=2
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
L=1
W=6
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN3
L=0.35
W=8
nf=4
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP3
L=1
W=24
nf=6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MN4
L=0.35
W=32
nf=16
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP4
L=1
W=96
nf=24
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=OUT2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=OUT1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=OUT1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=OUT2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=OUT3}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=OUT2}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=OUT2}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=OUT3}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=OUT}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=OUT3}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=OUT3}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=VDD}
