.subckt leaf a b vss
Nn1 a b vss vss nmos_lvt l=20n nfin=4 $ four fins
Nn2 b a vss vss nmos_lvt l=20n nfin=2 nf=8
R1 a b {5k*res_scale}
.ends leaf
.subckt pair a b vss
Xone a b vss leaf
Xtwo b a vss leaf
C1 a vss {200f*cap_scale}
Cw_b b vss {0.15f*wire_scale}
.ends pair
