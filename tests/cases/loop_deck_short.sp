Phorvel loop at 4.0 GHz on transistors, logic co-simulated
.include /build/tt/header.spice
.include /build/tt/cells_pll.sp
.include /repo/benches/phorvel_logic_cosim.sp
Vs_bias vdd_bias 0 0.7000
Vs_ring vdd_ring 0 0.7000
Xpll ref clk_out fb bb psign b0 b1 b2 b3 vdd_bias vdd_ring 0 phorvel_pll_mismatch
Cstub clk_out 0 {25f*wire_scale}
Vref refsrc 0 PWL(0.000000n 0.0000 2.000000n 0.0000 2.020000n 0.7000)
Rref refsrc ref 1000
Xlogic refsrc 0 bb 0 b0 b1 b2 b3 released vdd_logic 0 phorvel_logic_cosim
Vs_logic vdd_logic 0 0.7000
.ic v(b0)=0.70000 v(b1)=0.00000 v(b2)=0.00000 v(b3)=0.70000 v(ref)=0.00000 v(xpll.vprop)=0.33500
.ic v(xpll.xring.ring1)=0.70000 v(xpll.xring.ring2)=0.00000
.options method=trap klu cshunt=1e-17 reltol=1e-4
.control
tran 5.000e-12 712.000n 0 5.000e-12
.endc
.end
