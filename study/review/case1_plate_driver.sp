* plate driver edges on VIN into one booster phase

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.param width=1000 ratio=4 finger=5
.param cboost=30p cwell=0.84p cclock=2p
.model booster_switch sw vt=0.5 vh=0.1 ron=200 roff=1e12

* width sets the PMOS and the NMOS is ratio times wider (4 in the ring)
.subckt plate_inverter in out vdd vss width=1000 ratio=4 finger=5
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={finger} l=0.35 ad={finger*0.29} as={finger*0.29}
+ pd={2*(finger+0.29)} ps={2*(finger+0.29)} mult={width/finger} m={width/finger}
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={finger} l=0.35 ad={finger*0.29} as={finger*0.29}
+ pd={2*(finger+0.29)} ps={2*(finger+0.29)} mult={ratio*width/finger} m={ratio*width/finger}
.ends

* Cb precharged from VIN, stacked on the plate and tied to the clock line, with ideal switches
.subckt booster_phase plate clock vin phase other cboost=30p cwell=0.84p cclock=2p
cb plate top {cboost}
cnw plate 0 {cwell}
sprecharge vin top other 0 booster_switch
sup top clock phase 0 booster_switch
sdown clock 0 other 0 booster_switch
cl clock 0 {cclock}
.ends

* SUPPLY AND PHASES
vin vin 0 0.45
vphase phase 0 pulse(0 1 250n 1n 1n 249n 500n)
vother other 0 pulse(1 0 250n 1n 1n 249n 500n)

* IDEAL INPUT EDGE
vstep step 0 pulse(0.45 0 250n 1n 1n 249n 500n)
xdrive step plate vin 0 plate_inverter width={width} ratio={ratio} finger={finger}
xbooster plate clock vin phase other booster_phase cboost={cboost} cwell={cwell} cclock={cclock}

* INPUT FROM A FANOUT-4 PREDECESSOR
* The predecessor keeps the ring's 4 to 1 ratio because its NMOS makes the plate's rising edge.
* The switches of this copy follow the final inverter input, so the plate starts with the phase.
vpre pre 0 pulse(0 0.45 250n 1n 1n 249n 500n)
xpredecessor pre mid vin 0 plate_inverter width={width*(1+ratio)/20} ratio=4 finger={finger}
xdrive4 mid plate4 vin 0 plate_inverter width={width} ratio={ratio} finger={finger}
bphase4 phase4 0 v=0.5+0.5*tanh(100*(0.225-v(mid)))
bother4 other4 0 v=0.5-0.5*tanh(100*(0.225-v(mid)))
xbooster4 plate4 clock4 vin phase4 other4 booster_phase cboost={cboost} cwell={cwell} cclock={cclock}

.control
set num_threads=1
foreach share 0.25 1 4
foreach size 250 500 1000 2000 4000 8000 16000 32000
  alterparam width=$size
  alterparam ratio=$share
  reset
  option temp=-20
  tran 0.1n 2.5u 0 0.1n

  let plate_up_90 = -1
  let plate_down_10 = -1
  let plate4_up_90 = -1
  meas tran plate_up_10 when v(plate)=0.045 rise=1 from=1.75u to=2.0u
  meas tran plate_up_90 when v(plate)=0.405 rise=1 from=1.75u to=2.0u
  meas tran plate_down_90 when v(plate)=0.405 fall=1 from=2.0u to=2.25u
  meas tran plate_down_10 when v(plate)=0.045 fall=1 from=2.0u to=2.25u
  meas tran clock_top max v(clock) from=1.75u to=2.0u
  let clock_10 = 0.1*clock_top
  let clock_90 = 0.9*clock_top
  meas tran clock_up_10 when v(clock)=clock_10 rise=1 from=1.75u
  meas tran clock_up_90 when v(clock)=clock_90 rise=1 from=1.75u
  meas tran plate_rest find v(plate) at=2.249u
  meas tran plate_gate_charge integ i(vstep) from=1.75u to=2.0u

  meas tran plate4_up_10 when v(plate4)=0.045 rise=1 from=1.75u to=2.0u
  meas tran plate4_up_90 when v(plate4)=0.405 rise=1 from=1.75u to=2.0u
  meas tran plate4_rest find v(plate4) at=2.249u

  * a rise or fall that never crosses its level prints as a negative time
  let rise_plate_ns = (plate_up_90 - plate_up_10)*1e9
  let fall_plate_ns = (plate_down_10 - plate_down_90)*1e9
  let rise_clock_ns = (clock_up_90 - clock_up_10)*1e9
  let clock_top_v = clock_top
  let plate_rest_mv = plate_rest*1e3
  let gate_charge_pc = abs(plate_gate_charge)*1e12
  let rise_plate_fo4_ns = (plate4_up_90 - plate4_up_10)*1e9
  let plate_rest_fo4_mv = plate4_rest*1e3
  echo "ratio = $share"
  echo "width_um = $size"
  echo "rise_plate_ns = $&rise_plate_ns"
  echo "fall_plate_ns = $&fall_plate_ns"
  echo "rise_clock_ns = $&rise_clock_ns"
  echo "clock_top_v = $&clock_top_v"
  echo "plate_rest_mv = $&plate_rest_mv"
  echo "gate_charge_pc = $&gate_charge_pc"
  echo "rise_plate_fo4_ns = $&rise_plate_fo4_ns"
  echo "plate_rest_fo4_mv = $&plate_rest_fo4_mv"
end
end
.endc

.end
