.subckt phorvel_bias en icp_up icp_dn iaux_up iaux_dn iunit vbn_casc vbp_casc vdd vss

* ENABLE
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2 $ local inverter; drives only small gates
Nenn enb en vss vss nmos_lvt l=20n nfin=2 $ other half of the enable inverter
Nden1 vbp en vdd vdd pmos_lvt l=20n nfin=2 $ small switch; holds the PMOS copies off while en is low
Nden8 vbu en vdd vdd pmos_lvt l=20n nfin=2 $ holds the unit current off
Nden2 vbn enb vss vss nmos_lvt l=20n nfin=2 $ holds the NMOS copies off
Nden3 iaux_dn en vdd vdd pmos_lvt l=20n nfin=2 $ pump aux sources off
Nden4 iaux_up enb vss vss nmos_lvt l=20n nfin=2 $ pump aux sinks off
Nden5 vbn_casc enb vss vss nmos_lvt l=20n nfin=2 $ pump cascodes off
Nden6 vbp_casc en vdd vdd pmos_lvt l=20n nfin=2 $ pump cascodes off
Nden7 ob en vdd vdd pmos_lvt l=20n nfin=2 $ drain amplifier load off, else it feeds Nden2 from vdd

* PTAT REFERENCE
* Delta-V_GS cell in weak inversion. Nm1 and Nm2 run the same current at a density ratio of 8, so
* I*R_b = n*kT/q*ln(8) with n near 1, and I_CP*R_p follows kT/q and loses the resistor spread and the supply.
* The ring's proportional pair has g_m/I = 1/(n*kT/q), so the loop gain a cycle then goes as R_p/R_b.
Nq1 na vbp sq1 vdd pmos_rvt l=60n nfin=4 nf=375 $ 4.3 uA at tt, near 3 nA a fin like every copy
Rq1 vdd sq1 {20k*res_scale} $ 86 mV of degeneration, so the PMOS pair mismatch moves I_CP less
Nqd vbp vbp sqd vdd pmos_rvt l=60n nfin=4 nf=375 $ diode of the cell, matches Nq1
Rqd vdd sqd {20k*res_scale} $ matches Rq1
Nm1 na na vss vss nmos_rvt l=60n nfin=4 nf=25 $ under 60 nA a fin, still weak inversion (n within 4 % of 1 at every corner)
Nm2 vbp na sb vss nmos_rvt l=60n nfin=4 nf=200 $ 8x Nm1
Rb sb vss {13.1k*res_scale} $ sets I_CP, so g near 0.15 at tt

* UNIT CURRENT REFERENCE, VDD/2 ACROSS R
* The band bank's unit current keeps its own law (20 uA x vdd/0.7 / res_scale), which the ring bench copies.
Ndiv nd enb vdd vdd pmos_lvt l=20n nfin=4 nf=4 $ low on-resistance, 1 mV at 1.75 uA; vhalf falls to vss while en is low
Rd1 nd vhalf {200k*res_scale}
Rd2 vhalf vss {200k*res_scale}
Nref vr vbu sref vdd pmos_rvt l=60n nfin=4 nf=250 $ pass device, 10 uA; at 2 uA its noise on iunit raised the ff jitter estimate
Rref0 vdd sref {10k*res_scale}
Rref vr vss {35k*res_scale}

* ERROR AMPLIFIER
Na1 oa vr ot vss nmos_lvt l=40n nfin=4 nf=2 $ input pair, 1 uA each
Na2 vbu vhalf ot vss nmos_lvt l=40n nfin=4 nf=2 $ matches Na1
Na3 oa oa vdd vdd pmos_lvt l=60n nfin=4 nf=2 $ mirror load
Na4 vbu oa vdd vdd pmos_lvt l=60n nfin=4 nf=2 $ matches Na3
Ntail ot vbn stail vss nmos_rvt l=60n nfin=4 nf=150 $ 2 uA copy
Rtail stail vss {50k*res_scale}
Cc vbu vdd {500f*cap_scale}

