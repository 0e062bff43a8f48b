.subckt phorvel_band b0 b1 b2 b3 iunit iband icopy vdd vss

* UNIT DIODE
Nnunit iunit iunit vss vss nmos_lvt l=40n nfin=47 $ 47 fins carry iunit

* BAND CURRENT
Nnbase sbase iunit vss vss nmos_lvt l=40n nfin=4 nf=9 $ 36 fins, so band 0 at code 0 stays under 2.0 GHz with ss devices and resistors 20 % low
Nsbase iband vdd sbase vss nmos_lvt l=20n nfin=4 nf=9 $ always on, matches the bit switches' drop
Nnb0 sb0 iunit vss vss nmos_lvt l=40n nfin=8 $ 8 fins a band step
Nsb0 iband b0 sb0 vss nmos_lvt l=20n nfin=8 $ switch scales with its branch
Nnb1 sb1 iunit vss vss nmos_lvt l=40n nfin=8 nf=2 $ binary
Nsb1 iband b1 sb1 vss nmos_lvt l=20n nfin=8 nf=2 $ binary
Nnb2 sb2 iunit vss vss nmos_lvt l=40n nfin=8 nf=4 $ binary
Nsb2 iband b2 sb2 vss nmos_lvt l=20n nfin=8 nf=4 $ binary
Nnb3 sb3 iunit vss vss nmos_lvt l=40n nfin=8 nf=8 $ binary
Nsb3 iband b3 sb3 vss nmos_lvt l=20n nfin=8 nf=8 $ binary

* DAC REFERENCE COPY
Ncbase cbase iunit vss vss nmos_lvt l=40n nfin=9 nf=2 $ half the band branch, so the fine path carries more current and less noise
Nscbase icopy vdd cbase vss nmos_lvt l=20n nfin=9 nf=2 $ always on
Ncb0 cb0 iunit vss vss nmos_lvt l=40n nfin=4 $ half of bit 0
Nscb0 icopy b0 cb0 vss nmos_lvt l=20n nfin=4 $ switch scales with its branch
Ncb1 cb1 iunit vss vss nmos_lvt l=40n nfin=8 $ binary
Nscb1 icopy b1 cb1 vss nmos_lvt l=20n nfin=8 $ binary
Ncb2 cb2 iunit vss vss nmos_lvt l=40n nfin=8 nf=2 $ binary
Nscb2 icopy b2 cb2 vss nmos_lvt l=20n nfin=8 nf=2 $ binary
Ncb3 cb3 iunit vss vss nmos_lvt l=40n nfin=8 nf=4 $ binary
Nscb3 icopy b3 cb3 vss nmos_lvt l=20n nfin=8 nf=4 $ binary

* WIRE LOADS
Cw_sbase sbase vss {0.15f*wire_scale}
Cw_sb0 sb0 vss {0.15f*wire_scale}
Cw_sb1 sb1 vss {0.15f*wire_scale}
Cw_sb2 sb2 vss {0.15f*wire_scale}
Cw_sb3 sb3 vss {0.15f*wire_scale}
Cw_cbase cbase vss {0.15f*wire_scale}
Cw_cb0 cb0 vss {0.15f*wire_scale}
Cw_cb1 cb1 vss {0.15f*wire_scale}
Cw_cb2 cb2 vss {0.15f*wire_scale}
Cw_cb3 cb3 vss {0.15f*wire_scale}
.ends phorvel_band
