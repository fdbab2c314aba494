* stand-in MIM arrays with known capacitances from TOP to BOT, BOT to VSS and TOP to VSS
.param cplates=1p cbottom=10f ctop=3f
.subckt sculpt_mim_array_smallest top bot vss
cplates top bot {cplates/100}
cbottom bot vss {cbottom/100}
ctop top vss {ctop/100}
.ends
.subckt sculpt_mim_array top bot vss
cplates top bot {cplates}
cbottom bot vss {cbottom}
ctop top vss {ctop}
.ends
.subckt sculpt_mim_array_largest top bot vss
cplates top bot {cplates*10}
cbottom bot vss {cbottom*10}
ctop top vss {ctop*10}
.ends
