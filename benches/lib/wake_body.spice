* Pufcyc wake benches, body (wake.sp, wake_fast.sp set fastv first)
.include ../../cells/pufcyc_core.spice
.include sources.spice
.include converter.spice
vdd  vdd 0 {vdd}
vddc vddc 0 {vdd}
vr0  vr0i 0 0.3
vr1  vr1i 0 0.6
vr2  vr2i 0 0.9
xref vr0i vr1i vr2i vr0 vr1 vr2 0 pufcyc_refs
* CLK running throughout, 4 MHz, edges at k x 250 ns
vclk cki 0 pulse({vdd} 0 0.25u 0.5n 0.5n 124.5n 250n)
xck  cki clk vddc 0 pufcyc_ckdrv
* two wakes from sleep: EN rises at 1.15 us, 100 ns before the edge e0 = 1.25 us (ten
* conversions); low at 27.40 us; rises at 28.65 us (e0 = 28.75 us)
ven  en 0 pwl(0 0 1.15u 0 1.1505u {vdd} 27.4u {vdd} 27.4005u 0 28.65u 0 28.6505u {vdd})
vfst fast 0 {fastv}
* 0.35 V, then 0.85 V, moved during sleep
vin  vins 0 pwl(0 0.35 28u 0.35 28.01u 0.85)
xvs  vins vin 0 pufcyc_vsrc
xadc vdd 0 en clk fast vin vr0 vr1 vr2 c7 c6 c5 c4 c3 c2 c1 c0 valid qh ql pufcyc_adc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)
* print step 0.5 ns: with 1 ns the run at tt stopped with "Timestep too small" at 3.385 us once
* the clock generator was drawn (doc/failures.md F43), as dc_sweep at ss, 1.14 V, 105 C did (F40)
tran 0.5n 54.8u
* benches/wake_post.py: code_diff_lsb (first code against tenth, each input), first_code_us
* (EN to the rise of valid, each wake), idd_ma (VDD averaged over the first wake's fifth frame)
write wake.raw v(en) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdd)
.endc
