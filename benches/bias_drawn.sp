Pufcyc bias alone, drawn: wake-up and supply current
* VDDB: bias, VDD: its load
VDDB vddb 0 {vdd}
VDD vdd 0 {vdd}
* EN high at 0.1 us (the bias starts from sleep)
VEN en 0 pwl(0 0 100n 0 101n {vdd})
XB vddb 0 en vbp vbn pufcyc_bias
* the op-amp's load on VBP: M5 and M7 (22 units of 12.5 / 1 um, whose model holds their
* gates' 1.9 pF at ss_cold), M10 and the op-amp's VBP wiring (0.1 pF)
XML vout vbp vdd vdd sg13_lv_pmos w=12.5u l=1u m=22
CVBP vbp vdd 0.1p
VOUT vout 0 0.6
.option method=gear reltol=1e-4
.control
set num_threads=1
save vbp vddb#branch
tran 1n 2u
let iddb = -i(vddb)
meas tran iqb avg iddb from=1.7u to=2u
meas tran vbpf avg v(vbp) from=1.7u to=2u
* bias ready: VBP within 0.6 mV of its final value (1 % of the mirrored current, gm/Id = 16)
let dv = abs(v(vbp) - vbpf)
meas tran tready when dv=0.6m fall=last
let tbias = (tready - 100n)*1e9
let iqbu = iqb*1e6
echo "vbp_v = $&vbpf"
echo "iq_bias_ua = $&iqbu"
echo "bias_ready_ns = $&tbias"
.endc
.end
