* booster plate charging from 0 V through a precharge switch on VIN

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.param width=20 cboost=30p

* SUPPLY AND GATE
vin vin 0 0.45
vgate gate 0 pulse(0.45 0 250n 1n 1n 249n 500n)

* NMOS SWITCH INTO A GROUNDED PLATE
xnmos vin gate plate_n 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=0.35
+ ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
cplate_n plate_n 0 {cboost}

* NMOS SWITCH INTO A BOOSTER PLATE WITH ITS DRIVEN PLATE SWITCHING
* The driven plate is high while the precharge gate is low, as in the booster.
vdriven driven 0 pulse(0 0.45 250n 1n 1n 249n 500n)
xnmos_boost vin gate plate_b 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=0.35
+ ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
cplate_b plate_b driven {cboost}

* PMOS PATH WITH ITS GATE AT 0 V
xpmos plate_p 0 vin vin sky130_fd_pr__pfet_01v8_lvt w={width} l=0.35
+ ad={width*0.29} as={width*0.29} pd={2*(width+0.29)} ps={2*(width+0.29)}
cplate_p plate_p 0 {cboost}

.control
set num_threads=1
option temp=-20
tran 1n 50.5u 0 2n uic

* READ EACH PLATE AT THE END OF A PRECHARGE HALF
meas tran nmos_10 find v(plate_n) at=10.249u
meas tran nmos_20 find v(plate_n) at=20.249u
meas tran nmos_40 find v(plate_n) at=40.249u
meas tran nmos_50 find v(plate_n) at=50.249u
meas tran boost_10 find v(plate_b) at=10.249u
meas tran boost_20 find v(plate_b) at=20.249u
meas tran boost_50 find v(plate_b) at=50.249u
meas tran pmos_10 find v(plate_p) at=10.249u
meas tran pmos_20 find v(plate_p) at=20.249u
meas tran pmos_50 find v(plate_p) at=50.249u

* a level that is never reached prints as -1e6 us
let nmos_100 = -1
let pmos_100 = -1
let pmos_405 = -1
meas tran nmos_100 when v(plate_n)=0.1 rise=1
meas tran pmos_100 when v(plate_p)=0.1 rise=1
meas tran pmos_405 when v(plate_p)=0.405 rise=1

let nmos_plate_mv_10us = nmos_10*1e3
let nmos_plate_mv_20us = nmos_20*1e3
let nmos_plate_mv_50us = nmos_50*1e3
let boosted_plate_mv_10us = boost_10*1e3
let boosted_plate_mv_20us = boost_20*1e3
let boosted_plate_mv_50us = boost_50*1e3
let pmos_plate_mv_10us = pmos_10*1e3
let pmos_plate_mv_20us = pmos_20*1e3
let pmos_plate_mv_50us = pmos_50*1e3
let nmos_average_na_40_50us = (nmos_50 - nmos_40)*30e-12/10e-6*1e9
let nmos_time_to_100mv_us = nmos_100*1e6
let pmos_time_to_100mv_us = pmos_100*1e6
let pmos_time_to_405mv_us = pmos_405*1e6
print nmos_plate_mv_10us nmos_plate_mv_20us nmos_plate_mv_50us
print boosted_plate_mv_10us boosted_plate_mv_20us boosted_plate_mv_50us
print pmos_plate_mv_10us pmos_plate_mv_20us pmos_plate_mv_50us
print nmos_average_na_40_50us
print nmos_time_to_100mv_us
print pmos_time_to_100mv_us pmos_time_to_405mv_us
.endc

.end
