Pufcyc residue amplifier alone, open-loop DC gain
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VR0 vr0 0 0.3
* VBP from an ideal 12 uA into a PMOS diode as the bias cell's (4 x 7.5 um, L = 1 um): the
* block (schematic or extracted) judged apart from the bias
IB vbp 0 12u
XMB vbp vbp vdd vdd sg13_lv_pmos w=7.5u l=1u m=4
XA vdd 0 en vbp vr0 inn out pufcyc_opamp
CL out vr0 600f
* ideal DC loop: OUT at 0.3 + VOFF
EDC fbx 0 out 0 1
VOFF fbx fbdc dc 0
LFB fbdc inn 1e9
* INN driven at 1 Hz for the gain
CAC inn vac 1
VAC vac 0 dc 0.3 ac 1
.option method=gear reltol=1e-4
.control
set num_threads=1
foreach vt 0.3 0.6 0.9
  let voffv = $vt - 0.3
  alter voff dc = $&voffv
  op
  echo "out_v = $&v(out)"
  ac dec 5 1 10
  let g = db(v(out)/v(inn))
  meas ac dcg find g at=1
  echo "dc_gain_db = $&dcg"
end
.endc
.end
