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
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p4 lab=TOP}
C {devices/lab_pin.sym} 0 30 0 0 {name=p5 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C2
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -30 0 0 {name=p6 lab=TOP}
C {devices/lab_pin.sym} 100 30 0 0 {name=p7 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C3
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -30 0 0 {name=p8 lab=TOP}
C {devices/lab_pin.sym} 200 30 0 0 {name=p9 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p10 lab=TOP}
C {devices/lab_pin.sym} 300 30 0 0 {name=p11 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C5
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -30 0 0 {name=p12 lab=TOP}
C {devices/lab_pin.sym} 400 30 0 0 {name=p13 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C6
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -30 0 0 {name=p14 lab=TOP}
C {devices/lab_pin.sym} 500 30 0 0 {name=p15 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C7
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p16 lab=TOP}
C {devices/lab_pin.sym} 600 30 0 0 {name=p17 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C8
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -30 0 0 {name=p18 lab=TOP}
C {devices/lab_pin.sym} 700 30 0 0 {name=p19 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C9
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -30 0 0 {name=p20 lab=TOP}
C {devices/lab_pin.sym} 800 30 0 0 {name=p21 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C10
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p22 lab=TOP}
C {devices/lab_pin.sym} 900 30 0 0 {name=p23 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C11
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=p24 lab=TOP}
C {devices/lab_pin.sym} 1000 30 0 0 {name=p25 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C12
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=p26 lab=TOP}
C {devices/lab_pin.sym} 1100 30 0 0 {name=p27 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C13
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=p28 lab=TOP}
C {devices/lab_pin.sym} 1200 30 0 0 {name=p29 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=C14
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=p30 lab=TOP}
C {devices/lab_pin.sym} 1300 30 0 0 {name=p31 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=C15
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=p32 lab=TOP}
C {devices/lab_pin.sym} 1400 30 0 0 {name=p33 lab=BOT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C16
W=30.0
L=30.0
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=p34 lab=TOP}
C {devices/lab_pin.sym} 1500 30 0 0 {name=p35 lab=BOT}
