* networks with one stub too long to draw
.param l_sup=40.9p
.param l_scale=1.5

.subckt feed a b
lfeed a b 2154.5p
.ends feed

.subckt supply a b
lsup a b {2*l_sup}
.ends supply

.subckt returns a b l_gnd=2.5p
lret a b {l_gnd*l_scale}
.ends returns
