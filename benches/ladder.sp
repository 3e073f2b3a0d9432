Pufcyc threshold ladder

VSUP vdd 0 {vdd}
* VR0, VR2 ideal, as in the converter
VR0  vr0 0 0.3
VR2  vr2 0 0.9
* EN low until 200 ns
VEN  en 0 PWL(0 0 200n 0 201n {vdd})
XL vr0 vr2 vtl vth en vdd 0 pufcyc_ladder

.option method=gear reltol=1e-4
.save v(vtl) v(vth) i(VSUP) i(VR0) i(VR2)

.control
set num_threads=1
tran 1n 1200n
* off current at 190 ns, the power-down state defined: the current delivered by each source
* (positive out of its + terminal), summed
meas tran i2off find i(VR2) at=190n
meas tran i0off find i(VR0) at=190n
meas tran idoff find i(VSUP) at=190n
let ioff = (abs(i2off) - i2off + abs(i0off) - i0off + abs(idoff) - idoff) / 2 * 1e9
echo "ioff_na = $&ioff"
meas tran i2on find i(VR2) at=1190n
let iref = abs(i2on) * 1e6
echo "iref_ua = $&iref"
meas tran vl find v(vtl) at=1190n
meas tran vh find v(vth) at=1190n
let el = abs(vl - 0.525) * 1000
let eh = abs(vh - 0.675) * 1000
echo "vtl_err_mv = $&el"
echo "vth_err_mv = $&eh"
* t_ready: the last time a tap is 1 mV off, from EN's rise
linearize
let bad = (abs(v(vtl) - 0.525) gt 1m) or (abs(v(vth) - 0.675) gt 1m)
let tready = (vecmax(bad * time) - 200.5n) * 1e9
echo "t_ready_ns = $&tready"
.endc
.end
