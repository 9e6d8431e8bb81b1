* a stage netlist that still holds a wire-load estimate
.subckt stage in out gnd
xrb in out gnd rppd w=1u l=8u
cw1 in gnd 5f
.ends stage