* DRAIN REGULATION OF THE NMOS REFERENCE
* The NMOS reference drain is held at vdd/2, midway between the icp_dn and icp_up pins at every corner, so
* the drain-voltage errors of the PMOS and NMOS copies cancel in the UP/DN ratio.
Nr1 ob nrd or vss nmos_lvt l=40n nfin=4 nf=2 $ input pair, 1 uA each; 0.09 % of UP/DN a sigma, but 32 fins added 0.37 % at ff and 125 C
Nr2 vbn vhalf or vss nmos_lvt l=40n nfin=4 nf=2 $ matches Nr1
Nr3 ob ob vdd vdd pmos_lvt l=60n nfin=4 nf=2 $ mirror load
Nr4 vbn ob vdd vdd pmos_lvt l=60n nfin=4 nf=2 $ matches Nr3
Nrt or vt2 srt vss nmos_rvt l=60n nfin=4 nf=50 $ 2 uA, biased from the PMOS side so it runs while vbn is low
Rrt srt vss {50k*res_scale}
Npt2 vt2 vbp spt2 vdd pmos_rvt l=60n nfin=4 nf=150 $ 2 uA copy
Rpt2 vdd spt2 {50k*res_scale}
Ndt2 vt2 vt2 sdt2 vss nmos_rvt l=60n nfin=4 nf=50 $ diode for the tail
Rdt2 sdt2 vss {50k*res_scale}
Cm2 vbn nrd {250f*cap_scale}

* START-UP
Nstp stp enb vdd vdd pmos_lvt l=20n nfin=1 $ switch for the 0.7 uA pull-up
Rstp stp st {1000k*res_scale}
Cst st vss {5f*cap_scale} $ slows the fall of st when Nstn turns on; without it a start from zero at ff stopped with 'timestep too small' at a 50 ps step
Nstn st vt2 vss vss nmos_rvt l=20n nfin=4 $ clears st once the PMOS copies conduct (vbn can rise without current); rvt so hot leakage on vt2 cannot
Nsten st enb vss vss nmos_lvt l=20n nfin=1 $ clears st while en is low
Nstart vbp st vss vss nmos_lvt l=20n nfin=4 $ pulls the PMOS gate down while the cell rests at zero current

* PMOS COPIES
* Every copy runs near 3 nA a fin with 0.1 V across its source resistor, so the ratios hold at every corner.
* The fins are three times what the currents need, for the pump's UP/DN matching.
* rvt holds the bias's supply current with en low to 4.5 uA at ss and 7.4 uA at ff, both at 125 C.
Npdn icp_dn vbp sdn vdd pmos_rvt l=60n nfin=4 nf=3000 $ icp_dn, 34 uA at tt; current-setting pair with Npnf
Rpdn vdd sdn {2.5k*res_scale}
Npun iunit vbu sun vdd pmos_rvt l=60n nfin=4 nf=500 $ iunit, 20 uA
Rpun vdd sun {5k*res_scale}
Npnf nrd vbp snf vdd pmos_rvt l=60n nfin=4 nf=750 $ feeds the NMOS reference, 10 uA
Rpnf vdd snf {10k*res_scale}
Npcb vbn_casc vbp scb vdd pmos_rvt l=60n nfin=4 nf=150 $ I_B, 2 uA
Rpcb vdd scb {50k*res_scale}
Npck gbn vbp sck vdd pmos_rvt l=60n nfin=4 nf=15 $ I_B/K, 0.2 uA
Rpck vdd sck {500k*res_scale}
Npau iaux_up vbp sau vdd pmos_rvt l=60n nfin=4 nf=150 $ 2 uA into the iaux_up diode
Rpau vdd sau {50k*res_scale}

* NMOS REFERENCE AND COPIES
Nnref nrd vbn snref vss nmos_rvt l=60n nfin=4 nf=750 $ 10 uA; current-setting pair with Nnup
Rnref snref vss {10k*res_scale}
Nnup icp_up vbn snup vss nmos_rvt l=60n nfin=4 nf=3000 $ icp_up, 34 uA at tt
Rnup snup vss {2.5k*res_scale}
Nncb vbp_casc vbn sncb vss nmos_rvt l=60n nfin=4 nf=150 $ I_B, 2 uA
Rncb sncb vss {50k*res_scale}
Nnck gbp vbn snck vss nmos_rvt l=60n nfin=4 nf=15 $ I_B/K, 0.2 uA
Rnck snck vss {500k*res_scale}
Nnad iaux_dn vbn snad vss nmos_rvt l=60n nfin=4 nf=150 $ 2 uA out of the iaux_dn diode
Rnad snad vss {50k*res_scale}

