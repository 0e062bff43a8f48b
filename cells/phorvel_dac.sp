.subckt phorvel_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 icopy idac byp vdd vss

* REFERENCE DIODE AND FILTER
Npref icopy icopy vdd vdd pmos_lvt l=20n nfin=6 nf=111 $ 666 fins for a 25% span in f; minimum L halves the gate's settling time
Rfilter icopy line {500k*res_scale} $ 23 kHz with Cfilter, below the jitter band, for the band bank's and bias's noise
Cfilter line vdd {14p*cap_scale} $ to vdd, as the sources
Nbypass line bypn icopy vdd pmos_lvt l=20n nfin=8 nf=2 $ a few kOhm, so the line follows icopy with byp high
Nbypinvp bypn byp vdd vdd pmos_lvt l=20n nfin=1 $ drives one gate
Nbypinvn bypn byp vss vss nmos_lvt l=20n nfin=1 $ drives one gate

* BINARY SOURCES
Npc0 m0 line vdd vdd pmos_lvt l=20n nfin=1 $ one LSB
Npc1 m1 line vdd vdd pmos_lvt l=20n nfin=2 $ binary
Npc2 m2 line vdd vdd pmos_lvt l=20n nfin=4 $ binary
Npc3 m3 line vdd vdd pmos_lvt l=20n nfin=8 $ binary
Npc4 m4 line vdd vdd pmos_lvt l=20n nfin=8 nf=2 $ binary
Npc5 m5 line vdd vdd pmos_lvt l=20n nfin=8 nf=4 $ binary
Npc6 m6 line vdd vdd pmos_lvt l=20n nfin=8 nf=8 $ binary
Npc7 m7 line vdd vdd pmos_lvt l=20n nfin=8 nf=16 $ binary
Npc8 m8 line vdd vdd pmos_lvt l=20n nfin=8 nf=32 $ binary

* STEERING
* A cleared bit steers its current to vss through the PMOS, so the source's drain moves about 0.1 V
* and the shared gate gets only a small kick when the code changes.
Nson0 idac d0 m0 vss nmos_lvt l=20n nfin=1 $ smallest switch
Nsoff0 vss d0 m0 vdd pmos_lvt l=20n nfin=1 $ as on side
Nson1 idac d1 m1 vss nmos_lvt l=20n nfin=1 $ drop is negligible at 2 LSB
Nsoff1 vss d1 m1 vdd pmos_lvt l=20n nfin=1 $ as on side
Nson2 idac d2 m2 vss nmos_lvt l=20n nfin=1 $ drop is negligible at 4 LSB
Nsoff2 vss d2 m2 vdd pmos_lvt l=20n nfin=1 $ as on side
Nson3 idac d3 m3 vss nmos_lvt l=20n nfin=2 $ scales with the branch from here
Nsoff3 vss d3 m3 vdd pmos_lvt l=20n nfin=2 $ as on side
Nson4 idac d4 m4 vss nmos_lvt l=20n nfin=4 $ binary
Nsoff4 vss d4 m4 vdd pmos_lvt l=20n nfin=4 $ as on side
Nson5 idac d5 m5 vss nmos_lvt l=20n nfin=8 $ binary
Nsoff5 vss d5 m5 vdd pmos_lvt l=20n nfin=8 $ as on side
Nson6 idac d6 m6 vss nmos_lvt l=20n nfin=8 nf=2 $ binary
Nsoff6 vss d6 m6 vdd pmos_lvt l=20n nfin=8 nf=2 $ as on side
Nson7 idac d7 m7 vss nmos_lvt l=20n nfin=8 nf=4 $ binary
Nsoff7 vss d7 m7 vdd pmos_lvt l=20n nfin=8 nf=4 $ as on side
Nson8 idac d8 m8 vss nmos_lvt l=20n nfin=8 nf=8 $ binary
Nsoff8 vss d8 m8 vdd pmos_lvt l=20n nfin=8 nf=8 $ as on side

* WIRE LOADS
Cw_line line vss {0.15f*wire_scale}
Cw_bypn bypn vss {0.15f*wire_scale}
Cw_m0 m0 vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_m3 m3 vss {0.15f*wire_scale}
Cw_m4 m4 vss {0.15f*wire_scale}
Cw_m5 m5 vss {0.15f*wire_scale}
Cw_m6 m6 vss {0.15f*wire_scale}
Cw_m7 m7 vss {0.15f*wire_scale}
Cw_m8 m8 vss {0.15f*wire_scale}
.ends phorvel_dac
