Pufcyc convert, the README's example
* the DC input; `--at vin=0.5` sets another
.param vin=0.35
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
* EN 100 ns before the edge e0 = 1.25 us; code and valid 13 clocks after e0
ven  en 0 pwl(0 0 1.15u 0 1.1505u {vdd})
vfst fast 0 0
vin  vins 0 {vin}
xvs  vins vin 0 pufcyc_vsrc
xadc vdd 0 en clk fast vin vr0 vr1 vr2 c7 c6 c5 c4 c3 c2 c1 c0 valid qh ql pufcyc_adc
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(vin) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 1n 4.6u
* read by benches/convert_post.py: the code and the time from EN to valid
write convert.raw v(en) v(vin) v(valid) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
