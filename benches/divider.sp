* phorvel divider: input cycles per fb period, each modulus restarted by its own en pulse
.include header.spice
.include cells.spice
.options method=trap klu abstol=1e-9 vntol=1e-5
.param period=250p first=350p

* SUPPLIES
Vdiv vdd_div 0 PWL(0 0 100p {vdd})
Vdrv vdd_drv 0 PWL(0 0 100p {vdd})

* INPUT, AS THE RING'S LEVEL-RESTORE STAGE
* The source falls at each scheduled edge, so the divider's input rises there plus the stage delay.
Vclk clk_src 0 PULSE({vdd} 0 {first} 15p 15p {period/2-15p} {period})
Rclk clk_src clk_gate 1k
Cw_clk_gate clk_gate 0 {0.5f*wire_scale}
Ndrv_p in clk_gate vdd_drv vdd_drv pmos_lvt l=20n nfin=8
Ndrv_n in clk_gate 0 0 nmos_lvt l=20n nfin=4
Cw_in in 0 {1f*wire_scale}
* output buffer's input gate
Nbuf_p buf_x in vdd_drv vdd_drv pmos_rvt l=20n nfin=2
Nbuf_n buf_x in 0 0 nmos_rvt l=20n nfin=3
Cbuf_x buf_x 0 {0.15f*wire_scale}

* LOGIC PINS THROUGH 1 KOHM
Ven en_src 0 PWL(0 0 100p 0 1.1525n 0 1.1725n {vdd} 14.1525n {vdd} 14.1725n 0)
Ren en_src en 1k
Cw_en en 0 {0.5f*wire_scale}
Vn0 n0_src 0 0
Rn0 n0_src n0 1k
Cw_n0 n0 0 {0.5f*wire_scale}
Vn1 n1_src 0 0
Rn1 n1_src n1 1k
Cw_n1 n1 0 {0.5f*wire_scale}
Vn2 n2_src 0 0
Rn2 n2_src n2 1k
Cw_n2 n2 0 {0.5f*wire_scale}
Vn3 n3_src 0 0
Rn3 n3_src n3 1k
Cw_n3 n3 0 {0.5f*wire_scale}
Vn4 n4_src 0 PWL(0 0 100p {vdd})
Rn4 n4_src n4 1k
Cw_n4 n4 0 {0.5f*wire_scale}

* DIVIDER AND LOAD
Xdiv in n0 n1 n2 n3 n4 en fb vdd_div 0 phorvel_divider
Cfb fb 0 3f

.control
set filetype=binary
* RUN
tran 5p 14.85n 0 5p
write divider.raw v(in) v(fb) v(en) i(vdiv)

.endc
.end
