* pocket and deep n-well junctions in forward bias

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss

* A 10 x 10 um junction of each kind, anode first. The branch current of a source comes out
* quantized with these diode cards, so the current is read from the diode itself.
vpocket pocket 0 0
xpocket pocket 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
vsubstrate substrate 0 0
xsubstrate substrate 0 sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
vsource source 0 0
xsource source 0 sky130_fd_pr__diode_pw2nd_05v5_lvt area=100 perim=40

.control
set num_threads=1
foreach celsius -20 27 85
foreach bias 0.3 0.45 0.6
  option temp=$celsius
  alter vpocket dc=$bias
  alter vsubstrate dc=$bias
  alter vsource dc=$bias
  op
  let pocket_na = @d.xpocket.dsky130_fd_pr__model__parasitic__diode_pw2dn[id]*1e9
  let substrate_na = @d.xsubstrate.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]*1e9
  let source_na = @d.xsource.dsky130_fd_pr__diode_pw2nd_05v5_lvt[id]*1e9
  echo "temp_c = $celsius"
  echo "forward_v = $bias"
  echo "pocket_pw2dn_na = $&pocket_na"
  echo "substrate_ps2dn_na = $&substrate_na"
  echo "source_pw2nd_lvt_na = $&source_na"
end
end
.endc

.end
