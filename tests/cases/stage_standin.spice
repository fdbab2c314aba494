* stand-in stage of known answers for the stage bench
* A and B are driven to IN plus swing times their clock through 1 ohm, every switch is a resistor
* from drain to source, and the pump capacitor is ideal at 2 fF/um2.
.param swing=1 rtransfer=100k rinput=100k cstray=50f idrift=0 tdrift=100n

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 r=1g
rchannel d s {r}
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rchannel d s 1g
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1 mult=1
cplates c0 c1 {2f*w*l}
.ends

.subckt sculpt_stage IN OUT A B HA HB CK1 CK2 VSS
XMNA A B IN IN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 r={rinput}
XMNB B A IN IN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 r={rinput}
XMSA A GA OUT A sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 r={rtransfer}
XMSB OUT GB B B sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1
+ nf=1 r={rtransfer}
XMXNA GA B A A sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1
XMXNB GB A B B sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 nf=1
XMXPA GA B HA HA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XMXPB GB A HB HB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XCA1 A CK1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCA2 A CK1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCB1 B CK2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCB2 B CK2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
cstray A VSS {cstray}
edrive_a drive_a IN CK1 VSS {swing}
edrive_b drive_b IN CK2 VSS {swing}
rdrive_a drive_a A 1
rdrive_b drive_b B 1
bdrift OUT VSS i={idrift}*exp(-time/{tdrift})
.ends
