* phorvel ring, band bank and DAC: filtered lines settling after the bypass opens, ring held
.include header.spice
.include cells.spice
* reltol is ten times tighter than the default, because at 1e-3 the KCL error alone drifts a line behind
* 1 MOhm by about 90 uV a microsecond. abstol and vntol stay at their defaults for the nA-level leakage.
* Gear in place of trap: with steps of 20 ns, trap rang from point to point on the diodes (about 190 uV on
* pgate at tt), and the lines averaged that ringing.
.options method=gear klu reltol=1e-4
.param rest=0.335 open=2u stop=60u hold=0.35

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
* byp opens at t = open, as the sequencer opens it before tracking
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

* The command runs the ring as phorvel_ring_held, a copy of the cell with ring1, ring2 and ring3 held at
* hold (vdd/2, the mean of a full swing), so every stage carries its starved current and the transient can
* take long steps. The held state is checked against an oscillating run in
* benches/settle_check.sp.
* The command runs this deck from its operating point, which holds the DAC's off cells' floating source
* nodes at their leakage balance. At ss and -40 C every stepping strategy failed, and there it starts from
* the band path's lines and the supplies with uic, with the bypass holding the lines on their diodes until
* it opens. The first step is 10 ps, because from a 1 ns first step the start at -40 C failed on iunit.
.ic v(vdd_ring)=0
.tran 10p {stop} 0 20n uic

.control
set wr_singlescale
* POINTS
.endc
.end
