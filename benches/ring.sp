* phorvel ring, band bank and DAC: frequency and power at static band, code and vprop
.include header.spice
.include cells.spice
.options method=trap klu
.param rest=0.335

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vband vdd_band 0 {vdd}
Vdac vdd_dac 0 {vdd}

* BIAS
* iunit follows the bias generator's law (20 uA at 0.7 V over the corner's resistor) in place of the cell
Iunit 0 iunit {20u*vdd/0.7/res_scale}
Vrest vrest 0 {rest}
Rrest vrest vprop 5k

* CONTROLS
* byp is held high, so the filtered lines follow their diodes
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
Cload out 0 2f

* Each point starts from these initial conditions, not from an operating point: the ring's operating point
* is a metastable one, and at -40 C every stepping strategy met singular matrices on the way to it. The
* command adds the lines' start at the point's band, from an operating point of the band path and DAC
* alone, because the ring's lines take microseconds to settle from zero and the DAC's line 200 ns from vdd.
.ic v(xring.ring1)=0

.control
set wr_singlescale
* POINTS
.endc
.end
