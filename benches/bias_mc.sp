Pufcyc op-amp current over mismatch
* the op-amp as a follower at VR0 (its DC state in the residue stage), fed by the bias cell:
* each mismatch sample prints the currents; signoff takes their sigma over the samples
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VEN en 0 {vdd}
VR0 vr0 0 0.3
XB vddb 0 en vbp vbn pufcyc_bias
XA vdd 0 en vbp vr0 out out pufcyc_opamp
.option method=gear reltol=1e-4
.control
set num_threads=1
op
let iqa = -i(vdd)*1e6
let iqb = -i(vddb)*1e6
echo "iq_opamp_ua = $&iqa"
echo "iq_bias_ua = $&iqb"
.endc
.end
