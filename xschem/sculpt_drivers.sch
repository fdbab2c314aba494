v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/drivers.py from the device table in sculpt/blocks/drivers.py, edit those and not this file} -200 -280 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VIN}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=VB}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=DET}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=K1}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=K2}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=P1}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=P2}
C {devices/iopin.sym} -200 10 0 0 {name=p8 lab=W1}
C {devices/iopin.sym} -200 40 0 0 {name=p9 lab=W2}
C {devices/iopin.sym} -200 70 0 0 {name=p10 lab=CK1}
C {devices/iopin.sym} -200 100 0 0 {name=p11 lab=CK2}
C {devices/iopin.sym} -200 130 0 0 {name=p12 lab=CP1}
C {devices/iopin.sym} -200 160 0 0 {name=p13 lab=CP2}
C {devices/iopin.sym} -200 190 0 0 {name=p14 lab=CW1}
C {devices/iopin.sym} -200 220 0 0 {name=p15 lab=CW2}
C {devices/iopin.sym} -200 250 0 0 {name=p16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=HI1N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=HI1P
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
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=HH1
L=1
W=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=HH2
L=1
W=10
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=HH3
L=1
W=10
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=HC1
model=cap_mim_m3_1
W=15.81
L=15.81
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=U1
L=0.35
W=9
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=KC11
model=cap_mim_m3_1
W=11.18
L=11.18
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=GR1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=GH1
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=GC11
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=KI1N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=KI1P
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=KN1NA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=KN1NB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=KN1PB
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=KN1PA
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=KB11N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=KB11P
L=0.5
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=KB12N
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=KB12P
L=0.5
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=DN1NA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=DN1NB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=DN1PB
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=DN1PA
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=DB11N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=DB11P
L=0.5
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=DB12N
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=DB12P
L=0.5
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=DD1
L=0.35
W=8
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 600 0 0 {name=U2
L=0.35
W=9
nf=2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=KC21
model=cap_mim_m3_1
W=11.18
L=11.18
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=GR2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=GH2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=GC21
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=KI2N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=KI2P
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=KN2NA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 800 0 0 {name=KN2NB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 800 0 0 {name=KN2PB
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=KN2PA
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1000 0 0 {name=KB21N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=KB21P
L=0.5
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=KB22N
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=KB22P
L=0.5
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=DN2NA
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=DN2NB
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1000 0 0 {name=DN2PB
L=0.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=DN2PA
L=0.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=DB21N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=DB21P
L=0.5
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=DB22N
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=DB22P
L=0.5
W=3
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=DD2
L=0.35
W=8
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=CP11N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=CP11P
L=0.5
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=CP12N
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1400 0 0 {name=CP12P
L=0.5
W=4.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=CP21N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1400 0 0 {name=CP21P
L=0.5
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=CP22N
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1400 0 0 {name=CP22P
L=0.5
W=4.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=CW11N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1400 0 0 {name=CW11P
L=0.5
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=CW12N
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=CW12P
L=0.5
W=4.5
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=CW21N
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1600 0 0 {name=CW21P
L=0.5
W=1.68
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1600 0 0 {name=CW22N
L=0.35
W=1.5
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1600 0 0 {name=CW22P
L=0.5
W=4.5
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=k_detb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=DET}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=VB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=DET}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=k_detb}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=VB}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=VB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=k_detb}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=k_vl}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=VB}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=VB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=k_detb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l15 lab=k_vl}
C {devices/lab_pin.sym} 620 0 0 1 {name=l16 lab=VB}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=VB}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=k_detb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l19 lab=k_vl}
C {devices/lab_pin.sym} 820 0 0 1 {name=l20 lab=VB}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l21 lab=k_vl}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 lab=u_g1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l25 lab=CK1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l26 lab=CK1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l27 lab=u_g1}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l28 lab=k_kick1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l29 lab=u_g1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l30 lab=u_h1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l31 lab=VIN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 220 170 0 1 {name=l33 lab=u_h1}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=u_h2}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 lab=VIN}
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 400 170 0 1 {name=l37 lab=u_h1}
C {devices/lab_pin.sym} 400 230 0 1 {name=l38 lab=CP2}
C {devices/lab_pin.sym} 620 170 0 1 {name=l39 lab=k_kb1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l40 lab=K1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 820 170 0 1 {name=l43 lab=k_vl}
C {devices/lab_pin.sym} 780 200 0 0 {name=l44 lab=K1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l45 lab=k_kb1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l46 lab=VB}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l47 lab=k_kn1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l48 lab=k_kb1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l51 lab=k_kn1}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l52 lab=k_down1}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l55 lab=k_vl}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l56 lab=k_down1}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l57 lab=k_kn1_m}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l58 lab=VB}
C {devices/lab_pin.sym} 20 370 0 1 {name=l59 lab=k_kn1_m}
C {devices/lab_pin.sym} -20 400 0 0 {name=l60 lab=k_kb1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l61 lab=k_kn1}
C {devices/lab_pin.sym} 20 400 0 1 {name=l62 lab=VB}
C {devices/lab_pin.sym} 220 370 0 1 {name=l63 lab=k_kb1_1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l64 lab=k_kn1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 220 400 0 1 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 420 370 0 1 {name=l67 lab=k_vl}
C {devices/lab_pin.sym} 380 400 0 0 {name=l68 lab=k_kn1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l69 lab=k_kb1_1}
C {devices/lab_pin.sym} 420 400 0 1 {name=l70 lab=VB}
C {devices/lab_pin.sym} 620 370 0 1 {name=l71 lab=k_kick1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l72 lab=k_kb1_1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 820 370 0 1 {name=l75 lab=k_vl}
C {devices/lab_pin.sym} 780 400 0 0 {name=l76 lab=k_kb1_1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l77 lab=k_kick1}
C {devices/lab_pin.sym} 820 400 0 1 {name=l78 lab=VB}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l79 lab=k_dn1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l80 lab=K1}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l83 lab=k_dn1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l84 lab=k_kick1}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l87 lab=k_vl}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l88 lab=k_kick1}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l89 lab=k_dn1_m}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l90 lab=VB}
C {devices/lab_pin.sym} 20 570 0 1 {name=l91 lab=k_dn1_m}
C {devices/lab_pin.sym} -20 600 0 0 {name=l92 lab=K1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l93 lab=k_dn1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l94 lab=VB}
C {devices/lab_pin.sym} 220 570 0 1 {name=l95 lab=k_db1_1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l96 lab=k_dn1}
C {devices/lab_pin.sym} 220 630 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 220 600 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 420 570 0 1 {name=l99 lab=k_vl}
C {devices/lab_pin.sym} 380 600 0 0 {name=l100 lab=k_dn1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l101 lab=k_db1_1}
C {devices/lab_pin.sym} 420 600 0 1 {name=l102 lab=VB}
C {devices/lab_pin.sym} 620 570 0 1 {name=l103 lab=k_down1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l104 lab=k_db1_1}
C {devices/lab_pin.sym} 620 630 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 820 570 0 1 {name=l107 lab=k_vl}
C {devices/lab_pin.sym} 780 600 0 0 {name=l108 lab=k_db1_1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l109 lab=k_down1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l110 lab=VB}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l111 lab=CK1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l112 lab=k_down1}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l115 lab=VIN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l116 lab=u_g2}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l117 lab=CK2}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l118 lab=CK2}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l119 lab=u_g2}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l120 lab=k_kick2}
C {devices/lab_pin.sym} 20 770 0 1 {name=l121 lab=u_g2}
C {devices/lab_pin.sym} -20 800 0 0 {name=l122 lab=u_h2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l123 lab=VIN}
C {devices/lab_pin.sym} 20 800 0 1 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 220 770 0 1 {name=l125 lab=u_h2}
C {devices/lab_pin.sym} 180 800 0 0 {name=l126 lab=u_h1}
C {devices/lab_pin.sym} 220 830 0 1 {name=l127 lab=VIN}
C {devices/lab_pin.sym} 220 800 0 1 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 400 770 0 1 {name=l129 lab=u_h2}
C {devices/lab_pin.sym} 400 830 0 1 {name=l130 lab=CP1}
C {devices/lab_pin.sym} 620 770 0 1 {name=l131 lab=k_kb2}
C {devices/lab_pin.sym} 580 800 0 0 {name=l132 lab=K2}
C {devices/lab_pin.sym} 620 830 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 820 770 0 1 {name=l135 lab=k_vl}
C {devices/lab_pin.sym} 780 800 0 0 {name=l136 lab=K2}
C {devices/lab_pin.sym} 820 830 0 1 {name=l137 lab=k_kb2}
C {devices/lab_pin.sym} 820 800 0 1 {name=l138 lab=VB}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l139 lab=k_kn2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l140 lab=k_kb2}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l141 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l143 lab=k_kn2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l144 lab=k_down2}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l147 lab=k_vl}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l148 lab=k_down2}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l149 lab=k_kn2_m}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l150 lab=VB}
C {devices/lab_pin.sym} 20 970 0 1 {name=l151 lab=k_kn2_m}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l152 lab=k_kb2}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l153 lab=k_kn2}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l154 lab=VB}
C {devices/lab_pin.sym} 220 970 0 1 {name=l155 lab=k_kb2_1}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l156 lab=k_kn2}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 420 970 0 1 {name=l159 lab=k_vl}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l160 lab=k_kn2}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l161 lab=k_kb2_1}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l162 lab=VB}
C {devices/lab_pin.sym} 620 970 0 1 {name=l163 lab=k_kick2}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l164 lab=k_kb2_1}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 820 970 0 1 {name=l167 lab=k_vl}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l168 lab=k_kb2_1}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l169 lab=k_kick2}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l170 lab=VB}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l171 lab=k_dn2}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l172 lab=K2}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l175 lab=k_dn2}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l176 lab=k_kick2}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l178 lab=VSS}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l179 lab=k_vl}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l180 lab=k_kick2}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l181 lab=k_dn2_m}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l182 lab=VB}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l183 lab=k_dn2_m}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l184 lab=K2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l185 lab=k_dn2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l186 lab=VB}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l187 lab=k_db2_1}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l188 lab=k_dn2}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l191 lab=k_vl}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l192 lab=k_dn2}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l193 lab=k_db2_1}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l194 lab=VB}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l195 lab=k_down2}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l196 lab=k_db2_1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l199 lab=k_vl}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l200 lab=k_db2_1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l201 lab=k_down2}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l202 lab=VB}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l203 lab=CK2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l204 lab=k_down2}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l207 lab=k_cp1_1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l208 lab=P1}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l211 lab=k_vl}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l212 lab=P1}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l213 lab=k_cp1_1}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l214 lab=VB}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l215 lab=CP1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l216 lab=k_cp1_1}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 220 1370 0 1 {name=l219 lab=k_vl}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l220 lab=k_cp1_1}
C {devices/lab_pin.sym} 220 1430 0 1 {name=l221 lab=CP1}
C {devices/lab_pin.sym} 220 1400 0 1 {name=l222 lab=VB}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l223 lab=k_cp2_1}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l224 lab=P2}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 620 1370 0 1 {name=l227 lab=k_vl}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l228 lab=P2}
C {devices/lab_pin.sym} 620 1430 0 1 {name=l229 lab=k_cp2_1}
C {devices/lab_pin.sym} 620 1400 0 1 {name=l230 lab=VB}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l231 lab=CP2}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l232 lab=k_cp2_1}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l233 lab=VSS}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l234 lab=VSS}
C {devices/lab_pin.sym} 1020 1370 0 1 {name=l235 lab=k_vl}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l236 lab=k_cp2_1}
C {devices/lab_pin.sym} 1020 1430 0 1 {name=l237 lab=CP2}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l238 lab=VB}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l239 lab=k_cw1_1}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l240 lab=W1}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l243 lab=k_vl}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l244 lab=W1}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l245 lab=k_cw1_1}
C {devices/lab_pin.sym} 1420 1400 0 1 {name=l246 lab=VB}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l247 lab=CW1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l248 lab=k_cw1_1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l249 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l250 lab=VSS}
C {devices/lab_pin.sym} 220 1570 0 1 {name=l251 lab=k_vl}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l252 lab=k_cw1_1}
C {devices/lab_pin.sym} 220 1630 0 1 {name=l253 lab=CW1}
C {devices/lab_pin.sym} 220 1600 0 1 {name=l254 lab=VB}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l255 lab=k_cw2_1}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l256 lab=W2}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l259 lab=k_vl}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l260 lab=W2}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l261 lab=k_cw2_1}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l262 lab=VB}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l263 lab=CW2}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l264 lab=k_cw2_1}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 1020 1570 0 1 {name=l267 lab=k_vl}
C {devices/lab_pin.sym} 980 1600 0 0 {name=l268 lab=k_cw2_1}
C {devices/lab_pin.sym} 1020 1630 0 1 {name=l269 lab=CW2}
C {devices/lab_pin.sym} 1020 1600 0 1 {name=l270 lab=VB}
