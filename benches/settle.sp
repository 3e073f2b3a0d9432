Pufcyc settle: gain-of-two steps of the residue stage, 0.3->0.9 V, 0.9->0.3 V, and mid-scale D = 0
* The analog core (op-amp, bias, capacitor sets, switches, clkgen; the comparators and ladder
* load OUT as in use) driven by the controls the sequencer would give, changing 1 ns after each
* CLK rising edge (edges at k x 250 ns). EN is high from the start.
*   clocks 0-3 (0.25-1.25 us): op-amp reset, set A samples VIN = 0.6 V
*   clock 4: A amplifies with D = -1: OUT 0.3 -> 0.9 V (step "up"); B samples OUT
*   clock 5: B amplifies with D = +1 (OUT stays 0.9 V); A samples VIN = 0.3 V
*   clock 6: A amplifies with D = -1: OUT 0.9 -> 0.3 V (step "down")
*   clocks 7-8: reset, A samples VIN = 0.6 V
*   clock 9: A amplifies with D = 0: OUT 0.3 -> 0.6 V through the VR1 switch (step "mid", R4)
* benches/settle_post.py prints t_settle_ns of each step: from the CLK edge that starts the
* amplify clock to the last time OUT is 1 mV from its value at the end of that clock.
.include ../cells/pufcyc_core.spice
vdd  vdd 0 {vdd}
vr0  vr0 0 0.3
vr1  vr1 0 0.6
vr2  vr2 0 0.9
vclk clk 0 pulse(0 {vdd} 0.25u 0.5n 0.5n 124.5n 250n)
ven  en 0 {vdd}
vin  vin 0 pwl(0 0.6 1.3u 0.6 1.305u 0.3 1.8u 0.3 1.805u 0.6)
vcmpen cmpen 0 0
vsmp   smp 0 pwl(0 0 0.251u 0 0.2512u {vdd} 1.251u {vdd} 1.2512u 0 1.501u 0 1.5012u {vdd} 1.751u {vdd} 1.7512u 0 2.001u 0 2.0012u {vdd} 2.501u {vdd} 2.5012u 0 2.751u 0 2.7512u {vdd})
vampa  ampa 0 pwl(0 0 1.251u 0 1.2512u {vdd} 1.501u {vdd} 1.5012u 0 1.751u 0 1.7512u {vdd} 2.001u {vdd} 2.0012u 0 2.501u 0 2.5012u {vdd} 2.751u {vdd} 2.7512u 0)
vampb  ampb 0 pwl(0 0 1.501u 0 1.5012u {vdd} 1.751u {vdd} 1.7512u 0)
vrst   rst 0 pwl(0 0 0.251u 0 0.2512u {vdd} 1.251u {vdd} 1.2512u 0 2.001u 0 2.0012u {vdd} 2.501u {vdd} 2.5012u 0 2.751u 0 2.7512u {vdd})
vda0   da0 0 pwl(0 0 1.251u 0 1.2512u {vdd} 2.501u {vdd} 2.5012u 0)
vda1   da1 0 pwl(0 0 2.501u 0 2.5012u {vdd})
vda2   da2 0 pwl(0 0)
vdb0   db0 0 pwl(0 0)
vdb1   db1 0 pwl(0 0)
vdb2   db2 0 pwl(0 0 1.501u 0 1.5012u {vdd})
xcore vdd 0 en clk vin vr0 vr1 vr2 smp ampa ampb rst da0 da1 da2 db0 db1 db2 cmpen qh ql
+ pufcyc_core
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xcore.out)
tran 0.1n 3u
write settle.raw v(xcore.out)
.endc
.end
