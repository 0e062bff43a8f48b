.subckt phorvel_divider in n0 n1 n2 n3 n4 en fb vdd vss

* Every latch input is switched by a clock PMOS next to its node, and every NMOS stack has its static or
* slower input next to the node, so no stack node shares charge into a latch while its clock is high.
* Storage is dynamic while the chain runs, with rvt on every device that leaks into a stored node; while
* en is low every stored node is driven.
* n3 is not used: it is 0 from N = 8 to 16.

* CELL 0 STATE FLOP (TSPC)
* q0 toggles on each input edge, skips one edge while m0 and n0 are high, and holds 0 while en is low.
Nq0_pq q0_x q0 vdd vdd pmos_rvt l=20n nfin=3 $ toggle pull-up, a three-high stack at 6.5 GHz
Nq0_pm q0_y m0 q0_x vdd pmos_rvt l=20n nfin=3 $ toggle pull-up
Nq0_pn q0_z n0 q0_x vdd pmos_rvt l=20n nfin=3 $ pull-up with m0 high and n0 low, four high once a period
Nq0_pe q0_y enb q0_z vdd pmos_rvt l=20n nfin=3 $ pull-up with m0 high and n0 low
Nq0_pc q0_a in q0_y vdd pmos_rvt l=20n nfin=3 $ clock switch, rvt against hot leakage into q0_a
Nq0_nq q0_a q0 vss vss nmos_rvt l=20n nfin=2 $ toggle pull-down
Nq0_nn q0_a n0 q0_s vss nmos_rvt l=20n nfin=2 $ swallow pull-down, static input next to q0_a
Nq0_ne q0_a enb q0_s vss nmos_rvt l=20n nfin=1 $ hold only
Nq0_nm q0_s m0 vss vss nmos_rvt l=20n nfin=2 $ swallow pull-down
Nq0_pp q0_b in vdd vdd pmos_rvt l=20n nfin=2 $ precharge
Nq0_ev q0_b q0_a q0_f vss nmos_rvt l=20n nfin=3 $ evaluate, rvt against hot leakage out of q0_b
Nq0_ft q0_f in vss vss nmos_rvt l=20n nfin=3 $ evaluate foot
Nq0_po q0 q0_b vdd vdd pmos_rvt l=20n nfin=3 $ output, drives cell 1's clock pins
Nq0_nc q0 in q0_w vss nmos_rvt l=20n nfin=3 $ output, clock next to q0
Nq0_no q0_w q0_b vss vss nmos_rvt l=20n nfin=3 $ output

* CELL 0 END-OF-CYCLE FLOP (TSPC)
* While en is low, m0b and q0 are held low and cells 1 and 2 are reset, which is the state the chain is in
* just after an fb edge. The first fb edge after en rises therefore comes N input edges later.
Nm0_pq m0_x q0 vdd vdd pmos_rvt l=20n nfin=2 $ NAND of q0 and m1
Nm0_pm m0_x m1 vdd vdd pmos_rvt l=20n nfin=4 $ recharges m0_x, m0_y and m0_a alone once m1 falls, before the next input edge
Nm0_pe m0_y enb m0_x vdd pmos_rvt l=20n nfin=3 $ hold, in series
Nm0_pc m0_a in m0_y vdd pmos_rvt l=20n nfin=3 $ clock switch next to m0_a
Nm0_nq m0_a q0 m0_s vss nmos_rvt l=20n nfin=2 $ NAND of q0 and m1
Nm0_nm m0_s m1 vss vss nmos_rvt l=20n nfin=2 $ NAND of q0 and m1
Nm0_ne m0_a enb vss vss nmos_rvt l=20n nfin=1 $ hold only
Nm0_pp m0_b in vdd vdd pmos_rvt l=20n nfin=2 $ precharge
Nm0_ev m0_b m0_a m0_f vss nmos_rvt l=20n nfin=4 $ evaluate, wider than the output stage to keep m0b's dip short
Nm0_ft m0_f in vss vss nmos_rvt l=20n nfin=4 $ evaluate foot of its own, so q0's evaluation does not slow m0b's
Nm0_po m0b m0_b vdd vdd pmos_rvt l=20n nfin=2 $ output
Nm0_nc m0b in m0_w vss nmos_rvt l=20n nfin=3 $ fb's rising edge, clock next to m0b
Nm0_no m0_w m0_b vss vss nmos_rvt l=20n nfin=3 $ fb's rising edge
Nm0_ip m0 m0b vdd vdd pmos_rvt l=20n nfin=2 $ m0 for the swallow
Nm0_in m0 m0b vss vss nmos_rvt l=20n nfin=1 $ m0 for the swallow

