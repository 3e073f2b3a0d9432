Pufcyc powerdown: the converter's current asleep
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
* one frame's worth awake (0.15-1.15 us), so that every latch and the sequencer hold a
* defined state; then sleep, CLK running at 4 MHz
ven  en 0 pwl(0 0 0.15u 0 0.1505u {vdd} 1.15u {vdd} 1.1505u 0)
vfst fast 0 0
* 0.9 V, the top of the range: any switch left on in sleep draws from it (second review, case 1)
vin  vins 0 0.9
xvs  vins vin 0 pufcyc_vsrc
xadc vdd 0 en clk fast vin vr0 vr1 vr2 c7 c6 c5 c4 c3 c2 c1 c0 valid qh ql pufcyc_adc
.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdd) i(vr0) i(vr1) i(vr2) i(vin) i(v.xadc.xcore.vi_bias) i(v.xadc.xcore.vi_amp)
+ i(v.xadc.xcore.vi_lad) i(v.xadc.xcore.vi_cmp) i(v.xadc.xcore.vi_sw) i(v.xadc.xcore.vi_clk)
+ i(v.xadc.xcore.vi_lr0) i(v.xadc.xcore.vi_lr2)
tran 1n 5u
* benches/powerdown_post.py averages over 4-5 us, 2.85 us into sleep (from the transient, never
* an operating point): ipd_ua (VDD, references and VIN, each by magnitude, summed) and each
* block's share (R6)
write powerdown.raw i(vdd) i(vr0) i(vr1) i(vr2) i(vin) i(v.xadc.xcore.vi_bias)
+ i(v.xadc.xcore.vi_amp) i(v.xadc.xcore.vi_lad) i(v.xadc.xcore.vi_cmp) i(v.xadc.xcore.vi_sw)
+ i(v.xadc.xcore.vi_clk) i(v.xadc.xcore.vi_lr0) i(v.xadc.xcore.vi_lr2)
.endc
.end
