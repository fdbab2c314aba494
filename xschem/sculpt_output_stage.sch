v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/output_stage.py from the tables in sculpt/blocks/output_stage.py, edit those and not this file} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VOUT}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=PO1}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=PO2}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=QO1}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=QO2}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=CP1}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=CP2}
C {devices/iopin.sym} -200 10 0 0 {name=p8 lab=CW1}
C {devices/iopin.sym} -200 40 0 0 {name=p9 lab=CW2}
C {devices/iopin.sym} -200 70 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MRO1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MRO2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MQO1
L=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MQO2
L=1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CPO11
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CPO21
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CQO11
model=cap_mim_m3_1
W=9
L=9
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CQO21
model=cap_mim_m3_1
W=9
L=9
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=PO1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PO2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VOUT}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VOUT}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=PO2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=PO1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=VOUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VOUT}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=QO1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=PO1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=VOUT}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VOUT}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=QO2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=PO2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=VOUT}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VOUT}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l17 lab=PO1}
C {devices/lab_pin.sym} 800 30 0 1 {name=l18 lab=CP1}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l19 lab=PO2}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l20 lab=CP2}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l21 lab=QO1}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l22 lab=CW1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l23 lab=QO2}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l24 lab=CW2}
