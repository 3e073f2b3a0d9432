Pufcyc settle: gain-of-two steps of the residue stage
.include ../cells/pufcyc_core.spice
.include lib/sources.spice
vdd  vdd 0 {vdd}
vddc vddc 0 {vdd}
vr0  vr0i 0 0.3
vr1  vr1i 0 0.6
vr2  vr2i 0 0.9
xref vr0i vr1i vr2i vr0 vr1 vr2 0 pufcyc_refs
vclk cki 0 pulse({vdd} 0 0.25u 0.5n 0.5n 124.5n 250n)
xck  cki clk vddc 0 pufcyc_ckdrv
* EN from sleep at 0.15 us, 100 ns before the first wait clock
ven  en 0 pwl(0 0 0.15u 0 0.1505u {vdd})
* VIN 0.6 V; 0.3 V from 1.3 us (the sample of clock 5); 0.6 V again from 1.8 us (clocks 7-8)
vin  vins 0 pwl(0 0.6 1.3u 0.6 1.305u 0.3 1.8u 0.3 1.805u 0.6)
xvs  vins vin 0 pufcyc_vsrc
* the controls the sequencer would give (CLK rising edges at k x 250 ns): SMP, AMPA, AMPB, RST
* at the CLK falling edge before their clock, each 0.26 ns late (a flop)
*   clocks 0-3 (0.25-1.25 us): op-amp reset, set A samples VIN = 0.6 V
*   clock 4: A amplifies with D = -1: OUT 0.3 -> 0.9 V (step "up"); B samples OUT
*   clock 5: B amplifies with D = +1 (OUT stays 0.9 V); A samples VIN = 0.3 V
*   clock 6: A amplifies with D = -1: OUT 0.9 -> 0.3 V (step "down")
*   clocks 7-8: reset, A samples VIN = 0.6 V
*   clock 9: A amplifies with D = 0: OUT 0.3 -> 0.6 V through the VR1 switch (step "mid", R4)
vcmpen cmpen 0 0
vsmp   smp 0 pwl(0 0 125.26n 0 125.46n {vdd} 1125.26n {vdd} 1125.46n 0 1375.26n 0 1375.46n {vdd} 1625.26n {vdd} 1625.46n 0 1875.26n 0 1875.46n {vdd} 2375.26n {vdd} 2375.46n 0 2625.26n 0 2625.46n {vdd})
vampa  ampa 0 pwl(0 0 1125.26n 0 1125.46n {vdd} 1375.26n {vdd} 1375.46n 0 1625.26n 0 1625.46n {vdd} 1875.26n {vdd} 1875.46n 0 2375.26n 0 2375.46n {vdd} 2625.26n {vdd} 2625.46n 0)
vampb  ampb 0 pwl(0 0 1375.26n 0 1375.46n {vdd} 1625.26n {vdd} 1625.46n 0)
vrst   rst 0 pwl(0 0 125.26n 0 125.46n {vdd} 1125.26n {vdd} 1125.46n 0 1875.26n 0 1875.46n {vdd} 2375.26n {vdd} 2375.46n 0 2625.26n 0 2625.46n {vdd})
* the digits: clkgen registers QH and QL at the edge where a set starts amplifying; the
* comparators stay idle (CMPEN low) and their outputs are driven here, as their hold latches
* would give them about 10 ns after CLK falling: D = -1 (QH QL = 00) for clock 4, +1 (11) for
* clock 5, -1 for clock 6, 0 (01) for clock 9
vqh    qh 0 pwl(0 0 1385n 0 1385.2n {vdd} 1635n {vdd} 1635.2n 0)
vql    ql 0 pwl(0 0 1385n 0 1385.2n {vdd} 1635n {vdd} 1635.2n 0 2385n 0 2385.2n {vdd})
* the analog core: op-amp, bias, capacitor sets, switches, clkgen; comparators and ladder
* load OUT as in use
xcore vdd 0 en clk vin vr0 vr1 vr2 smp ampa ampb rst cmpen qh ql
+ pufcyc_core
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xcore.out)
tran 0.1n 3u
* benches/settle_post.py: t_settle_ns of each step, from the CLK edge that starts the
* amplify clock to the last time OUT is 1 mV from its value at the end of that clock
write settle.raw v(xcore.out)
.endc
.end
