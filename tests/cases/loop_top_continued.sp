.subckt phorvel_pll a b c
+ d vss
Xkeep a b vss keep
Xdrop a b c
+ d vss drop
Xalso c d vss keep
.ends phorvel_pll
