.subckt phorvel_ring iband idac vprop byp out vdd vss

* BAND PATH
* Each degeneration resistor is 25.4 kOhm (NMOS) or 33.5 kOhm (PMOS) over its device's fin count, so every
* copy matches its diode's density and drop.
Npband iband iband pbs vdd pmos_lvt l=20n nfin=7 nf=3 $ takes iband
Rpband vdd pbs {1.6k*res_scale} $ g_m/I near 5 /V at the top band
Npncopy nband iband pcs vdd pmos_lvt l=20n nfin=7 nf=12 $ 4x iband into gn's diode, so 10 pF precharges in time
Rpncopy vdd pcs {400*res_scale}
Nnband nband nband nbs vss nmos_lvt l=20n nfin=8 nf=8 $ drives gn
Rnband nbs vss {397*res_scale}
Npnref nref iband prs vdd pmos_lvt l=20n nfin=7 nf=3 $ 1:1 into a diode off the lines, so gp need not wait for gn
Rpnref vdd prs {1.6k*res_scale}
Nnref nref nref nrs vss nmos_lvt l=20n nfin=8 nf=2 $ small and fast
Rnref nrs vss {1.59k*res_scale}
Nnpcopy pgate nref ncs vss nmos_lvt l=20n nfin=8 nf=10 $ 5x iband into gp's diode
Rnpcopy ncs vss {318*res_scale}
Npgate pgate pgate pgs vdd pmos_lvt l=20n nfin=8 nf=13 $ drives gp
Rpgate vdd pgs {321*res_scale}

* LINE FILTERS
* Only the coarse sources and sinks hang on gn and gp. Their gate current does not follow the loop, so the
* leakage through the resistors is a static shift.
Rfn nband gn {1.08meg*res_scale} $ 15 kHz; gn's gates leak little, so C is small and R large
Cfn gn vss {10p*cap_scale}
Nbyn gn byp nband vss nmos_slvt l=20n nfin=8 nf=4 $ gn stays under 0.4 V, so an NMOS switch keeps 0.3 V of drive
Rfp pgate gp {270k*res_scale} $ 30 kHz; the PMOS gates leak about 0.4 nA at 125 C, so R is small and C large
Cfp gp vss {20p*cap_scale} $ to vss, so gp starts low at power-up and Npgate pulls it up at full strength
Nbyp gp byp pgate vss nmos_slvt l=20n nfin=8 nf=4 $ gp sits near 0.4 V

* FINE PATH
Nnfine idac idac vss vss nmos_lvt l=40n nfin=8 nf=2 $ DAC and proportional currents, low impedance
Nnfcopy pfine idac vss vss nmos_lvt l=40n nfin=8 nf=2 $ 1:1 to the PMOS side
Npfine pfine pfine vdd vdd pmos_lvt l=40n nfin=8 nf=2 $ fine sources' diode

* PROPORTIONAL STAGE
Nptref tref iband pts vdd pmos_lvt l=20n nfin=4 $ tail follows the band current, unfiltered
Rptref vdd pts {8.4k*res_scale}
Nntref tref tref vss vss nmos_lvt l=40n nfin=8 nf=7 $ 56 fins for the tail's mismatch
Nntail tail tref vss vss nmos_lvt l=40n nfin=8 nf=7 $ 1:1
Rref_up vdd vref {24k*res_scale}
Rref_dn vref vss {22.027k*res_scale}
Cref vref vss {200f*cap_scale}
Nnfast prop vprop tail vss nmos_slvt l=40n nfin=8 nf=8 $ weak inversion at every band, so g_m goes as I over kT/q
Nnrest dump vref tail vss nmos_slvt l=40n nfin=8 nf=8 $ matches the vprop side
Npprop prop prop vdd vdd pmos_lvt l=40n nfin=8 nf=18 $ fast-side diode
Nppcopy idac prop vdd vdd pmos_lvt l=40n nfin=8 nf=8 $ 4/9 of the fast side into the fine diode, sets K_p/f
Npdump dump dump vdd vdd pmos_lvt l=40n nfin=8 nf=18 $ rest-side diode
Nprcopy rsum dump vdd vdd pmos_lvt l=40n nfin=8 nf=8 $ as Nppcopy
Nnrsum rsum rsum vss vss nmos_lvt l=40n nfin=8 nf=8 $ turns the rest side round
Nnrcopy idac rsum vss vss nmos_lvt l=40n nfin=8 nf=8 $ takes the rest side out of the fine diode, so the tail cancels

