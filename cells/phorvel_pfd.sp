.subckt phorvel_pfd ref fb en up upb dn dnb vdd vss

* PHASE FLOPS
Xflop_up vss vdd ref vdd rstn vdd upn DFFASRHQNx1_ASAP7_75t_R
Xflop_dn vss vdd fb vdd rstn vdd dnn DFFASRHQNx1_ASAP7_75t_R

* RESET
* Both flops share one reset net, so the reset edge is common and the zero stays at alignment.
Xreset_gate upn vss vdd dnn en rst0 OA21x2_ASAP7_75t_R
Xreset_d1 vss vdd rst0 rst1 INVx1_ASAP7_75t_R
Xreset_d2 vss vdd rst1 rstn INVx1_ASAP7_75t_R

* OUTPUT DRIVERS
Xup_drv vss vdd upn up INVx2_ASAP7_75t_R
Xup_mid vss vdd upn upm INVx1_ASAP7_75t_R
Xupb_drv vss vdd upm upb INVx2_ASAP7_75t_R
Xdn_drv vss vdd dnn dn INVx2_ASAP7_75t_R
Xdn_mid vss vdd dnn dnm INVx1_ASAP7_75t_R
Xdnb_drv vss vdd dnm dnb INVx2_ASAP7_75t_R

* WIRE LOADS
Cw_upn upn vss {0.15f*wire_scale}
Cw_dnn dnn vss {0.15f*wire_scale}
Cw_upm upm vss {0.15f*wire_scale}
Cw_dnm dnm vss {0.15f*wire_scale}
Cw_rst0 rst0 vss {0.15f*wire_scale}
Cw_rst1 rst1 vss {0.15f*wire_scale}
Cw_rstn rstn vss {0.15f*wire_scale}
.ends phorvel_pfd
