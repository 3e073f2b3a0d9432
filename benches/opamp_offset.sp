Pufcyc residue amplifier input offset
* INN servoed so that OUT sits at 0.6 V, mid-range, as in the flip-around stage; the input
* offset is INN - VR0 (benches/offset_mc: its sigma over mismatch against the converter's)
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VEN en 0 {vdd}
VR0 vr0 0 0.3
XB vddb 0 en vbp vbn pufcyc_bias
XA vdd 0 en vbp vr0 inn out pufcyc_opamp
* servo: INN = VR0 + (OUT - 0.6), a unity loop about the 0.6 V output
ESV inn 0 vol='0.3 + v(out) - 0.6'
CL out 0 1p
.option method=gear reltol=1e-6
.control
set num_threads=1
op
let vos_mv = 1000 * (v(inn) - 0.3)
let vout = v(out)
print vout
echo "vos_mv = $&vos_mv"
.endc
.end
