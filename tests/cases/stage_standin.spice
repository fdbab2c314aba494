* stand-in stage of known answers for the stage bench
* Every nfet is an ideal switch in series with a resistor, on while its gate is vt above its source. The pump and
* control capacitors are ideal at 2 fF/um2, and the control nodes are driven from their lines through 1 ohm.
* MSA can carry a backward pulse of iback from OUT into A, and OUT a decaying drain of idrift.
.param vt=0.45 rtransfer=20k rinput=10k cstray=50f kpa=1 kpb=1 kqa=1 kqb=1
.param iback=0 tback=240n wback=20n period=500n idrift=0 tdrift=100n

.model standin_switch sw vt={vt} vh=0 ron=1 roff=1e12

.subckt sky130_fd_pr__nfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 r=1g
+ iback=0
sgate d channel g s standin_switch
rchannel channel s {r}
iback s d pulse(0 {iback} {tback} 1n 1n {wback} {period})
.ends

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 r=1
rchannel d s {r}
.ends

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1 mult=1
cplates c0 c1 {2f*w*l}
.ends

.subckt sculpt_stage IN OUT A B PA PB QA QB HA HB XA XB CK1 CK2 CP1 CP2 CW1 CW2 VSS
XMNA A PB IN IN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3.5 nf=1 r={rinput}
XMNB B PA IN IN sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3.5 nf=1 r={rinput}
XMSA A GA OUT A sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3.5 nf=1 r={rtransfer} iback={iback}
XMSB B GB OUT B sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3.5
+ nf=1 r={rtransfer}
XMXPA GA XA HA HA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XMXPB GB XB HB HB sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
XCA1 A CK1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCA2 A CK1 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCB1 B CK2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCB2 B CK2 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCPA PA CP1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCPB PB CP2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCQA QA CW1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
XCQB QB CW2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1
cstray A VSS {cstray}
cstray_b B VSS {cstray}
epa drive_pa IN CP1 VSS {kpa}
epb drive_pb IN CP2 VSS {kpb}
eqa drive_qa IN CW1 VSS {kqa}
eqb drive_qb IN CW2 VSS {kqb}
rpa drive_pa PA 1
rpb drive_pb PB 1
rqa drive_qa QA 1
rqb drive_qb QB 1
bdrift OUT VSS i={idrift}*exp(-time/{tdrift})
.ends
