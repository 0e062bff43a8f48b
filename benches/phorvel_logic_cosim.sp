.subckt phorvel_logic_cosim ref fb bb psign b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8 n0 n1 n2 n3 n4
+ pfd_en buf_en bias_en released vdd vss

* INPUTS
Asense [%vd(ref vss) %vd(fb vss) %vd(bb vss) %vd(psign vss)] [dref dfb dbb dpsign] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* LOGIC
* Icarus finds phorvel_logic.vvp in ngspice's working directory. One instance only in a run, because
* the shim keeps a single VVP context.
Alogic [dref dfb dbb dpsign]
+ [db0 db1 db2 db3 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dn0 dn1 dn2 dn3 dn4 dpfd_en dbuf_en dbias_en dreleased]
+ logic
.model logic d_cosim simulation="ivlng" sim_args=["phorvel_logic.vvp"] delay=1p

* OUTPUTS
Adrive [db0 db1 db2 db3 dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dd8 dn0 dn1 dn2 dn3 dn4 dpfd_en dbuf_en dbias_en dreleased]
+ [%vd(b0 vss) %vd(b1 vss) %vd(b2 vss) %vd(b3 vss)
+ %vd(d0 vss) %vd(d1 vss) %vd(d2 vss) %vd(d3 vss) %vd(d4 vss) %vd(d5 vss) %vd(d6 vss) %vd(d7 vss) %vd(d8 vss)
+ %vd(n0 vss) %vd(n1 vss) %vd(n2 vss) %vd(n3 vss) %vd(n4 vss)
+ %vd(pfd_en vss) %vd(buf_en vss) %vd(bias_en vss) %vd(released vss)] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
.ends
