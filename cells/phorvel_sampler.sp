.subckt phorvel_sampler ref fb up dn bb psign vdd vss

* INPUT INVERTERS
Nrefb_p refb ref vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins, 11 mV threshold sigma
Nrefb_n refb ref vss vss nmos_lvt l=20n nfin=2 $ 2 fins, 11 mV threshold sigma
Nfbb_p fbb fb vdd vdd pmos_lvt l=20n nfin=2 $ as refb
Nfbb_n fbb fb vss vss nmos_lvt l=20n nfin=2 $ as refb

* EARLY LATE ARBITER
* Two cross-coupled NOR gates: the first input to rise takes its grant and holds it while it stays high.
Ngr_pin gr_x refb vdd vdd pmos_lvt l=20n nfin=2 $ series pair, twice the pull-down
Ngr_pg gr gf gr_x vdd pmos_lvt l=20n nfin=2 $ series pair, twice the pull-down
Ngr_nin gr refb vss vss nmos_lvt l=20n nfin=1 $ drives one gate and a write path
Ngr_ng gr gf vss vss nmos_lvt l=20n nfin=1 $ drives one gate and a write path
Ngf_pin gf_x fbb vdd vdd pmos_lvt l=20n nfin=2 $ as gr
Ngf_pg gf gr gf_x vdd pmos_lvt l=20n nfin=2 $ as gr
Ngf_nin gf fbb vss vss nmos_lvt l=20n nfin=1 $ as gr
Ngf_ng gf gr vss vss nmos_lvt l=20n nfin=1 $ as gr

* EARLY LATE CAPTURE
* Written only while both inputs are high. When the winner falls first the grant passes to the loser, but
* the loser's write path is gated by the winner's own input, which falls two gates before the grant moves,
* so bb keeps its value.
Nbb_wg bbn gr bb_x vss nmos_lvt l=20n nfin=2 $ ref first, outdrives the 1-fin latch
Nbb_wi bb_x fb vss vss nmos_lvt l=20n nfin=2 $ ref first, outdrives the 1-fin latch
Nbbn_wg bb gf bbn_x vss nmos_lvt l=20n nfin=2 $ fb first, outdrives the 1-fin latch
Nbbn_wi bbn_x ref vss vss nmos_lvt l=20n nfin=2 $ fb first, outdrives the 1-fin latch
Nbb_p bb bbn vdd vdd pmos_rvt l=20n nfin=1 $ weak, overwritten by the write paths
Nbb_n bb bbn vss vss nmos_rvt l=20n nfin=1 $ weak, overwritten by the write paths
Nbbn_p bbn bb vdd vdd pmos_rvt l=20n nfin=1 $ weak, overwritten by the write paths
Nbbn_n bbn bb vss vss nmos_rvt l=20n nfin=1 $ weak, overwritten by the write paths

* SIGN ARBITER
* Cross-coupled NAND gates on up and dn, whose rising edges come with the PFD's own delay. Once both are
* high, nd is high exactly when up holds the grant and nu exactly when dn holds it.
Nnu_pin nu up vdd vdd pmos_lvt l=20n nfin=1 $ light load on up
Nnu_pg nu nd vdd vdd pmos_lvt l=20n nfin=1 $ drives one gate and a write path
Nnu_nin nu up nu_x vss nmos_lvt l=20n nfin=2 $ series pair, twice the pull-up
Nnu_ng nu_x nd vss vss nmos_lvt l=20n nfin=2 $ series pair, twice the pull-up
Nnd_pin nd dn vdd vdd pmos_lvt l=20n nfin=1 $ as nu
Nnd_pg nd nu vdd vdd pmos_lvt l=20n nfin=1 $ as nu
Nnd_nin nd dn nd_x vss nmos_lvt l=20n nfin=2 $ as nu
Nnd_ng nd_x nu vss vss nmos_lvt l=20n nfin=2 $ as nu

