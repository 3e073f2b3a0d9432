cmp_zout: closed-loop output impedance of the residue amplifier in the flip-around stage
* pufcyc_opamp with pufcyc_bias, amplifying: Cf = 200 fF from OUT to INN, Cs = 200 fF from INN
* to its DAC level (AC ground), the other set sampling OUT (400 fF to its tops at VR0) and
* comparators and wiring (50 fF): the cmp benches' source is fitted to this impedance.
* An ideal DC loop (EDC, LFB, open above 1 kHz) holds OUT at VR0 + VOFF.
* A 1 A AC current into OUT: v(out) is the node's impedance, op-amp and load together.
* Figures, the largest of OUT = 0.3, 0.6, 0.9 V: zout_peak_ohm (the peak, near 90 MHz) and
* zout_1mhz_ohm. The fit that the cmp benches use (benches/cmp.sp) was taken at ss_cold, where
* both are highest: 2144 and 133 Ohm at OUT = 0.6 V; tt 2010 and 108, ff_hot 1964 and 101.
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VR0 vr0 0 0.3
XB vdd 0 en vbp vbn pufcyc_bias
XA vdd 0 en vbp vr0 inn out pufcyc_opamp
CF out inn 200f
CS inn vr0 200f
CL out vr0 450f
EDC fbx 0 out 0 1
VOFF fbx fbdc dc 0.3
LFB fbdc inn 1e9
IZ 0 out dc 0 ac 1
.option method=gear reltol=1e-4
.control
set num_threads=1
set zpk_w = 0
set z1m_w = 0
foreach vt 0.3 0.6 0.9
  let voffv = $vt - 0.3
  alter voff dc = $&voffv
  ac dec 20 1e4 1e10
  let zm = mag(v(out))
  meas ac z1m find zm at=1e6
  meas ac zpk max zm
  let w = zpk
  if zpk < $zpk_w
    let w = $zpk_w
  end
  set zpk_w = "$&w"
  let w = z1m
  if z1m < $z1m_w
    let w = $z1m_w
  end
  set z1m_w = "$&w"
end
echo "zout_peak_ohm = $zpk_w"
echo "zout_1mhz_ohm = $z1m_w"
.endc
.end
