.subckt phorvel_logic_cosim ref fb bb psign b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8 n0 n1 n2 n3 n4
+ pfd_en div_en buf_en bias_en byp released vdd vss

* INPUTS
Asense [%vd(ref vss) %vd(fb vss) %vd(bb vss) %vd(psign vss)] [dref dfb dbb dpsign] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
* Icarus finds phorvel_logic.vvp in ngspice's working directory. One instance only in a run, because
* the shim keeps a single VVP context. d_cosim cannot abandon a time step: an output that comes more than
* its delay after the last time point makes it force a breakpoint a third of the delay after the input,
* and next to a ref edge in lock ngspice then stopped with 'timestep too small'. With the delay (30 ps, a
* plausible clock-to-output time) longer than the 5 ps maximum step, every output is taken directly.
Alogic [dref dfb dbb dpsign]
+ [db0 db1 db2 db3 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dn0 dn1 dn2 dn3 dn4 dpfd_en ddiv_en dbuf_en dbias_en dbyp dreleased]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["phorvel_logic.vvp"] delay=30p

* OUTPUTS
Adrive [db0 db1 db2 db3 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dn0 dn1 dn2 dn3 dn4 dpfd_en ddiv_en dbuf_en dbias_en dbyp dreleased]
+ [%vd(b0_drive vss) %vd(b1_drive vss) %vd(b2_drive vss) %vd(b3_drive vss)
+ %vd(d0_drive vss) %vd(d1_drive vss) %vd(d2_drive vss) %vd(d3_drive vss) %vd(d4_drive vss) %vd(d5_drive vss) %vd(d6_drive vss) %vd(d7_drive vss) %vd(d8_drive vss)
+ %vd(n0_drive vss) %vd(n1_drive vss) %vd(n2_drive vss) %vd(n3_drive vss) %vd(n4_drive vss)
+ %vd(pfd_en_drive vss) %vd(div_en_drive vss) %vd(buf_en_drive vss) %vd(bias_en_drive vss) %vd(byp_drive vss)
+ %vd(released_drive vss)] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* The logic's output drivers are 1 kOhm with 20 ps edges.
Rb0 b0_drive b0 1k
Rb1 b1_drive b1 1k
Rb2 b2_drive b2 1k
Rb3 b3_drive b3 1k
Rd0 d0_drive d0 1k
Rd1 d1_drive d1 1k
Rd2 d2_drive d2 1k
Rd3 d3_drive d3 1k
Rd4 d4_drive d4 1k
Rd5 d5_drive d5 1k
Rd6 d6_drive d6 1k
Rd7 d7_drive d7 1k
Rd8 d8_drive d8 1k
Rn0 n0_drive n0 1k
Rn1 n1_drive n1 1k
Rn2 n2_drive n2 1k
Rn3 n3_drive n3 1k
Rn4 n4_drive n4 1k
Rpfd_en pfd_en_drive pfd_en 1k
Rdiv_en div_en_drive div_en 1k
Rbuf_en buf_en_drive buf_en 1k
Rbias_en bias_en_drive bias_en 1k
Rbyp byp_drive byp 1k
Rreleased released_drive released 1k
.ends
