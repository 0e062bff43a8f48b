* phorvel ring, band bank and DAC: drift of the ring after the bypass opens
.include header.spice
.include cells.spice
* reltol is ten times tighter than the default: at the default the lines' large gate charge currents leave a
* KCL error that moved gn by about 90 uV a microsecond at tt, most of the drift this deck measures.
.options method=trap klu reltol=1e-4 noopiter gminsteps=0
.param rest=0.335 pulse=0 open=20n

* SUPPLIES
Vring vdd_ring 0 {vdd}
Vband vdd_band 0 {vdd}
Vdac vdd_dac 0 {vdd}

* BIAS
* iunit follows the bias generator's law (20 uA at 0.7 V over the corner's resistor) in place of the cell
Iunit 0 iunit {20u*vdd/0.7/res_scale}
* vprop at rest, or pulsed as the proportional path does in lock: +pulse then -pulse for 150 ps,
* each in its own 4 ns reference cycle
Vrest vrest 0 PULSE({rest} {rest+pulse} 50n 20p 20p 110p 8n)
Vkick vsum vrest PULSE(0 {-pulse} 54n 20p 20p 110p 8n)
Rrest vsum vprop 5k

* CONTROLS
* byp is high in the operating point and opens at t = open, as the sequencer opens it before tracking
Vbyp byp 0 PWL(0 {vdd} {open} {vdd} {open+20p} 0)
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

* Each point starts from its operating point with ring1 held low, so the ring leaves its metastable
* point at once and the 20 pF lines start settled.
.ic v(xring.ring1)=0
.tran 5p 1.05u 0 5p

.control
set wr_singlescale
* POINTS
run
wrdata drift.txt v(out)
.endc
.end
