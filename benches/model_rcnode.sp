* phorvel RC node: rest voltage, resistance and capacitance from level steps through 1 kOhm
.include header.spice
.include cells.spice
.options method=trap klu
.param level_a=0.20 level_b=0.50 level_c=0.35
.param hold=2.5n edge=20p

* SUPPLY
Vdd vdd 0 {vdd}

* DRIVE
Vdrive drive 0 PWL(0 {level_a*vdd} {hold} {level_a*vdd} {hold+edge} {level_b*vdd}
+ {2*hold} {level_b*vdd} {2*hold+edge} {level_c*vdd})
Rdrive drive node 1k

* BLOCKS
Xrc node vdd 0 phorvel_rcnode

* LOADS
* The ring's proportional input device, with its drain and source near their operating voltages
Cw_vprop node 0 {0.5f*wire_scale}
Nload_fast load_d node load_s 0 nmos_slvt l=40n nfin=8 nf=8
Vload_d load_d 0 {vdd-0.3}
Vload_s load_s 0 0.1

.tran 1p {3*hold}
.control
set wr_singlescale
run
wrdata rcnode.txt v(node) v(drive)
.endc
.end
