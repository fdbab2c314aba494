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
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=PA}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=PB}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=QA}
C {devices/iopin.sym} -200 10 0 0 {name=p8 lab=QB}
C {devices/iopin.sym} -200 40 0 0 {name=p9 lab=HA}
C {devices/iopin.sym} -200 70 0 0 {name=p10 lab=HB}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=XA}
C {devices/iopin.sym} -200 130 0 0 {name=p12 lab=XB}
C {devices/iopin.sym} -200 160 0 0 {name=p13 lab=CK1}
C {devices/iopin.sym} -200 190 0 0 {name=p14 lab=CK2}
C {devices/iopin.sym} -200 220 0 0 {name=p15 lab=CP1}
C {devices/iopin.sym} -200 250 0 0 {name=p16 lab=CP2}
C {devices/iopin.sym} -200 280 0 0 {name=p17 lab=CW1}
C {devices/iopin.sym} -200 310 0 0 {name=p18 lab=CW2}
C {devices/iopin.sym} -200 340 0 0 {name=p19 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNA
L=0.35
W=3.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MNB
L=0.35
W=3.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MRA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MRB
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MQA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MQB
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MSA
L=0.35
W=3.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MSB
L=0.35
W=3.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MXNA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MXNB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MXPA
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CA1
model=cap_mim_m3_1
W=24.84
L=24.84
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CA2
model=cap_mim_m3_1
W=24.84
L=24.84
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CB1
model=cap_mim_m3_1
W=24.84
L=24.84
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CB2
model=cap_mim_m3_1
W=24.84
L=24.84
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CPA1
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CPB1
model=cap_mim_m3_1
W=12
L=12
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CQA1
model=cap_mim_m3_1
W=9
L=9
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CQB1
model=cap_mim_m3_1
W=9
L=9
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=IN}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=IN}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=PA}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=IN}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=IN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=PA}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=IN}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=IN}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=PB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=PA}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=IN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=IN}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=QA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=PA}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=IN}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=IN}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l21 lab=QB}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l23 lab=IN}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l24 lab=IN}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l25 lab=A}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=GA}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l28 lab=A}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 lab=B}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=GB}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 lab=OUT}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 lab=B}
C {devices/lab_pin.sym} 20 170 0 1 {name=l33 lab=GA}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 lab=XA}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=A}
C {devices/lab_pin.sym} 20 200 0 1 {name=l36 lab=A}
C {devices/lab_pin.sym} 220 170 0 1 {name=l37 lab=GB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l38 lab=XB}
C {devices/lab_pin.sym} 220 230 0 1 {name=l39 lab=B}
C {devices/lab_pin.sym} 220 200 0 1 {name=l40 lab=B}
C {devices/lab_pin.sym} 420 170 0 1 {name=l41 lab=HA}
C {devices/lab_pin.sym} 380 200 0 0 {name=l42 lab=XA}
C {devices/lab_pin.sym} 420 230 0 1 {name=l43 lab=GA}
C {devices/lab_pin.sym} 420 200 0 1 {name=l44 lab=HA}
C {devices/lab_pin.sym} 620 170 0 1 {name=l45 lab=HB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l46 lab=XB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l47 lab=GB}
C {devices/lab_pin.sym} 620 200 0 1 {name=l48 lab=HB}
C {devices/lab_pin.sym} 800 170 0 1 {name=l49 lab=A}
C {devices/lab_pin.sym} 800 230 0 1 {name=l50 lab=CK1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l51 lab=A}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l52 lab=CK1}
C {devices/lab_pin.sym} 1200 170 0 1 {name=l53 lab=B}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l54 lab=CK2}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l55 lab=B}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l56 lab=CK2}
C {devices/lab_pin.sym} 0 370 0 1 {name=l57 lab=PA}
C {devices/lab_pin.sym} 0 430 0 1 {name=l58 lab=CP1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l59 lab=PB}
C {devices/lab_pin.sym} 200 430 0 1 {name=l60 lab=CP2}
C {devices/lab_pin.sym} 400 370 0 1 {name=l61 lab=QA}
C {devices/lab_pin.sym} 400 430 0 1 {name=l62 lab=CW1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l63 lab=QB}
C {devices/lab_pin.sym} 600 430 0 1 {name=l64 lab=CW2}
