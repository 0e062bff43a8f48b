.subckt phorvel_rcnode node vdd vss
Rup vdd node {10.448k*res_scale}
Rdn node vss {9.589k*res_scale}
Cp node vss {200f*cap_scale}
.ends phorvel_rcnode

.subckt phorvel_pfd ref fb en up upb dn dnb vdd vss
Nup_p up ref vdd vdd pmos_lvt l=20n nfin=3
Nup_n up ref vss vss nmos_lvt l=20n nfin=4
.ends phorvel_pfd

.subckt phorvel_sampler ref fb up dn bb psign vdd vss
Nbb_p bb fb vdd vdd pmos_lvt l=20n nfin=2
.ends phorvel_sampler