* OUTPUT
* m0 is high while the chain is held, so fb is gated by gb. gb is set while en is low and cleared only once
* the first input edge after en has raised m0b, so fb stays low through the restart without a glitch.
Ngb_p gb en vdd vdd pmos_lvt l=20n nfin=2 $ sets gb at once when en falls, over the weak clear
Ngb_n gb m0b vss vss nmos_sram l=20n nfin=1 $ weak clear, keeps gb low N - 1 input periods in N
Nfb_pg fb_x gb vdd vdd pmos_slvt l=20n nfin=10 $ on while running, so fb's edge is the m0b device alone
Nfb_pm fb m0b fb_x vdd pmos_slvt l=20n nfin=10 $ about 20 ps into 3 fF at tt
Nfb_nm fb m0b vss vss nmos_lvt l=20n nfin=3 $ fall edge, duty cycle is free
Nfb_ng fb gb vss vss nmos_rvt l=20n nfin=1 $ keeps fb low while en is low
Nen_p enb en vdd vdd pmos_rvt l=20n nfin=2 $ enb for the holds and resets
Nen_n enb en vss vss nmos_rvt l=20n nfin=2 $ enb for the holds and resets

* CELL 1 STATE FLOP (TSPC)
Nq1_pq q1_x q1 vdd vdd pmos_rvt l=20n nfin=2 $ toggle pull-up
Nq1_pn q1_y n1 q1_x vdd pmos_rvt l=20n nfin=2 $ OR of n1 low and m1 low
Nq1_pm q1_y m1 q1_x vdd pmos_rvt l=20n nfin=2 $ OR of n1 low and m1 low
Nq1_pc q1_a q0 q1_y vdd pmos_rvt l=20n nfin=2 $ clock switch next to q1_a
Nq1_nq q1_a q1 vss vss nmos_rvt l=20n nfin=1 $ toggle pull-down
Nq1_nn q1_a n1 q1_s vss nmos_rvt l=20n nfin=1 $ swallow, static input next to q1_a
Nq1_nm q1_s m1 vss vss nmos_rvt l=20n nfin=1 $ swallow
Nq1_pp q1_b q0 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nq1_ev q1_b q1_a f1 vss nmos_rvt l=20n nfin=2 $ evaluate
Nq1_po q1 q1_b vdd vdd pmos_rvt l=20n nfin=2 $ output, drives cell 2's clock pins
Nq1_nc q1 q0 q1_w vss nmos_rvt l=20n nfin=2 $ output, clock next to q1
Nq1_no q1_w q1_b vss vss nmos_rvt l=20n nfin=2 $ output
Nq1_rs q1 enb vss vss nmos_rvt l=20n nfin=1 $ reset while en is low, q0 is then low

* CELL 1 END-OF-CYCLE FLOP (TSPC)
Nm1_pq m1_x q1 vdd vdd pmos_rvt l=20n nfin=1 $ NAND of q1, u and v
Nm1_pu m1_x u vdd vdd pmos_rvt l=20n nfin=1 $ NAND of q1, u and v
Nm1_pv m1_x v vdd vdd pmos_rvt l=20n nfin=1 $ NAND of q1, u and v
Nm1_pc m1_a q0 m1_x vdd pmos_rvt l=20n nfin=2 $ clock switch next to m1_a
Nm1_nq m1_a q1 m1_s vss nmos_rvt l=20n nfin=2 $ NAND of q1, u and v
Nm1_nu m1_s u m1_t vss nmos_rvt l=20n nfin=2 $ NAND of q1, u and v
Nm1_nv m1_t v vss vss nmos_rvt l=20n nfin=2 $ NAND of q1, u and v
Nm1_pp m1_b q0 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nm1_ev m1_b m1_a f1 vss nmos_rvt l=20n nfin=2 $ evaluate
Nf1 f1 q0 vss vss nmos_rvt l=20n nfin=3 $ evaluate foot shared by both flops of cell 1
Nm1_po m1b m1_b vdd vdd pmos_rvt l=20n nfin=2 $ output, m1b's rise is on the path back to cell 0
Nm1_nc m1b q0 m1_w vss nmos_rvt l=20n nfin=1 $ output, smaller than the evaluate to keep m1b's dip short
Nm1_no m1_w m1_b vss vss nmos_rvt l=20n nfin=1 $ output
Nm1_rs m1b enb vss vss nmos_rvt l=20n nfin=1 $ reset to m1 high while en is low
Nm1_ip m1 m1b vdd vdd pmos_rvt l=20n nfin=2 $ m1 for cell 0 and the swallow, 9 gate fins and their wire
Nm1_in m1 m1b vss vss nmos_rvt l=20n nfin=2 $ m1 for cell 0 and the swallow, its fall ends cell 0's setup

