* modified pelliconi stage, charge through the transfer switches at the clock edges

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

.param edge=12.5n period=500n vphi=0.9 level=0.9 gain=0.8
.param ramp={edge/0.8}

.subckt lvtn d g s b w=5
x1 d g s b sky130_fd_pr__nfet_01v8_lvt w={w} l=0.35 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt lvtp d g s b w=1
x1 d g s b sky130_fd_pr__pfet_01v8_lvt w={w} l=0.35 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* Zero-volt sources sit in the IN and OUT terminals of the switches, so body diode current is counted too.
.subckt pump_stage in out a b ha hb ck1 ck2
xmna a b ina in lvtn w=5
xmnb b a inb in lvtn w=5
vna in ina 0
vnb in inb 0
xmsa a ga outa a lvtn w=5
xmsb b gb outb b lvtn w=5
vsa outa out 0
vsb outb out 0
xmxna ga b a a lvtn w=1
xmxnb gb a b b lvtn w=1
xmxpa ga b ha ha lvtp w=1
xmxpb gb a hb hb lvtp w=1
ca a ck1 2.5p
cb b ck2 2.5p
.ends

* CLOCKS
* The ramp is the 0 to 100 % time, so the 10 to 90 % edge equals edge.
vphi phi 0 {vphi}
vck1 ck1 0 pulse(0 {vphi} 0 {ramp} {ramp} {period/2-ramp} {period})
eck2 ck2 0 phi ck1 1

* STAGE WITH IDEAL HIGH RAILS
vin in 0 {level}
vout out 0 {level+gain}
eha ha out ck1 0 1
ehb hb out ck2 0 1
xstage in out a b ha hb ck1 ck2 pump_stage

* STAGE DRIVING A REAL NEXT STAGE
vin2 in2 0 {level}
vout2 out2 0 {level+gain}
vnext next 0 {level+2*gain}
eha2 ha2 next ck1 0 1
ehb2 hb2 next ck2 0 1
xfirst in2 out2 a2 b2 anext bnext ck1 ck2 pump_stage
xsecond out2 next anext bnext ha2 hb2 ck1 ck2 pump_stage

.control
set num_threads=1
foreach load 0.9 0.8
foreach slope 1n 12.5n
  alterparam gain=$load
  alterparam edge=$slope
  reset
  option temp=-20

  * A 0.1 ns step limit stops at a pulse corner with 1 ns edges, and 0.05 ns does with 12.5 ns edges.
  let ramp_now = $slope
  if ramp_now < 5n
    set step = 0.05n
  else
    set step = 0.1n
  end
  tran 0.05n 10u 0 $step

  let transfer = i(v.xstage.vsa) + i(v.xstage.vsb)
  let transfer_a = i(v.xstage.vsa)
  let transfer_b = i(v.xstage.vsb)
  let forward = (transfer_a + abs(transfer_a))/2 + (transfer_b + abs(transfer_b))/2
  let backward = (abs(transfer_a) - transfer_a)/2 + (abs(transfer_b) - transfer_b)/2
  let input = i(v.xstage.vna) + i(v.xstage.vnb)
  let input_a = i(v.xstage.vna)
  let input_b = i(v.xstage.vnb)
  let input_back = (abs(input_a) - input_a)/2 + (abs(input_b) - input_b)/2
  meas tran q_forward integ forward from=9.5u to=10u
  meas tran q_backward integ backward from=9.5u to=10u
  meas tran q_net integ transfer from=9.5u to=10u
  meas tran q_net_before integ transfer from=9u to=9.5u
  meas tran q_input integ input from=9.5u to=10u
  meas tran q_input_back integ input_back from=9.5u to=10u
  let pocket_a = v(a) - v(out)
  let pocket_b = v(b) - v(out)
  meas tran pocket_a_max max pocket_a from=9.5u to=10u
  meas tran pocket_b_max max pocket_b from=9.5u to=10u

  let transfer2_a = i(v.xfirst.vsa)
  let transfer2_b = i(v.xfirst.vsb)
  let transfer2 = transfer2_a + transfer2_b
  let backward2 = (abs(transfer2_a) - transfer2_a)/2 + (abs(transfer2_b) - transfer2_b)/2
  meas tran q2_backward integ backward2 from=9.5u to=10u
  meas tran q2_net integ transfer2 from=9.5u to=10u

  let edge_ns = $slope*1e9
  let gain_v = $load
  let forward_pc = q_forward*1e12
  let reverse_pc = q_backward*1e12
  let net_pc = q_net*1e12
  let net_previous_pc = q_net_before*1e12
  let input_pc = q_input*1e12
  let input_reverse_pc = q_input_back*1e12
  let reverse_next_stage_pc = q2_backward*1e12
  let pocket_forward_mv = max(pocket_a_max, pocket_b_max)*1e3
  let net_next_stage_pc = q2_net*1e12
  echo "gain_v = $&gain_v"
  echo "edge_ns = $&edge_ns"
  echo "forward_pc = $&forward_pc"
  echo "reverse_pc = $&reverse_pc"
  echo "net_pc = $&net_pc"
  echo "net_previous_pc = $&net_previous_pc"
  echo "input_pc = $&input_pc"
  echo "input_reverse_pc = $&input_reverse_pc"
  echo "reverse_next_stage_pc = $&reverse_next_stage_pc"
  echo "net_next_stage_pc = $&net_next_stage_pc"
  echo "pocket_forward_mv = $&pocket_forward_mv"
end
end
.endc

.end
