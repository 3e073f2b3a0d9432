* Pufcyc converter for the benches: analog core and sequencer
* code and valid as analog levels (0 or vdd); QH, QL for probing; FAST: two-clock wait
.subckt pufcyc_adc VDD VSS EN CLK FAST VIN VR0 VR1 VR2 C7 C6 C5 C4 C3 C2 C1 C0 VALID QH QL
xcore VDD VSS EN CLK VIN VR0 VR1 VR2 SMP AMPA AMPB RST CMPEN QH QL
+ pufcyc_core
* analog to digital at vdd/2
ain [CLK EN FAST QH QL] [dclk den dfast dqh dql] tolog
.model tolog adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* the sequencer (rtl/pufcyc_seq.sv) in d_cosim, from the Verilator library that `make` builds.
* d_cosim takes the first element of each list as the vector's highest bit.
aseq [dql dqh dfast den dclk] [dvalid dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dcmpen drst dampb dampa
+ dsmp] seq
* output delay 0.15 ns (not d_cosim's default 1 ns) and 0.2 ns edges back to analog: the
* controls reach clkgen about 0.26 ns after their CLK edge, as a kit flop's clock-to-output
* (0.13-0.39 ns)
.model seq d_cosim simulation="$ROOT/build/cosim/pufcyc_seq.so" delay=0.15n
aout [dsmp dampa dampb drst dcmpen dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dvalid]
+ [SMP AMPA AMPB RST CMPEN C7 C6 C5 C4 C3 C2 C1 C0 VALID]
+ toana
.model toana dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.ends pufcyc_adc