* RING
Nps1 src1 gp ssp1 vdd pmos_lvt l=20n nfin=8 nf=30 $ coarse source, 11.5x iband
Rps1 vdd ssp1 {139*res_scale}
Npf1 src1 pfine vdd vdd pmos_lvt l=40n nfin=8 nf=11 $ fine source, 5.5x Npfine
Npi1 ring2 ring1 src1 vdd pmos_lvt l=20n nfin=8 nf=84 $ 1.2x the first cut, for the stages' own noise
Nni1 ring2 ring1 snk1 vss nmos_lvt l=20n nfin=8 nf=42 $ as the PMOS
Nnf1 snk1 idac vss vss nmos_lvt l=40n nfin=8 nf=11 $ fine sink, 5.5x Nnfine
Nns1 snk1 gn sns1 vss nmos_lvt l=20n nfin=8 nf=23 $ coarse sink, 11.4x iband
Rns1 sns1 vss {138*res_scale}
Nps2 src2 gp ssp2 vdd pmos_lvt l=20n nfin=8 nf=30 $ as stage 1
Rps2 vdd ssp2 {139*res_scale}
Npf2 src2 pfine vdd vdd pmos_lvt l=40n nfin=8 nf=11 $ as stage 1
Npi2 ring3 ring2 src2 vdd pmos_lvt l=20n nfin=8 nf=84 $ as stage 1
Nni2 ring3 ring2 snk2 vss nmos_lvt l=20n nfin=8 nf=42 $ as stage 1
Nnf2 snk2 idac vss vss nmos_lvt l=40n nfin=8 nf=11 $ as stage 1
Nns2 snk2 gn sns2 vss nmos_lvt l=20n nfin=8 nf=23 $ as stage 1
Rns2 sns2 vss {138*res_scale}
Nps3 src3 gp ssp3 vdd pmos_lvt l=20n nfin=8 nf=30 $ as stage 1
Rps3 vdd ssp3 {139*res_scale}
Npf3 src3 pfine vdd vdd pmos_lvt l=40n nfin=8 nf=11 $ as stage 1
Npi3 ring1 ring3 src3 vdd pmos_lvt l=20n nfin=8 nf=84 $ as stage 1
Nni3 ring1 ring3 snk3 vss nmos_lvt l=20n nfin=8 nf=42 $ as stage 1
Nnf3 snk3 idac vss vss nmos_lvt l=40n nfin=8 nf=11 $ as stage 1
Nns3 snk3 gn sns3 vss nmos_lvt l=20n nfin=8 nf=23 $ as stage 1
Rns3 sns3 vss {138*res_scale}

* LEVEL RESTORE
Npr1 mid ring1 vdd vdd pmos_lvt l=20n nfin=4 $ small, keeps ring1's load near the others
Nnr1 mid ring1 vss vss nmos_lvt l=20n nfin=2 $ trip near mid-rail
Npr2 out mid vdd vdd pmos_lvt l=20n nfin=8 $ 2 fF at 7 GHz
Nnr2 out mid vss vss nmos_lvt l=20n nfin=4 $ trip near mid-rail

* WIRE LOADS
Cw_pbs pbs vss {0.15f*wire_scale}
Cw_pcs pcs vss {0.15f*wire_scale}
Cw_nband nband vss {0.15f*wire_scale}
Cw_nbs nbs vss {0.15f*wire_scale}
Cw_ncs ncs vss {0.15f*wire_scale}
Cw_pgate pgate vss {0.15f*wire_scale}
Cw_nref nref vss {0.15f*wire_scale}
Cw_nrs nrs vss {0.15f*wire_scale}
Cw_prs prs vss {0.15f*wire_scale}
Cw_pgs pgs vss {0.15f*wire_scale}
Cw_gn gn vss {0.15f*wire_scale}
Cw_gp gp vss {0.15f*wire_scale}
Cw_pfine pfine vss {0.15f*wire_scale}
Cw_tref tref vss {0.15f*wire_scale}
Cw_pts pts vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_prop prop vss {0.15f*wire_scale}
Cw_dump dump vss {0.15f*wire_scale}
Cw_rsum rsum vss {0.15f*wire_scale}
Cw_src1 src1 vss {0.15f*wire_scale}
Cw_src2 src2 vss {0.15f*wire_scale}
Cw_src3 src3 vss {0.15f*wire_scale}
Cw_ssp1 ssp1 vss {0.15f*wire_scale}
Cw_ssp2 ssp2 vss {0.15f*wire_scale}
Cw_ssp3 ssp3 vss {0.15f*wire_scale}
Cw_snk1 snk1 vss {0.15f*wire_scale}
Cw_snk2 snk2 vss {0.15f*wire_scale}
Cw_snk3 snk3 vss {0.15f*wire_scale}
Cw_sns1 sns1 vss {0.15f*wire_scale}
Cw_sns2 sns2 vss {0.15f*wire_scale}
Cw_sns3 sns3 vss {0.15f*wire_scale}
Cw_ring1 ring1 vss {0.15f*wire_scale}
Cw_ring2 ring2 vss {0.15f*wire_scale}
Cw_ring3 ring3 vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
.ends phorvel_ring