* CELL 2, LAST CELL, DIVIDES BY 2, 3 OR 4 (TSPC)
* u and v count q1's rising edges, by 2 with n2 and n4 low, by 3 with n2 high and by 4 with n4 high (N = 16),
* and cell 1 takes both high as the end of its cycle. The count by 4 stands in for a fourth cell.
Nu_pv u_x v vdd vdd pmos_rvt l=20n nfin=1 $ u next is NOT(v AND (u OR n4))
Nu_pu u_z u vdd vdd pmos_rvt l=20n nfin=1 $ u next is NOT(v AND (u OR n4))
Nu_pn u_x n4 u_z vdd pmos_rvt l=20n nfin=1 $ u next is NOT(v AND (u OR n4))
Nu_pc u_a q1 u_x vdd pmos_rvt l=20n nfin=1 $ clock switch next to u_a
Nu_nv u_a v u_s vss nmos_rvt l=20n nfin=1 $ u next is NOT(v AND (u OR n4))
Nu_nu u_s u vss vss nmos_rvt l=20n nfin=1 $ u next is NOT(v AND (u OR n4))
Nu_nn u_s n4 vss vss nmos_rvt l=20n nfin=1 $ u next is NOT(v AND (u OR n4))
Nu_pp u_b q1 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nu_ev u_b u_a f2 vss nmos_rvt l=20n nfin=1 $ evaluate
Nu_po u u_b vdd vdd pmos_rvt l=20n nfin=1 $ output
Nu_nc u q1 u_w vss nmos_rvt l=20n nfin=1 $ output, clock next to u
Nu_no u_w u_b vss vss nmos_rvt l=20n nfin=1 $ output
Nu_rs u en vdd vdd pmos_rvt l=20n nfin=1 $ reset high while en is low, q1 is then low
Nub_p ub u vdd vdd pmos_rvt l=20n nfin=1 $ NOT u for v
Nub_n ub u vss vss nmos_rvt l=20n nfin=1 $ NOT u for v
Nv_pu v_x ub vdd vdd pmos_rvt l=20n nfin=1 $ v next is u OR NOT(n2 OR n4)
Nv_p2 v_z n2 vdd vdd pmos_rvt l=20n nfin=1 $ v next is u OR NOT(n2 OR n4)
Nv_p4 v_x n4 v_z vdd pmos_rvt l=20n nfin=1 $ v next is u OR NOT(n2 OR n4)
Nv_pc v_a q1 v_x vdd pmos_rvt l=20n nfin=1 $ clock switch next to v_a
Nv_n2 v_a n2 v_s vss nmos_rvt l=20n nfin=1 $ static inputs next to v_a
Nv_n4 v_a n4 v_s vss nmos_rvt l=20n nfin=1 $ static inputs next to v_a
Nv_nu v_s ub vss vss nmos_rvt l=20n nfin=1 $ v next is u OR NOT(n2 OR n4)
Nv_pp v_b q1 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nv_ev v_b v_a f2 vss nmos_rvt l=20n nfin=1 $ evaluate
Nf2 f2 q1 vss vss nmos_rvt l=20n nfin=2 $ evaluate foot shared by both flops of cell 2
Nv_po v v_b vdd vdd pmos_rvt l=20n nfin=1 $ output
Nv_nc v q1 v_w vss nmos_rvt l=20n nfin=1 $ output, clock next to v
Nv_no v_w v_b vss vss nmos_rvt l=20n nfin=1 $ output
Nv_rs v en vdd vdd pmos_rvt l=20n nfin=1 $ reset high while en is low