* SIGN CAPTURE
* up and dn fall together at the PFD's reset. Should one fall first, the grant passes as in the early late
* arbiter, and the write path it would open is already cut by the fallen input.
Nps_wg psn nd ps_x vss nmos_lvt l=20n nfin=2 $ up first, outdrives the 1-fin latch
Nps_wi ps_x dn vss vss nmos_lvt l=20n nfin=2 $ up first, outdrives the 1-fin latch
Npsn_wg psign nu psn_x vss nmos_lvt l=20n nfin=2 $ dn first, outdrives the 1-fin latch
Npsn_wi psn_x up vss vss nmos_lvt l=20n nfin=2 $ dn first, outdrives the 1-fin latch
Nps_p psign psn vdd vdd pmos_rvt l=20n nfin=1 $ weak, overwritten by the write paths
Nps_n psign psn vss vss nmos_rvt l=20n nfin=1 $ weak, overwritten by the write paths
Npsn_p psn psign vdd vdd pmos_rvt l=20n nfin=1 $ weak, overwritten by the write paths
Npsn_n psn psign vss vss nmos_rvt l=20n nfin=1 $ weak, overwritten by the write paths

* WIRE LOADS
Cw_refb refb vss {0.15f*wire_scale}
Cw_fbb fbb vss {0.15f*wire_scale}
Cw_gr gr vss {0.15f*wire_scale}
Cw_gr_x gr_x vss {0.15f*wire_scale}
Cw_gf gf vss {0.15f*wire_scale}
Cw_gf_x gf_x vss {0.15f*wire_scale}
Cw_bbn bbn vss {0.15f*wire_scale}
Cw_bb_x bb_x vss {0.15f*wire_scale}
Cw_bbn_x bbn_x vss {0.15f*wire_scale}
Cw_nu nu vss {0.15f*wire_scale}
Cw_nu_x nu_x vss {0.15f*wire_scale}
Cw_nd nd vss {0.15f*wire_scale}
Cw_nd_x nd_x vss {0.15f*wire_scale}
Cw_psn psn vss {0.15f*wire_scale}
Cw_ps_x ps_x vss {0.15f*wire_scale}
Cw_psn_x psn_x vss {0.15f*wire_scale}

* DIFFUSION
* Source and drain diffusion at 0.05 fF a fin, counted as in the divider, because the kit's cards leave it out.
Cd_refb refb vss {4*0.05f*cap_scale} $ 4 fins
Cd_fbb fbb vss {4*0.05f*cap_scale} $ 4 fins
Cd_gr_x gr_x vss {4*0.05f*cap_scale} $ 4 fins
Cd_gr gr vss {4*0.05f*cap_scale} $ 4 fins
Cd_gf_x gf_x vss {4*0.05f*cap_scale} $ 4 fins
Cd_gf gf vss {4*0.05f*cap_scale} $ 4 fins
Cd_bbn bbn vss {4*0.05f*cap_scale} $ 4 fins
Cd_bb_x bb_x vss {4*0.05f*cap_scale} $ 4 fins
Cd_bb bb vss {4*0.05f*cap_scale} $ 4 fins
Cd_bbn_x bbn_x vss {4*0.05f*cap_scale} $ 4 fins
Cd_nu nu vss {4*0.05f*cap_scale} $ 4 fins
Cd_nu_x nu_x vss {4*0.05f*cap_scale} $ 4 fins
Cd_nd nd vss {4*0.05f*cap_scale} $ 4 fins
Cd_nd_x nd_x vss {4*0.05f*cap_scale} $ 4 fins
Cd_psn psn vss {4*0.05f*cap_scale} $ 4 fins
Cd_ps_x ps_x vss {4*0.05f*cap_scale} $ 4 fins
Cd_psign psign vss {4*0.05f*cap_scale} $ 4 fins
Cd_psn_x psn_x vss {4*0.05f*cap_scale} $ 4 fins
.ends phorvel_sampler
