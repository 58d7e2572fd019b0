* two 10u x 10u units and one 5u x 20u unit between a and b, one between a and c, a bad value
.subckt capcase a b c d
xc1 a b cap_cmim w=10u l=10u
xc2 b a cap_cmim w=10u
+ l=10u
xc3 a b cap_cmim w=5u l=20u
xc4 a c cap_cmim w=10u l=10u
xc5 a d cap_cmim w=10x l=10u
.ends capcase
