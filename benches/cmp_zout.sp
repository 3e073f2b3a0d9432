Pufcyc op-amp output impedance, flip-around stage
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VR0 vr0 0 0.3
* op-amp with its bias, amplifying
XB vdd 0 en vbp vbn pufcyc_bias
XA vdd 0 en vbp vr0 inn out pufcyc_opamp
* Cf from OUT to INN, Cs from INN to its DAC level (AC ground)
CF out inn 340f
CS inn vr0 340f
* the other set sampling OUT (680 fF, tops at VR0), comparators and wiring (50 fF)
CL out vr0 730f
* ideal DC loop, open above 1 kHz: OUT at VR0 + VOFF
EDC fbx 0 out 0 1
VOFF fbx fbdc dc 0.3
LFB fbdc inn 1e9
* 1 A AC into OUT: v(out) is the node's impedance, op-amp and load together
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
* the largest of OUT = 0.3, 0.6, 0.9 V: the peak (near 90 MHz) and at 1 MHz; highest at
* ss_cold, where the cmp benches' fit was taken: 2144 and 133 Ohm at OUT = 0.6 V (tt 2010 and
* 108, ff_hot 1964 and 101)
echo "zout_peak_ohm = $zpk_w"
echo "zout_1mhz_ohm = $z1m_w"
.endc
.end
