Pufcyc residue amplifier with its bias: gains, replica, currents
* VDD: op-amp, VDDB: bias
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
* transient: EN low at 0.1 us, high at 1.1 us
VEN en 0 pwl(0 {vdd} 100n {vdd} 101n 0 1.1u 0 1.101u {vdd})
VR0 vr0 0 0.3
XB vddb 0 en vbp vbn pufcyc_bias
XA vdd 0 en vbp vr0 inn out pufcyc_opamp
* Tian's probe between the op-amp's output and its load
VI outn out dc 0 ac 0
II 0 outn dc 0 ac 0
* the flip-around load: Cf = Cs = 340 fF, the other set sampling OUT (680 fF), comparator
* and wiring (50 fF): about 0.9 pF
CF outn inn 340f
CS inn vr0 340f
CL outn vr0 730f
* ideal DC loop for the operating point (open above 1 kHz, OUT at 0.3 + VOFF), and the 1 Hz
* drive (CAC ties INN to VAC for the DC gain, shrunk away for the loop gain)
EDC fbx 0 out 0 1
VOFF fbx fbdc dc 0.3
LFB fbdc inn 1e9
CAC inn vac 1e-18
VAC vac 0 dc 0.3 ac 0
* transient only: a 1 kOhm DC path instead of LFB, so that the wake-up starts defined
SRST inn fbdc ctl 0 swrst
VCTL ctl 0 dc 0
.model swrst sw(vt=0.5 vh=0.1 ron=1k roff=1e15)
.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd out inn outn vbp xa.g8 xa.a vdd#branch vddb#branch vi#branch
foreach vt 0.3 0.6 0.9
  let voffv = $vt - 0.3
  alter voff dc = $&voffv
  * open-loop DC gain at 1 Hz
  alter cac c = 1
  alter vac ac = 1
  alter vi ac = 0
  alter ii ac = 0
  op
  * R5: the replica holds V_GS8 (Rz) with 0.1 V less supply, op-amp and bias together, while
  * M10 stays saturated (node voltages only: the extracted op-amp has no device names)
  let vgs9 = v(xa.g8) - v(xa.a)
  let vlo = v(vdd) - 0.1
  set vgs9s = "$&vgs9"
  set vhis = "$&v(vdd)"
  alter vdd dc = $&vlo
  alter vddb dc = $&vlo
  op
  let shift = 1000*abs(v(xa.g8) - v(xa.a) - $vgs9s)
  echo "replica_shift_mv = $&shift"
  alter vdd dc = $vhis
  alter vddb dc = $vhis
  op
  echo "out_v = $&v(out)"
  ac dec 5 1 10
  let g = db(v(out)/v(inn))
  meas ac dcg find g at=1
  echo "dc_gain_db = $&dcg"
  * loop gain of the flip-around stage (Tian): voltage, then current injection
  alter cac c = 1e-18
  alter vac ac = 0
  alter vi ac = 1
  ac dec 20 1e3 1e9
  let vx1 = v(outn)
  let ix1 = vi#branch
  set pv = $curplot
  alter vi ac = 0
  alter ii ac = 1
  ac dec 20 1e3 1e9
  let vx2 = v(outn)
  let ix2 = vi#branch
  let tl = -1/(1 - 1/(2*({$pv}.ix1*vx2 - {$pv}.vx1*ix2) + {$pv}.vx1 + ix2))
  let tmag = db(tl)
  let tph = 180/pi*cph(tl)
  let tph = tph - 360*floor(tph[0]/360 + 0.5)
  meas ac ugf when tmag=0 fall=1
  meas ac phu find tph when tmag=0 fall=1
  let ugfm = ugf/1e6
  let pm = 180 + phu
  echo "ugf_mhz = $&ugfm"
  echo "pm_deg = $&pm"
  alter ii ac = 0
end
* wake-up and currents: EN high, low at 0.1 us, high again at 1.1 us
alter voff dc = 0.3
alter vctl dc = 1
tran 1n 3u
let idd = -i(vdd)
let iddb = -i(vddb)
meas tran ipd avg idd from=0.9u to=1.1u
meas tran iq avg idd from=2.7u to=3u
meas tran ipdb avg iddb from=0.9u to=1.1u
meas tran iqb avg iddb from=2.7u to=3u
meas tran vbpf avg v(vbp) from=2.7u to=3u
* bias ready: VBP within 0.6 mV of its final value (1 % of the mirrored current, gm/Id = 16)
let dv = abs(v(vbp) - vbpf)
meas tran tready when dv=0.6m fall=last
meas tran voutf avg v(out) from=2.7u to=3u
* op-amp ready: OUT (held at 0.6 V by the 1 kOhm DC path) within 1 mV of its final value (R3)
let dvo = abs(v(out) - voutf)
meas tran toready when dvo=1m fall=last
let ipdu = (ipd + ipdb)*1e6
let iqu = (iq + iqb)*1e6
let ipdau = ipd*1e6
let iqau = iq*1e6
let ipdbu = ipdb*1e6
let iqbu = iqb*1e6
let tbias = (tready - 1.1u)*1e9
let topamp = (toready - 1.1u)*1e9
echo "iq_ua = $&iqu"
echo "ipd_ua = $&ipdu"
echo "iq_opamp_ua = $&iqau"
echo "iq_bias_ua = $&iqbu"
echo "ipd_opamp_ua = $&ipdau"
echo "ipd_bias_ua = $&ipdbu"
echo "bias_ready_ns = $&tbias"
echo "opamp_ready_ns = $&topamp"
.endc
.end
