* Each block has its own supply pin so that a testbench can read power by block. The logic's outputs and
* the reference reach the blocks through the 1 kOhm drivers of the testbench, with no buffer between. byp
* reaches the ring and the DAC, which take it in once their current filters are in.
.subckt phorvel_pll ref clk_out fb bb psign b0 b1 b2 b3 d0 d1 d2 d3 d4 d5 d6 d7 d8 n0 n1 n2 n3 n4
+ pfd_en div_en buf_en bias_en byp vdd_bias vdd_pfd vdd_pump vdd_rc vdd_sampler vdd_ring vdd_band vdd_dac vdd_div vdd_buf vss

* BLOCKS
Xbias bias_en icp_up icp_dn iaux_up iaux_dn iunit vbn_casc vbp_casc vdd_bias vss phorvel_bias
Xpfd ref fb pfd_en up upb dn dnb vdd_pfd vss phorvel_pfd
Xpump up upb dn dnb vprop icp_up icp_dn iaux_up iaux_dn vbn_casc vbp_casc vdd_pump vss phorvel_pump
Xrc vprop vdd_rc vss phorvel_rcnode
Xsampler ref fb up dn bb psign vdd_sampler vss phorvel_sampler
Xband b0 b1 b2 b3 iunit iband icopy vdd_band vss phorvel_band
Xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 icopy idac byp vdd_dac vss phorvel_dac
Xring iband idac vprop byp ring_out vdd_ring vss phorvel_ring
Xdiv ring_out n0 n1 n2 n3 n4 div_en fb vdd_div vss phorvel_divider
Xbuf ring_out buf_en clk_out vdd_buf vss phorvel_buffer

* WIRE LOADS
Cw_ref ref vss {1f*wire_scale}
Cw_ring_out ring_out vss {1f*wire_scale}
Cw_icp_up icp_up vss {1f*wire_scale}
Cw_icp_dn icp_dn vss {1f*wire_scale}
Cw_iaux_up iaux_up vss {1f*wire_scale}
Cw_iaux_dn iaux_dn vss {1f*wire_scale}
Cw_iunit iunit vss {1f*wire_scale}
Cw_vbn_casc vbn_casc vss {1f*wire_scale}
Cw_vbp_casc vbp_casc vss {1f*wire_scale}
Cw_fb fb vss {0.5f*wire_scale}
Cw_up up vss {0.5f*wire_scale}
Cw_upb upb vss {0.5f*wire_scale}
Cw_dn dn vss {0.5f*wire_scale}
Cw_dnb dnb vss {0.5f*wire_scale}
Cw_vprop vprop vss {0.5f*wire_scale}
Cw_bb bb vss {0.5f*wire_scale}
Cw_psign psign vss {0.5f*wire_scale}
Cw_iband iband vss {0.5f*wire_scale}
Cw_icopy icopy vss {0.5f*wire_scale}
Cw_idac idac vss {0.5f*wire_scale}
Cw_b0 b0 vss {0.5f*wire_scale}
Cw_b1 b1 vss {0.5f*wire_scale}
Cw_b2 b2 vss {0.5f*wire_scale}
Cw_b3 b3 vss {0.5f*wire_scale}
Cw_d0 d0 vss {0.5f*wire_scale}
Cw_d1 d1 vss {0.5f*wire_scale}
Cw_d2 d2 vss {0.5f*wire_scale}
Cw_d3 d3 vss {0.5f*wire_scale}
Cw_d4 d4 vss {0.5f*wire_scale}
Cw_d5 d5 vss {0.5f*wire_scale}
Cw_d6 d6 vss {0.5f*wire_scale}
Cw_d7 d7 vss {0.5f*wire_scale}
Cw_d8 d8 vss {0.5f*wire_scale}
Cw_n0 n0 vss {0.5f*wire_scale}
Cw_n1 n1 vss {0.5f*wire_scale}
Cw_n2 n2 vss {0.5f*wire_scale}
Cw_n3 n3 vss {0.5f*wire_scale}
Cw_n4 n4 vss {0.5f*wire_scale}
Cw_pfd_en pfd_en vss {0.5f*wire_scale}
Cw_div_en div_en vss {0.5f*wire_scale}
Cw_buf_en buf_en vss {0.5f*wire_scale}
Cw_bias_en bias_en vss {0.5f*wire_scale}
Cw_byp byp vss {0.5f*wire_scale}
.ends phorvel_pll
