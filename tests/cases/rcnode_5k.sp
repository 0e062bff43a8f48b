.subckt phorvel_rcnode node vdd vss
Rup vdd node {10.448k*res_scale}
Rdn node vss {9.589k*res_scale}
Cp node vss {200f*cap_scale}
.ends phorvel_rcnode
