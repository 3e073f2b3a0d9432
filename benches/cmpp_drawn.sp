Pufcyc cmpp alone, decision time at 0.1 mV from ideal sources
* INN at VTL (0.525 V), INP = INN + vd: a first decision at vpre, then one at vtest
.param vcm=0.525 vpre=-30m vtest=0

VDD vdd 0 {vdd}
* EN from sleep, 3 ns before the first evaluate edge
VEN en 0 PWL(0 0 2n 0 2.1n {vdd})
* CCLK as in the converter: 4 MHz, evaluate (high) 125 ns; edges at 5 and 255 ns
VCLK clk 0 PULSE(0 {vdd} 5n 1n 1n 124n 250n)
VN inn 0 {vcm}
* vtest from 2 ns after the first reset edge
VP inp 0 PWL(0 {vcm+vpre} 132n {vcm+vpre} 134n {vcm+vtest})
XC vdd 0 clk inp inn q qb en pufcyc_cmpp
* sequencer flip-flop inputs
CQ  q  0 3f
CQB qb 0 3f

.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.save v(vdd) v(clk) v(q) v(qb)

.control
set num_threads=1
set worst_t = 0
* dir 0: first decision low (vpre -30 mV), trip level from below; dir 1: from above.
* Bisection over +-20 mV in 16 runs (0.6 uV), then a decision 0.1 mV beyond the trip level.
foreach dir 0 1
  if $dir = 0
    alterparam vpre = -30m
  else
    alterparam vpre = 30m
  end
  set lo = -20m
  set hi = 20m
  repeat 16
    let mid = ($lo + $hi) / 2
    alterparam vtest = $&mid
    reset
    tran 0.2n 380n 0 0.2n
    let half = v(vdd)[0] / 2
    meas tran qf find v(q) at=380n
    if qf > half
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
  end
  if $dir = 0
    let vt = $hi + 0.1m
    set trip_up = "$hi"
  else
    let vt = $lo - 0.1m
    set trip_dn = "$lo"
  end
  alterparam vtest = $&vt
  reset
  tran 0.2n 380n 0 0.2n
  let half = v(vdd)[0] / 2
  meas tran tclk when v(clk)=half rise=2
  * both outputs toggle: the later crossing
  if $dir = 0
    meas tran t1 when v(q)=half rise=1 from=250n
    meas tran t2 when v(qb)=half fall=1 from=250n
  else
    meas tran t1 when v(q)=half fall=1 from=250n
    meas tran t2 when v(qb)=half rise=1 from=250n
  end
  let tq = t1
  if t2 > t1
    let tq = t2
  end
  let td = (tq - tclk) * 1e9
  echo "t_decide_ns = $&td"
  let wt = td
  if td < $worst_t
    let wt = $worst_t
  end
  set worst_t = "$&wt"
end
* offset: mean of both trip levels (uV); hysteresis their difference; 999 at a search edge
let ofs = ($trip_up + $trip_dn) / 2 * 1e6
let hys = abs($trip_up - $trip_dn) * 1e6
if abs($trip_up) > 19.99m
  let ofs = 999
end
if abs($trip_dn) > 19.99m
  let ofs = 999
end
echo "offset_uv = $&ofs"
echo "hysteresis_uv = $&hys"
echo "t_decide_ns = $worst_t"
.endc
.end
