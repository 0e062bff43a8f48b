.subckt phorvel_rcnode node vdd vss
* 6.27 kOhm Thevenin at 0.4786*vdd. The ring's side sets the jitter, so R_p sits 10 % over the 5.7 kOhm that
* centred the bandwidth; 5.7 kOhm gave 5.04 ps at ff with doubled wire loads.
Rup vdd node {13.101k*res_scale}
Rdn node vss {12.025k*res_scale}
Cp node vss {175f*cap_scale} $ tau = 1.1 ns, so the node is back at rest within the cycle
.ends phorvel_rcnode
