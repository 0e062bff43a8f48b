.subckt phorvel_sampler ref fb up dn bb psign vdd vss

* INPUT BUFFERS
* Equal buffers on ref and fb keep the two inputs equally loaded.
Xref_b1 vss vdd ref refb INVx1_ASAP7_75t_R
Xref_b2 vss vdd refb refd INVx1_ASAP7_75t_R
Xfb_b1 vss vdd fb fbb INVx1_ASAP7_75t_R
Xfb_b2 vss vdd fbb fbd INVx1_ASAP7_75t_R

* EARLY LATE FLOP
Xflop_bb vss vdd fbd refd bbn DFFHQNx1_ASAP7_75t_R
Xbb_drv vss vdd bbn bb INVx1_ASAP7_75t_R

* SIGN FLOP
Xup_b1 vss vdd up upi INVx1_ASAP7_75t_R
Xup_b2 vss vdd upi upd INVx1_ASAP7_75t_R
Xdn_b1 vss vdd dn dni INVx1_ASAP7_75t_R
Xdn_b2 vss vdd dni dnd INVx1_ASAP7_75t_R
Xflop_ps vss vdd dnd upd psn DFFHQNx1_ASAP7_75t_R
Xps_drv vss vdd psn psign INVx1_ASAP7_75t_R

* WIRE LOADS
Cw_refb refb vss {0.15f*wire_scale}
Cw_refd refd vss {0.15f*wire_scale}
Nfb_trim vss fbb vss vss nmos_rvt l=20n nfin=28 $ delays the clock by the flop's setup time
Cw_fbb fbb vss {0.15f*wire_scale}
Cw_fbd fbd vss {0.15f*wire_scale}
Cw_bbn bbn vss {0.15f*wire_scale}
Cw_upi upi vss {0.15f*wire_scale}
Cw_upd upd vss {0.15f*wire_scale}
Cw_dni dni vss {0.15f*wire_scale}
Cw_dnd dnd vss {0.15f*wire_scale}
Cw_psn psn vss {0.15f*wire_scale}
.ends phorvel_sampler
