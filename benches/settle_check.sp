* phorvel ring, band bank and DAC: filtered lines after the bypass opens, ring oscillating
.include header.spice
.include cells.spice
* reltol is 1e-5, because at 1e-4 the KCL error under the coarse devices' gate charge currents drove gn up
* about 76 uV a microsecond at ss and 125 C, six times the lines' own settling.
.options method=trap klu reltol=1e-5 noopiter gminsteps=0
.param rest=0.335 open=60n stop=460n

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vband vdd_band 0 {vdd}
Vdac vdd_dac 0 {vdd}

* BIAS
Iunit 0 iunit {20u*vdd/0.7/res_scale}
Vrest vrest 0 {rest}
Rrest vrest vprop 5k

* CONTROLS
Vbyp byp 0 PWL(0 {vdd} {open} {vdd} {open+20p} 0)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* DAC CODE
Vd0 d0 0 0

* BLOCKS
Xband b0 b1 b2 b3 iunit iband icopy vdd_band 0 phorvel_band
Xdac d0 icopy idac byp vdd_dac 0 phorvel_dac
Xring iband idac vprop byp out vdd_ring 0 phorvel_ring

* LOADS
Cload out 0 2f

* The operating point is taken with ring1 held low, so the ring leaves its metastable point at once. The
* bypass stays closed for 60 ns, because the ring's start kicks gn by about 30 uV through the coarse sinks'
* gate-drain capacitance, and the switches pull that back with about 16 ns.
.ic v(xring.ring1)=0
.tran 5p {stop} 0 5p

.control
set wr_singlescale
* POINTS
.endc
.end
