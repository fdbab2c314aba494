* stand-in inverter chain that pulls OUT through known resistances, switching as IN crosses half the supply
.param rup=10k rdown=20k
.subckt sculpt_inverter_chain in out vdd vss
sup vdd out vdd in pullup
sdown out vss in vss pulldown
.model pullup sw vt={vdd} vh=0 ron={rup} roff=1e12
.model pulldown sw vt={vdd} vh=0 ron={rdown} roff=1e12
.ends
