v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/stage.py from SIZES in sculpt/blocks/stage.py, edit those and not this file} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=A}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=B}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=HA}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=HB}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=CK1}
C {devices/iopin.sym} -200 10 0 0 {name=p8 lab=CK2}
C {devices/iopin.sym} -200 40 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNA
L=1.4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNB
L=1.4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MSA
L=4.4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MSB
L=4.4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MXNA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MXNB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MXPA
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MXPB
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CA1
model=cap_mim_m3_1
W=24.84
L=24.84
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CA2
model=cap_mim_m3_1
W=24.84
L=24.84
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CB1
model=cap_mim_m3_1
W=24.84
L=24.84
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CB2
model=cap_mim_m3_1
W=24.84
L=24.84
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=IN}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=IN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=IN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=A}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=GA}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=A}
C {devices/lab_pin.sym} 220 170 0 1 {name=l13 lab=B}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=GB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 220 200 0 1 {name=l16 lab=B}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=GA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=A}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=A}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=GB}
C {devices/lab_pin.sym} 380 200 0 0 {name=l22 lab=A}
C {devices/lab_pin.sym} 420 230 0 1 {name=l23 lab=B}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=B}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=HA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=B}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=GA}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=HA}
C {devices/lab_pin.sym} 620 170 0 1 {name=l29 lab=HB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l30 lab=A}
C {devices/lab_pin.sym} 620 230 0 1 {name=l31 lab=GB}
C {devices/lab_pin.sym} 620 200 0 1 {name=l32 lab=HB}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 800 30 0 1 {name=l34 lab=CK1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l35 lab=A}
C {devices/lab_pin.sym} 900 30 0 1 {name=l36 lab=CK1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l37 lab=B}
C {devices/lab_pin.sym} 800 230 0 1 {name=l38 lab=CK2}
C {devices/lab_pin.sym} 900 170 0 1 {name=l39 lab=B}
C {devices/lab_pin.sym} 900 230 0 1 {name=l40 lab=CK2}