* AUX DIODES
Nadn iaux_dn iaux_dn sadn vdd pmos_lvt l=100n nfin=4 nf=30 $ half of each pump aux device at half its current
Radn vdd sadn {75k*res_scale}
Naup iaux_up iaux_up saup vss nmos_lvt l=100n nfin=4 nf=30 $ half of each pump aux device
Raup saup vss {75k*res_scale}

* CASCODE BIAS
* Low-voltage cascode bias of Section 4.3: MB4 with MB3 on its drain copies M4 at degree of saturation 2+K,
* and the MB1 diode on top sets the pump's M2 drain equal to the M4 drain. Sizes are the pump's over 20.
Nb1n vbn_casc vbn_casc xbn vss nmos_rvt l=40n nfin=2 nf=75 $ M1n at 1/20
Nb3n gbn gbn xbn vss nmos_rvt l=60n nfin=4 nf=150 $ M3n at 1/20
Nb4n xbn gbn sbn vss nmos_rvt l=60n nfin=4 nf=150 $ M4n at 1/20
Rb4n sbn vss {20k*res_scale}
Nb1p vbp_casc vbp_casc xbp vdd pmos_rvt l=40n nfin=2 nf=75 $ M1p at 1/20
Nb3p gbp gbp xbp vdd pmos_rvt l=60n nfin=4 nf=150 $ M3p at 1/20
Nb4p xbp gbp sbp vdd pmos_rvt l=60n nfin=4 nf=150 $ M4p at 1/20
Rb4p vdd sbp {20k*res_scale}

* WIRE LOADS
Cw_enb enb vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_vbu vbu vss {0.15f*wire_scale}
Cw_na na vss {0.15f*wire_scale}
Cw_sq1 sq1 vss {0.15f*wire_scale}
Cw_sqd sqd vss {0.15f*wire_scale}
Cw_sb sb vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vhalf vhalf vss {0.15f*wire_scale}
Cw_nd nd vss {0.15f*wire_scale}
Cw_vr vr vss {0.15f*wire_scale}
Cw_sref sref vss {0.15f*wire_scale}
Cw_oa oa vss {0.15f*wire_scale}
Cw_ot ot vss {0.15f*wire_scale}
Cw_stail stail vss {0.15f*wire_scale}
Cw_nrd nrd vss {0.15f*wire_scale}
Cw_ob ob vss {0.15f*wire_scale}
Cw_or or vss {0.15f*wire_scale}
Cw_srt srt vss {0.15f*wire_scale}
Cw_vt2 vt2 vss {0.15f*wire_scale}
Cw_spt2 spt2 vss {0.15f*wire_scale}
Cw_sdt2 sdt2 vss {0.15f*wire_scale}
Cw_stp stp vss {0.15f*wire_scale}
Cw_st st vss {0.15f*wire_scale}
Cw_sdn sdn vss {0.15f*wire_scale}
Cw_sun sun vss {0.15f*wire_scale}
Cw_snf snf vss {0.15f*wire_scale}
Cw_scb scb vss {0.15f*wire_scale}
Cw_sck sck vss {0.15f*wire_scale}
Cw_sau sau vss {0.15f*wire_scale}
Cw_gbn gbn vss {0.15f*wire_scale}
Cw_snref snref vss {0.15f*wire_scale}
Cw_snup snup vss {0.15f*wire_scale}
Cw_sncb sncb vss {0.15f*wire_scale}
Cw_snck snck vss {0.15f*wire_scale}
Cw_snad snad vss {0.15f*wire_scale}
Cw_gbp gbp vss {0.15f*wire_scale}
Cw_sadn sadn vss {0.15f*wire_scale}
Cw_saup saup vss {0.15f*wire_scale}
Cw_xbn xbn vss {0.15f*wire_scale}
Cw_sbn sbn vss {0.15f*wire_scale}
Cw_xbp xbp vss {0.15f*wire_scale}
Cw_sbp sbp vss {0.15f*wire_scale}
.ends phorvel_bias
