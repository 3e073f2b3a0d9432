Pufcyc offset_mc: 0.35 V then 0.85 V, one conversion each
* for offset and gain error over mismatch (scripts/offset_mc.py, outside CI)
.include ../cells/pufcyc_core.spice
.include lib/sources.spice
.include lib/converter.spice
* the supply ramps up in the first 100 ns, in sleep: with it on at t = 0, the operating point
* of two ss_cold samples (17 and 20) failed (doc/failures.md F41)
vdd  vdd 0 pwl(0 0 100n {vdd})
vddc vddc 0 pwl(0 0 100n {vdd})
vr0  vr0i 0 0.3
vr1  vr1i 0 0.6
vr2  vr2i 0 0.9
xref vr0i vr1i vr2i vr0 vr1 vr2 0 pufcyc_refs
vclk cki 0 pulse({vdd} 0 0.25u 0.5n 0.5n 124.5n 250n)
xck  cki clk vddc 0 pufcyc_ckdrv
* EN 100 ns before the edge e0 = 1.25 us, as convert.sp
ven  en 0 pwl(0 0 1.15u 0 1.1505u {vdd})
vfst fast 0 0
* frame 1 samples 0.35 V (as the README's example); VIN moves 50 ns after set A's tops open,
* as in dc_sweep.sp; frame 2 samples 0.85 V; codes with valid at 4.5 and 7.0 us
vin  vins 0 pwl(0 0.35 2.55u 0.35 2.555u 0.85)
xvs  vins vin 0 pufcyc_vsrc
xadc vdd 0 en clk fast vin vr0 vr1 vr2 c7 c6 c5 c4 c3 c2 c1 c0 valid qh ql pufcyc_adc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(vin) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* print step 0.5 ns, as dc_sweep.sp (doc/failures.md F40)
tran 0.5n 7.1u
write offset_mc.raw v(en) v(vin) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
