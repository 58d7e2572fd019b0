* the schematic whose port order the merged extraction takes
.subckt cell in out vdda vss
xn out bias vss vss sg13_hv_nmos w=1u l=2u ng=2
.ends cell
