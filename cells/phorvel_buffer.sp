.subckt phorvel_buffer in en out vdd vss

* GATE
Nnand_pa x1 in vdd vdd pmos_rvt l=20n nfin=2 $ small load on the ring output
Nnand_pb x1 en vdd vdd pmos_rvt l=20n nfin=1 $ enable only
Nnand_na x1 in nand_y vss nmos_rvt l=20n nfin=3 $ series stack, wider to balance the pull-up
Nnand_nb nand_y en vss vss nmos_rvt l=20n nfin=3 $ series stack

* DRIVER CHAIN
Ninv1_p x2 x1 vdd vdd pmos_rvt l=20n nfin=3 $ taper of about 3
Ninv1_n x2 x1 vss vss nmos_rvt l=20n nfin=3 $ taper of about 3
Ninv2_p x3 x2 vdd vdd pmos_rvt l=20n nfin=5 nf=2 $ taper of about 3
Ninv2_n x3 x2 vss vss nmos_rvt l=20n nfin=5 nf=2 $ taper of about 3
Ninv3_p out x3 vdd vdd pmos_rvt l=20n nfin=8 nf=3 $ 25 fF stub in about 20 ps
Ninv3_n out x3 vss vss nmos_rvt l=20n nfin=8 nf=3 $ 25 fF stub in about 20 ps

* WIRE LOADS
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_nand_y nand_y vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
.ends phorvel_buffer