* WIRE LOADS
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_q0_a q0_a vss {0.15f*wire_scale}
Cw_q0_b q0_b vss {0.15f*wire_scale}
Cw_q0_w q0_w vss {0.15f*wire_scale}
Cw_q0_x q0_x vss {0.15f*wire_scale}
Cw_q0_y q0_y vss {0.15f*wire_scale}
Cw_q0_z q0_z vss {0.15f*wire_scale}
Cw_q0_s q0_s vss {0.15f*wire_scale}
Cw_q0_f q0_f vss {0.15f*wire_scale}
Cw_m0_f m0_f vss {0.15f*wire_scale}
Cw_m0 m0 vss {0.15f*wire_scale}
Cw_m0b m0b vss {0.15f*wire_scale}
Cw_m0_a m0_a vss {0.15f*wire_scale}
Cw_m0_b m0_b vss {0.15f*wire_scale}
Cw_m0_w m0_w vss {0.15f*wire_scale}
Cw_m0_x m0_x vss {0.15f*wire_scale}
Cw_m0_y m0_y vss {0.15f*wire_scale}
Cw_m0_s m0_s vss {0.15f*wire_scale}
Cw_gb gb vss {0.15f*wire_scale}
Cw_fb_x fb_x vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_q1_a q1_a vss {0.15f*wire_scale}
Cw_q1_b q1_b vss {0.15f*wire_scale}
Cw_q1_w q1_w vss {0.15f*wire_scale}
Cw_q1_x q1_x vss {0.15f*wire_scale}
Cw_q1_y q1_y vss {0.15f*wire_scale}
Cw_q1_s q1_s vss {0.15f*wire_scale}
Cw_f1 f1 vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_m1b m1b vss {0.15f*wire_scale}
Cw_m1_a m1_a vss {0.15f*wire_scale}
Cw_m1_b m1_b vss {0.15f*wire_scale}
Cw_m1_w m1_w vss {0.15f*wire_scale}
Cw_m1_x m1_x vss {0.15f*wire_scale}
Cw_m1_s m1_s vss {0.15f*wire_scale}
Cw_m1_t m1_t vss {0.15f*wire_scale}
Cw_u u vss {0.15f*wire_scale}
Cw_ub ub vss {0.15f*wire_scale}
Cw_u_a u_a vss {0.15f*wire_scale}
Cw_u_b u_b vss {0.15f*wire_scale}
Cw_u_w u_w vss {0.15f*wire_scale}
Cw_u_x u_x vss {0.15f*wire_scale}
Cw_u_z u_z vss {0.15f*wire_scale}
Cw_u_s u_s vss {0.15f*wire_scale}
Cw_v v vss {0.15f*wire_scale}
Cw_v_a v_a vss {0.15f*wire_scale}
Cw_v_b v_b vss {0.15f*wire_scale}
Cw_v_w v_w vss {0.15f*wire_scale}
Cw_v_x v_x vss {0.15f*wire_scale}
Cw_v_z v_z vss {0.15f*wire_scale}
Cw_v_s v_s vss {0.15f*wire_scale}
Cw_f2 f2 vss {0.15f*wire_scale}

