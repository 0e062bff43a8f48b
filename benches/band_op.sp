* phorvel band bank: band and DAC reference currents at each band, outputs held at the ring's and DAC's voltages
.include header.spice
.include cells.spice
.param vband=0.45 vcopy=0.45
* An off branch's source node sits between two cut-off devices. At ff and -40 C one sample's operating point
* converged on a false solution of 1e23 A with that node free, so every node has 1 GOhm to ground and the
* search gets the DAC bench's iterations and gmin. The shunt takes under 1 nA from outputs near 0.5 V.
* The bench writes the shunt here; where a band still lands on a false solution (a node of a cut-off switch
* near a megavolt), it solves that band again with 1 TOhm, then 10 MOhm.
.options rshunt=1e9 itl1=500 gmin=1e-14

* SUPPLIES
Vband_supply vdd_band 0 {vdd}

* BIAS
* iunit follows the bias generator's law (20 uA at 0.7 V over the corner's resistor), as in the ring bench
Iunit 0 iunit {20u*vdd/0.7/res_scale}

* CONTROLS
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* LOADS
* Each output is held at the voltage that the ring's band diode and the DAC's reference put on it at the
* band, from a nominal operating point of the ring's band path.
Vband iband 0 {vband}
Vcopy icopy 0 {vcopy}

* BLOCKS
Xband b0 b1 b2 b3 iunit iband icopy vdd_band 0 phorvel_band

.control
* POINTS
.endc
.end
