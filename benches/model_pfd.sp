* phorvel PFD: UP and DN widths with ref and fb near alignment
.include header.spice
.include cells.spice
.options method=trap klu
.param period=4n first=1n edge=20p
.param offset0=0 offset1=30p offset2=-30p offset3=0

* SUPPLY
* A ramp from zero, because at ff and -40 C the latches give no operating point with the supply up
Vdd vdd 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* DRIVE THROUGH 1 KOHM
Ven en_src 0 PWL(0 0 {first/2} 0 {first/2+edge} {vdd})
Ren en_src en 1k
Vref ref_src 0 PWL(0 0
+ {first} 0 {first+edge} {vdd} {first+period/2} {vdd} {first+period/2+edge} 0
+ {first+period} 0 {first+period+edge} {vdd} {first+1.5*period} {vdd} {first+1.5*period+edge} 0
+ {first+2*period} 0 {first+2*period+edge} {vdd} {first+2.5*period} {vdd} {first+2.5*period+edge} 0
+ {first+3*period} 0 {first+3*period+edge} {vdd} {first+3.5*period} {vdd} {first+3.5*period+edge} 0)
Rref ref_src ref 1k
Vfb fb_src 0 PWL(0 0
+ {first+offset0} 0 {first+offset0+edge} {vdd} {first+offset0+period/2} {vdd} {first+offset0+period/2+edge} 0
+ {first+period+offset1} 0 {first+period+offset1+edge} {vdd}
+ {first+1.5*period+offset1} {vdd} {first+1.5*period+offset1+edge} 0
+ {first+2*period+offset2} 0 {first+2*period+offset2+edge} {vdd}
+ {first+2.5*period+offset2} {vdd} {first+2.5*period+offset2+edge} 0
+ {first+3*period+offset3} 0 {first+3*period+offset3+edge} {vdd}
+ {first+3.5*period+offset3} {vdd} {first+3.5*period+offset3+edge} 0)
Rfb fb_src fb 1k

* BLOCKS
Xpfd ref fb en up upb dn dnb vdd vss phorvel_pfd
Xsampler ref fb up dn bb psign vdd vss phorvel_sampler

* LOADS
* The pump's switch gates. S2 and S3 join the M5 drain to the output or to the dump node, and all three sit
* near the rest voltage in either state.
Vpump_out pump_out 0 {0.48*vdd}
Nload_s2np pump_out up pump_out vss nmos_lvt l=20n nfin=4 nf=6
Nload_s3p pump_out up pump_out vdd pmos_lvt l=20n nfin=4 nf=12
Nload_s2p pump_out upb pump_out vdd pmos_lvt l=20n nfin=4 nf=12
Nload_s3np pump_out upb pump_out vss nmos_lvt l=20n nfin=4 nf=6
Nload_s2n pump_out dn pump_out vss nmos_lvt l=20n nfin=4 nf=12
Nload_s3pn pump_out dn pump_out vdd pmos_lvt l=20n nfin=4 nf=6
Nload_s2pn pump_out dnb pump_out vdd pmos_lvt l=20n nfin=4 nf=6
Nload_s3n pump_out dnb pump_out vss nmos_lvt l=20n nfin=4 nf=12
Cw_ref ref 0 {1f*wire_scale}
Cw_fb fb 0 {0.5f*wire_scale}
Cw_en en 0 {0.5f*wire_scale}
Cw_up up 0 {0.5f*wire_scale}
Cw_upb upb 0 {0.5f*wire_scale}
Cw_dn dn 0 {0.5f*wire_scale}
Cw_dnb dnb 0 {0.5f*wire_scale}
Cw_bb bb 0 {0.5f*wire_scale}
Cw_psign psign 0 {0.5f*wire_scale}

.tran 1p {first+4*period}
.meas tran ref0 when v(ref)={vdd/2} rise=1
.meas tran ref1 when v(ref)={vdd/2} rise=2
.meas tran ref2 when v(ref)={vdd/2} rise=3
.meas tran ref3 when v(ref)={vdd/2} rise=4
.meas tran fb0 when v(fb)={vdd/2} rise=1
.meas tran fb1 when v(fb)={vdd/2} rise=2
.meas tran fb2 when v(fb)={vdd/2} rise=3
.meas tran fb3 when v(fb)={vdd/2} rise=4
.meas tran up_rise0 when v(up)={vdd/2} rise=1
.meas tran up_rise1 when v(up)={vdd/2} rise=2
.meas tran up_rise2 when v(up)={vdd/2} rise=3
.meas tran up_rise3 when v(up)={vdd/2} rise=4
.meas tran up_fall0 when v(up)={vdd/2} fall=1
.meas tran up_fall1 when v(up)={vdd/2} fall=2
.meas tran up_fall2 when v(up)={vdd/2} fall=3
.meas tran up_fall3 when v(up)={vdd/2} fall=4
.meas tran dn_rise0 when v(dn)={vdd/2} rise=1
.meas tran dn_rise1 when v(dn)={vdd/2} rise=2
.meas tran dn_rise2 when v(dn)={vdd/2} rise=3
.meas tran dn_rise3 when v(dn)={vdd/2} rise=4
.meas tran dn_fall0 when v(dn)={vdd/2} fall=1
.meas tran dn_fall1 when v(dn)={vdd/2} fall=2
.meas tran dn_fall2 when v(dn)={vdd/2} fall=3
.meas tran dn_fall3 when v(dn)={vdd/2} fall=4
.end
