Pufcyc comparator offset in circuit, one mismatch sample a run
* the circuit of benches/cmp.sp; signoff draws the mismatch of every device of a sample

VSUP vdd 0 {vdd}
* EN from sleep (latches defined at the operating point), 3 ns before the first evaluate edge
VEN  en 0 PWL(0 0 2n 0 2.1n {vdd})
VR0  vr0 0 0.3
VR1  vr1 0 0.6
VR2  vr2 0 0.9
VIN  vin 0 0.6
* one evaluate edge at 5 ns
VCLK clk 0 PULSE(0 {vdd} 5n 1n 1n 124n 250n)
* the test level at OUT (operating point with the comparators in reset)
VS   src 0 0.6
* op-amp output impedance (ss_cold fit scaled by 1.12, as in benches/cmp.sp)
RZ0  src z1 39
RZ1  z1 z2 1.34k
LZ1  z1 z2 20.2u
RZ2  z2 out 2.91k
LZ2  z2 out 2.02u
COUT out 0 0.79p
* CIN from OUT through the real mux (MOU on, every other gate off)
XSW vdd 0 vin out vr0 cin vr0 vr1 vr2 vr0 vr1 vr1 vr0 vr1 vr1
+ 0 0 0 vdd 0 vdd 0 vdd 0 0 vdd vdd 0 0 0 vdd 0 vdd
+ 0 0 vdd vdd 0 0 vdd vdd 0 pufcyc_switches
* thresholds from the real ladder, EN high
XL  vr0 vr2 vtl vth vdd vdd 0 pufcyc_ladder
XN vdd 0 clk cin vth qn qbn en pufcyc_cmpn
XP vdd 0 clk cin vtl qp qbp en pufcyc_cmpp
CQN  qn  0 3f
CQBN qbn 0 3f
CQP  qp  0 3f
CQBP qbp 0 3f

.option method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-15
.save v(vdd) v(vth) v(vtl) v(qn) v(qp)

.control
set num_threads=1
set worst = 0
foreach c 0 1
  if $c = 0
    set vref = 0.675
  else
    set vref = 0.525
  end
  * binary search over +-100 mV of the nominal tap, 10 runs (0.2 mV); the previous
  * decision's memory (hysteresis <= 0.8 mV on the cmp bench) is left out
  set lo = -0.1
  set hi = 0.1
  repeat 10
    let mid = ($lo + $hi) / 2
    let vt = $vref + mid
    alter vs dc = $&vt
    tran 1n 28n 0 0.5n
    let half = v(vdd)[0] / 2
    * Q read at 28 ns (decision <= 20 ns)
    if $c = 0
      meas tran qf find v(qn) at=28n
      meas tran vtap find v(vth) at=4n
    else
      meas tran qf find v(qp) at=28n
      meas tran vtap find v(vtl) at=4n
    end
    if qf > half
      set hi = "$&mid"
    else
      set lo = "$&mid"
    end
  end
  let trip = ($lo + $hi) / 2
  * ofs: trip level at OUT less the ladder tap, signed; 999 when outside the search
  let ofs = ($vref + trip - vtap) * 1000
  let aofs = abs(ofs)
  if abs(trip) > 99m
    let aofs = 999
  end
  if $c = 0
    echo "ofs_n_mv = $&ofs"
  else
    echo "ofs_p_mv = $&ofs"
  end
  let w = aofs
  if aofs < $worst
    let w = $worst
  end
  set worst = "$&w"
end
* the worse of both, absolute
echo "trip_err_mv = $worst"
.endc
.end
