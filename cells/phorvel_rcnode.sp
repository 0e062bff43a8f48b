.subckt phorvel_rcnode node vdd vss
* 5.7 kOhm Thevenin at 0.4786*vdd. 5 kOhm left the loop's bandwidth at 2.9 MHz at ss once the pump's
* charge per short pulse came down to I_CP*t; 5.7 kOhm centres ss and ff in the 3 to 10 MHz range.
Rup vdd node {11.910k*res_scale}
Rdn node vss {10.932k*res_scale}
Cp node vss {175f*cap_scale} $ tau = 1.0 ns, so the node is back at rest within the cycle
.ends phorvel_rcnode
