Pufcyc dc_sweep: eight DC inputs, one conversion each
.include ../cells/pufcyc_core.spice
.include lib/sources.spice
.include lib/converter.spice
vdd  vdd 0 {vdd}
vddc vddc 0 {vdd}
vr0  vr0i 0 0.3
vr1  vr1i 0 0.6
vr2  vr2i 0 0.9
xref vr0i vr1i vr2i vr0 vr1 vr2 0 pufcyc_refs
vclk cki 0 pulse({vdd} 0 0.25u 0.5n 0.5n 124.5n 250n)
xck  cki clk vddc 0 pufcyc_ckdrv
* EN 100 ns before the edge e0 = 1.25 us; after the four-clock wait the frames run back to back
ven  en 0 pwl(0 0 1.15u 0 1.1505u {vdd})
vfst fast 0 0
* 0.32 to 0.88 V in 80 mV steps. Frame k samples when set A's tops open (start of its clock 1,
* 2.5 + 2.5 (k - 1) us); VIN moves 50 ns later, nine clocks before the next sample; code k
* with valid at 4.5 + 2.5 (k - 1) us
vin  vins 0 pwl(0 0.32 2.55u 0.32 2.555u 0.40 5.05u 0.40 5.055u 0.48 7.55u 0.48 7.555u 0.56 10.05u 0.56 10.055u 0.64 12.55u 0.64 12.555u 0.72 15.05u 0.72 15.055u 0.80 17.55u 0.80 17.555u 0.88)
xvs  vins vin 0 pufcyc_vsrc
xadc vdd 0 en clk fast vin vr0 vr1 vr2 c7 c6 c5 c4 c3 c2 c1 c0 valid qh ql pufcyc_adc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(vin) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
* print step 0.5 ns: with 1 ns the run at ss, 1.14 V, 105 C stopped with "Timestep too small"
* at 18.14 us (doc/failures.md F40)
tran 0.5n 22.1u
* codes read by benches/dc_sweep_post.py
write dc_sweep.raw v(en) v(vin) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
