.subckt phorvel_ring iband idac vprop byp out vdd vss

* BIAS
Npband iband iband vdd vdd pmos_lvt l=40n nfin=8 nf=3 $ band diode, 1:1 with its copy
Npbcopy idac iband vdd vdd pmos_lvt l=40n nfin=8 nf=3 $ band current into the sum node
Nnsum idac idac vss vss nmos_lvt l=40n nfin=8 nf=4 $ sum diode, 1/8 of a stage's sink
Nnpcopy vbp idac vss vss nmos_lvt l=40n nfin=8 nf=4 $ sum copy for the PMOS side, 1:1
Npdiode vbp vbp vdd vdd pmos_lvt l=40n nfin=8 nf=6 $ 1/8 of a stage's source

* PROPORTIONAL TRANSCONDUCTOR
Rref_up vdd vref {24k*res_scale}
Rref_dn vref vss {22.027k*res_scale}
Cref vref vss {200f*cap_scale}
Nntail tail idac vss vss nmos_lvt l=40n nfin=7 $ tail is 7/32 of the sum current, so K_p follows f
Nnfast prop vprop tail vss nmos_slvt l=40n nfin=8 nf=8 $ weak inversion at every band, so gm/I is flat
Nnrest dump vref tail vss nmos_slvt l=40n nfin=8 nf=8 $ matches the vprop side
Npprop prop prop vdd vdd pmos_lvt l=40n nfin=8 $ fast-side diode
Nppcopy idac prop vdd vdd pmos_lvt l=40n nfin=3 $ sets K_p/f, 3/8 of the fast-side current
Npdump dump dump vdd vdd pmos_lvt l=40n nfin=8 $ keeps the pair's drains alike

* RING
Nps1 src1 vbp vdd vdd pmos_lvt l=40n nfin=8 nf=48 $ 8x the PMOS-side diode
Npi1 ring2 ring1 src1 vdd pmos_lvt l=20n nfin=8 nf=70 $ stage load, about 70 GHz per mA of iband
Nni1 ring2 ring1 snk1 vss nmos_lvt l=20n nfin=8 nf=35 $ stage load, and wide so f stays linear in current
Nns1 snk1 idac vss vss nmos_lvt l=40n nfin=8 nf=32 $ 8x the sum diode
Nps2 src2 vbp vdd vdd pmos_lvt l=40n nfin=8 nf=48 $ as stage 1
Npi2 ring3 ring2 src2 vdd pmos_lvt l=20n nfin=8 nf=70 $ as stage 1
Nni2 ring3 ring2 snk2 vss nmos_lvt l=20n nfin=8 nf=35 $ as stage 1
Nns2 snk2 idac vss vss nmos_lvt l=40n nfin=8 nf=32 $ as stage 1
Nps3 src3 vbp vdd vdd pmos_lvt l=40n nfin=8 nf=48 $ as stage 1
Npi3 ring1 ring3 src3 vdd pmos_lvt l=20n nfin=8 nf=70 $ as stage 1
Nni3 ring1 ring3 snk3 vss nmos_lvt l=20n nfin=8 nf=35 $ as stage 1
Nns3 snk3 idac vss vss nmos_lvt l=40n nfin=8 nf=32 $ as stage 1

* LEVEL RESTORE
Npr1 mid ring1 vdd vdd pmos_lvt l=20n nfin=4 $ small, keeps ring1's load near the others
Nnr1 mid ring1 vss vss nmos_lvt l=20n nfin=2 $ trip near mid-rail
Npr2 out mid vdd vdd pmos_lvt l=20n nfin=8 $ 2 fF at 7 GHz
Nnr2 out mid vss vss nmos_lvt l=20n nfin=4 $ trip near mid-rail

* WIRE LOADS
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_prop prop vss {0.15f*wire_scale}
Cw_dump dump vss {0.15f*wire_scale}
Cw_src1 src1 vss {0.15f*wire_scale}
Cw_src2 src2 vss {0.15f*wire_scale}
Cw_src3 src3 vss {0.15f*wire_scale}
Cw_snk1 snk1 vss {0.15f*wire_scale}
Cw_snk2 snk2 vss {0.15f*wire_scale}
Cw_snk3 snk3 vss {0.15f*wire_scale}
Cw_ring1 ring1 vss {0.15f*wire_scale}
Cw_ring2 ring2 vss {0.15f*wire_scale}
Cw_ring3 ring3 vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
.ends phorvel_ring