* DIFFUSION
* The kit's BSIM-CMG cards give no junction or fringe capacitance (cfs = cfd = 0), and with only their wire load
* these dynamic nodes made trap ring from point to point at a 5 ps step, so the divider stopped at ff. Each node
* carries its source and drain diffusion as an estimate of 0.05 fF a fin, about one fin's gate capacitance in
* these cards (0.043 fF at mid-rail, tt), counted over every device terminal on the node.
Cd_q0_x q0_x vss {9*0.05f*cap_scale} $ 9 fins
Cd_q0_y q0_y vss {9*0.05f*cap_scale} $ 9 fins
Cd_q0_z q0_z vss {6*0.05f*cap_scale} $ 6 fins
Cd_q0_a q0_a vss {8*0.05f*cap_scale} $ 8 fins
Cd_q0_s q0_s vss {5*0.05f*cap_scale} $ 5 fins
Cd_q0_b q0_b vss {5*0.05f*cap_scale} $ 5 fins
Cd_q0_f q0_f vss {6*0.05f*cap_scale} $ 6 fins
Cd_q0 q0 vss {6*0.05f*cap_scale} $ 6 fins
Cd_q0_w q0_w vss {6*0.05f*cap_scale} $ 6 fins
Cd_m0_x m0_x vss {9*0.05f*cap_scale} $ 9 fins
Cd_m0_y m0_y vss {6*0.05f*cap_scale} $ 6 fins
Cd_m0_a m0_a vss {6*0.05f*cap_scale} $ 6 fins
Cd_m0_s m0_s vss {4*0.05f*cap_scale} $ 4 fins
Cd_m0_b m0_b vss {6*0.05f*cap_scale} $ 6 fins
Cd_m0_f m0_f vss {8*0.05f*cap_scale} $ 8 fins
Cd_m0b m0b vss {5*0.05f*cap_scale} $ 5 fins
Cd_m0_w m0_w vss {6*0.05f*cap_scale} $ 6 fins
Cd_m0 m0 vss {3*0.05f*cap_scale} $ 3 fins
Cd_gb gb vss {3*0.05f*cap_scale} $ 3 fins
Cd_fb_x fb_x vss {20*0.05f*cap_scale} $ 20 fins
Cd_fb fb vss {14*0.05f*cap_scale} $ 14 fins
Cd_enb enb vss {4*0.05f*cap_scale} $ 4 fins
Cd_q1_x q1_x vss {6*0.05f*cap_scale} $ 6 fins
Cd_q1_y q1_y vss {6*0.05f*cap_scale} $ 6 fins
Cd_q1_a q1_a vss {4*0.05f*cap_scale} $ 4 fins
Cd_q1_s q1_s vss {2*0.05f*cap_scale} $ 2 fins
Cd_q1_b q1_b vss {3*0.05f*cap_scale} $ 3 fins
Cd_f1 f1 vss {7*0.05f*cap_scale} $ 7 fins
Cd_q1 q1 vss {5*0.05f*cap_scale} $ 5 fins
Cd_q1_w q1_w vss {4*0.05f*cap_scale} $ 4 fins
Cd_m1_x m1_x vss {5*0.05f*cap_scale} $ 5 fins
Cd_m1_a m1_a vss {4*0.05f*cap_scale} $ 4 fins
Cd_m1_s m1_s vss {4*0.05f*cap_scale} $ 4 fins
Cd_m1_t m1_t vss {4*0.05f*cap_scale} $ 4 fins
Cd_m1_b m1_b vss {3*0.05f*cap_scale} $ 3 fins
Cd_m1b m1b vss {4*0.05f*cap_scale} $ 4 fins
Cd_m1_w m1_w vss {2*0.05f*cap_scale} $ 2 fins
Cd_m1 m1 vss {4*0.05f*cap_scale} $ 4 fins
Cd_u_x u_x vss {3*0.05f*cap_scale} $ 3 fins
Cd_u_z u_z vss {2*0.05f*cap_scale} $ 2 fins
Cd_u_a u_a vss {2*0.05f*cap_scale} $ 2 fins
Cd_u_s u_s vss {3*0.05f*cap_scale} $ 3 fins
Cd_u_b u_b vss {2*0.05f*cap_scale} $ 2 fins
Cd_f2 f2 vss {4*0.05f*cap_scale} $ 4 fins
Cd_u u vss {3*0.05f*cap_scale} $ 3 fins
Cd_u_w u_w vss {2*0.05f*cap_scale} $ 2 fins
Cd_ub ub vss {2*0.05f*cap_scale} $ 2 fins
Cd_v_x v_x vss {3*0.05f*cap_scale} $ 3 fins
Cd_v_z v_z vss {2*0.05f*cap_scale} $ 2 fins
Cd_v_a v_a vss {3*0.05f*cap_scale} $ 3 fins
Cd_v_s v_s vss {3*0.05f*cap_scale} $ 3 fins
Cd_v_b v_b vss {2*0.05f*cap_scale} $ 2 fins
Cd_v v vss {3*0.05f*cap_scale} $ 3 fins
Cd_v_w v_w vss {2*0.05f*cap_scale} $ 2 fins
.ends phorvel_divider
