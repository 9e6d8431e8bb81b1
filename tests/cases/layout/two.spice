* two subcircuits in one cell file
.subckt one a b
xr a b a rppd w=1u l=2u
.ends one
.subckt two a b
xr a b a rppd w=1u l=2u
.ends two
