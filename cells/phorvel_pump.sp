.subckt phorvel_pump up upb dn dnb out icp_up icp_dn iaux_up iaux_dn vbn_casc vbp_casc vdd vss
* Charge pump of "RF frequency synthesizer for implantable medical devices", Chapter 4, Figure 4.5, with the
* cascode bias of Section 4.3 (bias cell). M5 is regulated by the M1-M4 auto-cascode loop, so
* r_out ~ gm1*gm2*ro1*ro2*ro5.
* The thesis switches M5 off and holds its gate with S1. Here M5 never stops: S3 steers its current into a
* dump node at the RC node's rest voltage while the side is off, so the regulation loop and the mirror gate
* see no step, and a short pulse gets I_CP from its first picosecond. With S1, and a switch that joined the
* M5 drain to its gate while off, the mirror gate took nanoseconds to return, and 100 ps pulses gave about
* 82 % of I_CP*t at 125 C.
* Both sides dump into the same node, so it carries only their mismatch in lock.

* MISMATCH AT -40 C
* Share of I_CP that a one-sigma threshold offset (15 mV/sqrt(fins)) of each device puts into I_UP - I_DN, by
* group, from the pump bench's table at ff and -40 C, where g_m/I is highest. The devices that set the ratio have
* three times the fins their currents need, at the same current densities as one another, so the ratios hold.
*   group                                   fins a device          sigma
*   DN mirror M2n/M4n                       12000, 12000           0.42 %
*   UP mirror M2p/M4p                       12000, 12000           0.42 %
*   cascode bias Nb1-Nb4 (bias)             150, 600               0.40 %
*   icp_dn copy Npnf/Npdn (bias)            3000, 12000            0.37 %
*   icp_up copy Nnref/Nnup (bias)           3000, 12000            0.37 %
*   aux sources Na1/Na2                     240                    0.19 %
*   drain regulation Nr1-Nr4 (bias)         8                      0.18 %
*   cascode bias copies (bias)              600, 60                0.14 %
*   cascodes M1, diodes M3                  3000, 12000            0.08 %
*   aux copies and diodes (bias)            600, 120               0.04 %
*   every device, root sum of squares                              0.94 %

* DN SIDE
Nm1n icp_dn vbn_casc x2n vss nmos_rvt l=40n nfin=4 nf=750 $ cascode; rvt and 40 nm keep its diode copy in the bias saturated
Nm2n x2n gmn s2n vss nmos_rvt l=60n nfin=4 nf=3000 $ current-setting pair with M4n, 12000 fins for mismatch
R2n s2n vss {1k*res_scale}
Nm3n gmn gmn x4n vss nmos_rvt l=60n nfin=4 nf=3000 $ same W/L as M4n, degree of saturation 2+K; rvt so it stays a diode at 125 C
Nm4n x4n gmn s4n vss nmos_rvt l=60n nfin=4 nf=3000 $ current-setting pair with M2n
R4n s4n vss {1k*res_scale}
Nm5n d5n icp_dn x4n vss nmos_lvt l=20n nfin=4 nf=60 $ output; wide, because it is in triode at 0.17 V
Ns2n out dn d5n vss nmos_lvt l=20n nfin=4 nf=12 $ S2, drop under 5 mV at 0.17 V
Ns2pn out dnb d5n vdd pmos_lvt l=20n nfin=4 nf=6 $ S2, upper half of the range
Ns3n dump dnb d5n vss nmos_lvt l=20n nfin=4 nf=12 $ S3, as S2, so M5n sees the same drain while off
Ns3pn dump dn d5n vdd pmos_lvt l=20n nfin=4 nf=6 $ S3, upper half
Na1n x2n iaux_dn sa1n vdd pmos_lvt l=100n nfin=4 nf=60 $ I_CP/K into M2n; long L for r_o
Ra1n vdd sa1n {37.5k*res_scale}
Na2n gmn iaux_dn sa2n vdd pmos_lvt l=100n nfin=4 nf=60 $ I_CP/K into M3n, matched to Na1n
Ra2n vdd sa2n {37.5k*res_scale}

* UP SIDE
Nm1p icp_up vbp_casc x2p vdd pmos_rvt l=40n nfin=4 nf=750 $ cascode; rvt and 40 nm keep its diode copy in the bias saturated
Nm2p x2p gmp s2p vdd pmos_rvt l=60n nfin=4 nf=3000 $ current-setting pair with M4p, 12000 fins for mismatch
R2p vdd s2p {1k*res_scale}
Nm3p gmp gmp x4p vdd pmos_rvt l=60n nfin=4 nf=3000 $ same W/L as M4p, degree of saturation 2+K
Nm4p x4p gmp s4p vdd pmos_rvt l=60n nfin=4 nf=3000 $ current-setting pair with M2p
R4p vdd s4p {1k*res_scale}
Nm5p d5p icp_up x4p vdd pmos_lvt l=20n nfin=4 nf=60 $ output; wide, because it is in triode at 0.50 V
Ns2p out upb d5p vdd pmos_lvt l=20n nfin=4 nf=12 $ S2, drop under 5 mV at 0.50 V
Ns2np out up d5p vss nmos_lvt l=20n nfin=4 nf=6 $ S2, lower half of the range
Ns3p dump up d5p vdd pmos_lvt l=20n nfin=4 nf=12 $ S3, as S2, so M5p sees the same drain while off
Ns3np dump upb d5p vss nmos_lvt l=20n nfin=4 nf=6 $ S3, lower half
Na1p x2p iaux_up sa1p vss nmos_lvt l=100n nfin=4 nf=60 $ I_CP/K out of M2p
Ra1p sa1p vss {37.5k*res_scale}
Na2p gmp iaux_up sa2p vss nmos_lvt l=100n nfin=4 nf=60 $ I_CP/K out of M3p, matched to Na1p
Ra2p sa2p vss {37.5k*res_scale}

* DUMP NODE
* Same divider ratio as the RC node, at 3.5 times its resistance.
Rdu vdd dump {41.685k*res_scale} $ with Rdd, the RC node's ratio, so the dump node rests where the output does
Rdd dump vss {38.262k*res_scale} $ 20 kOhm Thevenin with Rdu, small against M5's output
Cdump dump vss {200f*cap_scale} $ holds the node within 15 mV over a 60 ps pulse of one side

* WIRE LOADS
Cw_dump dump vss {0.15f*wire_scale}
Cw_x2n x2n vss {0.15f*wire_scale}
Cw_s2n s2n vss {0.15f*wire_scale}
Cw_gmn gmn vss {0.15f*wire_scale}
Cw_x4n x4n vss {0.15f*wire_scale}
Cw_s4n s4n vss {0.15f*wire_scale}
Cw_d5n d5n vss {0.15f*wire_scale}
Cw_sa1n sa1n vss {0.15f*wire_scale}
Cw_sa2n sa2n vss {0.15f*wire_scale}
Cw_x2p x2p vss {0.15f*wire_scale}
Cw_s2p s2p vss {0.15f*wire_scale}
Cw_gmp gmp vss {0.15f*wire_scale}
Cw_x4p x4p vss {0.15f*wire_scale}
Cw_s4p s4p vss {0.15f*wire_scale}
Cw_d5p d5p vss {0.15f*wire_scale}
Cw_sa1p sa1p vss {0.15f*wire_scale}
Cw_sa2p sa2p vss {0.15f*wire_scale}
.ends phorvel_pump
