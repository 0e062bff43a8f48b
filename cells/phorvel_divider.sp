.subckt phorvel_divider in n0 n1 n2 n3 n4 fb vdd vss

* MODULUS REGISTER
* The word is taken on the rising edge of m0, so a new modulus starts exactly at a cycle boundary.
Xreg0 vss vdd m0 n0 pn0 DFFHQNx1_ASAP7_75t_R
Xreg1 vss vdd m0 n1 pn1 DFFHQNx1_ASAP7_75t_R
Xreg2 vss vdd m0 n2 pn2 DFFHQNx1_ASAP7_75t_R
Xreg3 vss vdd m0 n3 pn3 DFFHQNx1_ASAP7_75t_R
Xreg4 vss vdd m0 n4 pn4 DFFHQNx1_ASAP7_75t_R
Xp0 vss vdd pn0 p0 INVx1_ASAP7_75t_R
Xp1 vss vdd pn1 p1 INVx1_ASAP7_75t_R
Xp2 vss vdd pn2 p2 INVx1_ASAP7_75t_R
Xp3 vss vdd pn3 p3 INVx1_ASAP7_75t_R
Xp4 vss vdd pn4 p4 INVx1_ASAP7_75t_R

* CELL 0 STATE FLOP (TSPC)
Nq0_s1p1 q0_x1 in vdd vdd pmos_rvt l=20n nfin=3 $ clock switch of the input latch
Nq0_s1p2 q0_a qb0 q0_x1 vdd pmos_rvt l=20n nfin=3 $ pull-up, NAND of qb0 and mpb0
Nq0_s1p3 q0_a mpb0 q0_x1 vdd pmos_rvt l=20n nfin=3 $ pull-up, NAND of qb0 and mpb0
Nq0_s1n1 q0_a qb0 q0_y1 vss nmos_rvt l=20n nfin=2 $ series pull-down
Nq0_s1n2 q0_y1 mpb0 vss vss nmos_rvt l=20n nfin=2 $ series pull-down
Nq0_s2p q0_b in vdd vdd pmos_rvt l=20n nfin=2 $ precharge
Nq0_s2n1 q0_b q0_a q0_z vss nmos_rvt l=20n nfin=3 $ strong evaluate keeps the output glitch small
Nq0_s2n2 q0_z in vss vss nmos_rvt l=20n nfin=3 $ strong evaluate keeps the output glitch small
Nq0_s3p q0_c q0_b vdd vdd pmos_rvt l=20n nfin=2 $ output stage
Nq0_s3n1 q0_c in q0_w vss nmos_rvt l=20n nfin=2 $ output stage
Nq0_s3n2 q0_w q0_b vss vss nmos_rvt l=20n nfin=2 $ output stage
Nq0_op q0 q0_c vdd vdd pmos_rvt l=20n nfin=3 $ drives the cell 1 clock pins
Nq0_on q0 q0_c vss vss nmos_rvt l=20n nfin=2 $ drives the cell 1 clock pins
Nqb0_p qb0 q0 vdd vdd pmos_rvt l=20n nfin=1 $ feedback only
Nqb0_n qb0 q0 vss vss nmos_rvt l=20n nfin=1 $ feedback only

* CELL 0 MODULUS FLOP (TSPC)
Nm0_s1p1 m0_x1 in vdd vdd pmos_rvt l=20n nfin=3 $ clock switch of the input latch
Nm0_s1p2 m0_a m1 m0_x1 vdd pmos_rvt l=20n nfin=3 $ pull-up, NAND of m1 and q0
Nm0_s1p3 m0_a q0 m0_x1 vdd pmos_rvt l=20n nfin=3 $ pull-up, NAND of m1 and q0
Nm0_s1n1 m0_a m1 m0_y1 vss nmos_rvt l=20n nfin=2 $ series pull-down
Nm0_s1n2 m0_y1 q0 vss vss nmos_rvt l=20n nfin=2 $ series pull-down
Nm0_s2p m0_b in vdd vdd pmos_rvt l=20n nfin=2 $ precharge
Nm0_s2n1 m0_b m0_a m0_z vss nmos_rvt l=20n nfin=3 $ strong evaluate keeps the output glitch small
Nm0_s2n2 m0_z in vss vss nmos_rvt l=20n nfin=3 $ strong evaluate keeps the output glitch small
Nm0_s3p m0_c m0_b vdd vdd pmos_rvt l=20n nfin=2 $ output stage
Nm0_s3n1 m0_c in m0_w vss nmos_rvt l=20n nfin=2 $ output stage
Nm0_s3n2 m0_w m0_b vss vss nmos_rvt l=20n nfin=2 $ output stage
Nm0_op m0 m0_c vdd vdd pmos_rvt l=20n nfin=3 $ drives the register clocks and the fb driver
Nm0_on m0 m0_c vss vss nmos_rvt l=20n nfin=2 $ drives the register clocks and the fb driver

* CELL 0 SWALLOW GATE
Nmpb0_p1 mpb0 m0 vdd vdd pmos_rvt l=20n nfin=1 $ NAND of m0 and p0
Nmpb0_p2 mpb0 p0 vdd vdd pmos_rvt l=20n nfin=1 $ NAND of m0 and p0
Nmpb0_n1 mpb0 m0 mpb0_y vss nmos_rvt l=20n nfin=2 $ series pull-down
Nmpb0_n2 mpb0_y p0 vss vss nmos_rvt l=20n nfin=2 $ series pull-down

