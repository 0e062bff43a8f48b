* phorvel ring, band bank and DAC: precharge of the filtered lines from power-up
.include header.spice
.include cells.spice
.options method=trap klu
.param rest=0.335 bias_start=100n

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vband vdd_band 0 {vdd}
Vdac vdd_dac 0 {vdd}

* BIAS
* iunit follows the bias generator's law (20 uA at 0.7 V over the corner's resistor) in place of the cell,
* and ramps on over 10 ns from bias_start after bias_en (t = 0), when the bias generator has started
Iunit 0 iunit PWL(0 0 {bias_start} 0 {bias_start+10n} {20u*vdd/0.7/res_scale})
Vrest vrest 0 {rest}
Rrest vrest vprop 5k

* CONTROLS
* The sequencer holds byp high through the bias settle and the band search
Vbyp byp 0 {vdd}
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* DAC CODE
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0

* BLOCKS
Xband b0 b1 b2 b3 iunit iband icopy vdd_band 0 phorvel_band
Xdac d0 d1 d2 d3 d4 d5 d6 d7 d8 icopy idac byp vdd_dac 0 phorvel_dac
Xring iband idac vprop byp out vdd_ring 0 phorvel_ring

* LOADS
* The PLL top's wire loads on the nets between the blocks: without them iunit had nothing but the ideal
* source and the unit diode, and at ss and -40 C the run stopped there with a time step too small.
Cload out 0 2f
Cw_iunit iunit 0 {1f*wire_scale}
Cw_iband iband 0 {0.5f*wire_scale}
Cw_icopy icopy 0 {0.5f*wire_scale}
Cw_idac idac 0 {0.5f*wire_scale}

* Every node starts from zero, as at power-up, apart from ring1, which starts the ring.
.ic v(xring.ring1)=0.6
.tran 20p 1.5u 0 20p uic

.control
set wr_singlescale
* POINTS
run
wrdata precharge.txt v(xring.gn) v(xring.gp)
.endc
.end
