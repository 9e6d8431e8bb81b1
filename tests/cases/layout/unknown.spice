* a stage netlist with a device that the layout scripts do not draw
.subckt stage in out gnd
xl1 in out gnd inductor2 w=2u
.ends stage