* FB DRIVER
Nfb1_p fbi m0 vdd vdd pmos_rvt l=20n nfin=2 $ first stage
Nfb1_n fbi m0 vss vss nmos_rvt l=20n nfin=1 $ first stage
Nfb2_p fb fbi vdd vdd pmos_rvt l=20n nfin=4 $ 3 fF load and 0.5 fF net
Nfb2_n fb fbi vss vss nmos_rvt l=20n nfin=3 $ 3 fF load and 0.5 fF net

* CELL 1 (STATIC)
Xq1 vss vdd q0 dq1 qn1 DFFHQNx1_ASAP7_75t_R
Xq1_inv vss vdd qn1 q1 INVx1_ASAP7_75t_R
Xq1_gate vss vdd p1 m1 q1 dq1 AOI21xp5_ASAP7_75t_R
Xm1 vss vdd q0 dm1 mn1 DFFHQNx1_ASAP7_75t_R
Xm1_inv vss vdd mn1 m1 INVx1_ASAP7_75t_R
Xm1_gate vss vdd mn2 qn1 dm1 NOR2xp33_ASAP7_75t_R

* CELL 2 (STATIC)
Xq2 vss vdd q1 dq2 qn2 DFFHQNx1_ASAP7_75t_R
Xq2_inv vss vdd qn2 q2 INVx1_ASAP7_75t_R
Xq2_gate vss vdd p2 m2 q2 dq2 AOI21xp5_ASAP7_75t_R
Xm2 vss vdd q1 dm2 mn2 DFFHQNx1_ASAP7_75t_R
Xm2_inv vss vdd mn2 m2 INVx1_ASAP7_75t_R
Xm2_gate vss vdd mx3 qn2 dm2 NOR2xp33_ASAP7_75t_R

* EXTENSION
* With n4 low, cell 2 sees a permanent modulus input and cell 3 is held with q3 and m3 low, so a
* later switch to N = 16 starts from a known phase.
Xext vss vdd m3 pn4 mx3 NOR2xp33_ASAP7_75t_R

* CELL 3 (STATIC, HELD WHEN UNUSED)
Xq3 vss vdd q2 dq3 p4 vdd qn3 DFFASRHQNx1_ASAP7_75t_R
Xq3_inv vss vdd qn3 q3 INVx1_ASAP7_75t_R
Xq3_gate vss vdd p3 m3 q3 dq3 AOI21xp5_ASAP7_75t_R
Xm3 vss vdd q2 q3 p4 vdd mn3 DFFASRHQNx1_ASAP7_75t_R
Xm3_inv vss vdd mn3 m3 INVx1_ASAP7_75t_R

* WIRE LOADS
Cw_pn0 pn0 vss {0.15f*wire_scale}
Cw_pn1 pn1 vss {0.15f*wire_scale}
Cw_pn2 pn2 vss {0.15f*wire_scale}
Cw_pn3 pn3 vss {0.15f*wire_scale}
Cw_pn4 pn4 vss {0.15f*wire_scale}
Cw_p0 p0 vss {0.15f*wire_scale}
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_p2 p2 vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_p4 p4 vss {0.15f*wire_scale}
Cw_q0_x1 q0_x1 vss {0.15f*wire_scale}
Cw_q0_a q0_a vss {0.15f*wire_scale}
Cw_q0_y1 q0_y1 vss {0.15f*wire_scale}
Cw_q0_b q0_b vss {0.15f*wire_scale}
Cw_q0_z q0_z vss {0.15f*wire_scale}
Cw_q0_c q0_c vss {0.15f*wire_scale}
Cw_q0_w q0_w vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_qb0 qb0 vss {0.15f*wire_scale}
Cw_m0_x1 m0_x1 vss {0.15f*wire_scale}
Cw_m0_a m0_a vss {0.15f*wire_scale}
Cw_m0_y1 m0_y1 vss {0.15f*wire_scale}
Cw_m0_b m0_b vss {0.15f*wire_scale}
Cw_m0_z m0_z vss {0.15f*wire_scale}
Cw_m0_c m0_c vss {0.15f*wire_scale}
Cw_m0_w m0_w vss {0.15f*wire_scale}
Cw_m0 m0 vss {0.15f*wire_scale}
Cw_mpb0 mpb0 vss {0.15f*wire_scale}
Cw_mpb0_y mpb0_y vss {0.15f*wire_scale}
Cw_fbi fbi vss {0.15f*wire_scale}
Cw_dq1 dq1 vss {0.15f*wire_scale}
Cw_qn1 qn1 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_dm1 dm1 vss {0.15f*wire_scale}
Cw_mn1 mn1 vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_dq2 dq2 vss {0.15f*wire_scale}
Cw_qn2 qn2 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_dm2 dm2 vss {0.15f*wire_scale}
Cw_mn2 mn2 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_mx3 mx3 vss {0.15f*wire_scale}
Cw_dq3 dq3 vss {0.15f*wire_scale}
Cw_qn3 qn3 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_mn3 mn3 vss {0.15f*wire_scale}
Cw_m3 m3 vss {0.15f*wire_scale}
.ends phorvel_divider
