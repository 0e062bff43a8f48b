.subckt phorvel_pfd ref fb en up upb dn dnb vdd vss

* UP FLOP
* ua is armed while ref is low and cleared by rst, so a ref edge that comes during the reset, or before ref
* has been low again, is ignored. The ref switch sits next to ua so that no charge is shared into ua when
* rst falls while ref is high.
Nua_rst ua_x rst vdd vdd pmos_rvt l=20n nfin=1 $ arms ua during the low half of ref
Nua_ref ua ref ua_x vdd pmos_rvt l=20n nfin=1 $ rvt, ua stays low through a 2 ns high half at 125 C
Nua_clr ua rst vss vss nmos_lvt l=20n nfin=2 $ clears ua before rstb pulls upn up
Nupn_rst upn rstb vdd vdd pmos_rvt l=20n nfin=4 $ 4 against 5 on dnn, so up and dn fall together
Nupn_ref upn ref upn_x vss nmos_lvt l=20n nfin=3 $ same input load as fb
Nupn_arm upn_x ua vss vss nmos_lvt l=20n nfin=4 $ sets the ref-to-up delay with the keeper
Nupn_keep upn up vdd vdd pmos_sram l=100n nfin=1 $ weak, completes the reset and holds upn high

* DN FLOP
Nda_rst da_x rst vdd vdd pmos_rvt l=20n nfin=1 $ as ua
Nda_fb da fb da_x vdd pmos_rvt l=20n nfin=1 $ as ua
Nda_clr da rst vss vss nmos_lvt l=20n nfin=2 $ as ua
Ndnn_rst dnn rstb vdd vdd pmos_rvt l=20n nfin=5 $ dnn carries the larger dn driver
Ndnn_fb dnn fb dnn_x vss nmos_lvt l=20n nfin=3 $ same input load as ref
Ndnn_arm dnn_x da vss vss nmos_lvt l=20n nfin=4 $ as upn
Ndnn_keep dnn dn vdd vdd pmos_sram l=100n nfin=1 $ as upn

* RESET
* rst is high while up and dn are both high, and while en is low. The reset gate and the inverter are weak
* on purpose, so the later output stays high for about 42 ps at tt (31 ps at ff, up to 61 ps at ss) and
* there is no dead zone. The keepers finish pulling upn and dnn up once rst has dropped again.
Nrst_pu rst_x upn vdd vdd pmos_rvt l=20n nfin=1 $ weak, sets the reset delay
Nrst_pd rst dnn rst_x vdd pmos_rvt l=20n nfin=1 $ weak, sets the reset delay
Nrst_pen rst en vdd vdd pmos_rvt l=20n nfin=1 $ holds the reset while en is low
Nrst_nu rst upn rst_y vss nmos_rvt l=20n nfin=1 $ ends the reset
Nrst_nd rst dnn rst_y vss nmos_rvt l=20n nfin=1 $ ends the reset
Nrst_nen rst_y en vss vss nmos_rvt l=20n nfin=2 $ in series with either of the two above
Nrstb_p rstb rst vdd vdd pmos_rvt l=20n nfin=2 $ turns both pull-ups off
Nrstb_n rstb rst vss vss nmos_rvt l=20n nfin=1 $ weak, sets the reset delay

* OUTPUT DRIVERS
* The pump loads dn and upb with about twice the gate area of up and dnb, so the two sides are sized
* apart. The sizes were chosen in simulation with the pump's switches as load, for equal ref-to-up and
* fb-to-dn delays at tt, ss and ff.
Nup_p up upn vdd vdd pmos_lvt l=20n nfin=3 $ 27 pump fins and the upb driver
Nup_n up upn vss vss nmos_lvt l=20n nfin=4 $ 27 pump fins and the upb driver
Nupb_p upb up vdd vdd pmos_lvt l=20n nfin=8 $ 54 pump fins
Nupb_n upb up vss vss nmos_lvt l=20n nfin=5 $ 54 pump fins
Ndn_p dn dnn vdd vdd pmos_lvt l=20n nfin=4 $ 56 pump fins and the dnb driver
Ndn_n dn dnn vss vss nmos_lvt l=20n nfin=5 $ 56 pump fins and the dnb driver
Ndnb_p dnb dn vdd vdd pmos_lvt l=20n nfin=4 $ 28 pump fins
Ndnb_n dnb dn vss vss nmos_lvt l=20n nfin=3 $ 28 pump fins

* WIRE LOADS
Cw_ua ua vss {0.15f*wire_scale}
Cw_ua_x ua_x vss {0.15f*wire_scale}
Cw_upn upn vss {0.15f*wire_scale}
Cw_upn_x upn_x vss {0.15f*wire_scale}
Cw_da da vss {0.15f*wire_scale}
Cw_da_x da_x vss {0.15f*wire_scale}
Cw_dnn dnn vss {0.15f*wire_scale}
Cw_dnn_x dnn_x vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_rst_x rst_x vss {0.15f*wire_scale}
Cw_rst_y rst_y vss {0.15f*wire_scale}
Cw_rstb rstb vss {0.15f*wire_scale}

* DIFFUSION
* Source and drain diffusion at 0.05 fF a fin, counted as in the divider, because the kit's cards leave it out.
* With its wire load alone, da was kicked 57 mV above vdd through Nda_fb's gate by fb's first edge after the
* release, and the loop run at ff stopped on that edge.
Cd_ua_x ua_x vss {2*0.05f*cap_scale} $ 2 fins
Cd_ua ua vss {3*0.05f*cap_scale} $ 3 fins
Cd_upn upn vss {8*0.05f*cap_scale} $ 8 fins
Cd_upn_x upn_x vss {7*0.05f*cap_scale} $ 7 fins
Cd_da_x da_x vss {2*0.05f*cap_scale} $ 2 fins
Cd_da da vss {3*0.05f*cap_scale} $ 3 fins
Cd_dnn dnn vss {9*0.05f*cap_scale} $ 9 fins
Cd_dnn_x dnn_x vss {7*0.05f*cap_scale} $ 7 fins
Cd_rst_x rst_x vss {2*0.05f*cap_scale} $ 2 fins
Cd_rst rst vss {4*0.05f*cap_scale} $ 4 fins
Cd_rst_y rst_y vss {4*0.05f*cap_scale} $ 4 fins
Cd_rstb rstb vss {3*0.05f*cap_scale} $ 3 fins
Cd_up up vss {7*0.05f*cap_scale} $ 7 fins
Cd_upb upb vss {13*0.05f*cap_scale} $ 13 fins
Cd_dn dn vss {9*0.05f*cap_scale} $ 9 fins
Cd_dnb dnb vss {7*0.05f*cap_scale} $ 7 fins
.ends phorvel_pfd
