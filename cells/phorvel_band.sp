.subckt phorvel_band b0 b1 b2 b3 iunit iband icopy vdd vss

* UNIT DIODE
Nnunit iunit iunit vss vss nmos_lvt l=40n nfin=47 nf=8 $ 376 fins carry iunit; every device of the bank has 8 times its first cut's fins at the same ratios, so the 15 mV/sqrt(fin) threshold mismatch keeps the worst of 20 samples' band overlap above 25 %

* BAND CURRENT
Nnbase sbase iunit vss vss nmos_lvt l=40n nfin=4 nf=72 $ 288 fins, 36 units of 8, so band 0 at code 0 stays under 2.0 GHz with ss devices and resistors 20 % low
Nsbase iband vdd sbase vss nmos_lvt l=20n nfin=4 nf=72 $ always on, matches the bit switches' drop
Nnb0 sb0 iunit vss vss nmos_lvt l=40n nfin=8 nf=8 $ 64 fins a band step
Nsb0 iband b0 sb0 vss nmos_lvt l=20n nfin=8 nf=8 $ switch scales with its branch
Nnb1 sb1 iunit vss vss nmos_lvt l=40n nfin=8 nf=16 $ binary
Nsb1 iband b1 sb1 vss nmos_lvt l=20n nfin=8 nf=16 $ binary
Nnb2 sb2 iunit vss vss nmos_lvt l=40n nfin=8 nf=32 $ binary
Nsb2 iband b2 sb2 vss nmos_lvt l=20n nfin=8 nf=32 $ binary
Nnb3 sb3 iunit vss vss nmos_lvt l=40n nfin=8 nf=64 $ binary
Nsb3 iband b3 sb3 vss nmos_lvt l=20n nfin=8 nf=64 $ binary

* DAC REFERENCE COPY
Ncbase cbase iunit vss vss nmos_lvt l=40n nfin=9 nf=16 $ 144 fins, half the band branch, so the fine path carries more current and less noise
Nscbase icopy vdd cbase vss nmos_lvt l=20n nfin=9 nf=16 $ always on
Ncb0 cb0 iunit vss vss nmos_lvt l=40n nfin=4 nf=8 $ 32 fins, half of bit 0
Nscb0 icopy b0 cb0 vss nmos_lvt l=20n nfin=4 nf=8 $ switch scales with its branch
Ncb1 cb1 iunit vss vss nmos_lvt l=40n nfin=8 nf=8 $ binary
Nscb1 icopy b1 cb1 vss nmos_lvt l=20n nfin=8 nf=8 $ binary
Ncb2 cb2 iunit vss vss nmos_lvt l=40n nfin=8 nf=16 $ binary
Nscb2 icopy b2 cb2 vss nmos_lvt l=20n nfin=8 nf=16 $ binary
Ncb3 cb3 iunit vss vss nmos_lvt l=40n nfin=8 nf=32 $ binary
Nscb3 icopy b3 cb3 vss nmos_lvt l=20n nfin=8 nf=32 $ binary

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
