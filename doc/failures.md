# Design failures met, with cause and fix

Each entry: what failed, where it was seen, its cause, and the fix.

## F1. Sequencer library saw no clock (d_cosim vector order)
- Seen: first ngspice run of the Verilator sequencer (rtl/pufcyc_seq_cosim.sv) in a test deck:
  every output stayed low.
- Cause: d_cosim takes the first element of an instance's port list as the vector's highest bit;
  the list was written lowest bit first, so clk and en arrived as ql and qh.
- Fix: benches/lib/converter.spice lists both vectors from the top bit down; the wrapper's
  comment states the order. Checked by the valid edge at 3.35 us after EN in the same deck.

## F2. vlnggen wrote a library with no name
- Seen: `make` found no `verilated.so` after vlnggen ran.
- Cause: vlnggen names its output after the first argument ending in `.v`; the sources are
  `.sv`, so it wrote `.so`.
- Fix: the Makefile takes the one `.so` that vlnggen wrote and renames it.

## F3. Bias never started
- Seen: opamp_ac at tt, VBP held at 0.28 V by the start-up device, VBN at 0.
- Cause: a mirror device's drain (MP2) went to an unconnected net, so the loop had no path.
- Fix: the drain goes to VBN (cells/pufcyc_bias.spice).

## F4. Op-amp gain short of 60 dB with plain devices
- Seen: opamp_ac, at most about 59 dB at tt and 55 dB at ff_hot with single-device M1-M11.
- Cause: the kit's NMOS has an Early voltage of only about 2 V even at L = 4 um (gm/gds 35-45).
- Fix: M3, M4, M6 and M11 are self-cascode pairs (lower device L = 1 um, upper device four times
  wider at L = 0.5 um, one gate): gm/gds 80-175 with no bias line. The topology stays a
  two-stage Miller op-amp with a triode nulling resistor biased by a replica.

## F5. 54-58 dB at OUT = 0.9 V, 1.14 V, 105 C
- Seen: opamp_ac at ss and ff, 1.14 V, 105 C (second review, case 2).
- Cause: the PMOS load M7 ran at 1.5 uA per square and left saturation in the 0.24 V left to it.
- Fix: every PMOS current source at 0.4 uA per square.

## F6. First stage only 29 dB at ff_hot
- Cause: the input pair at L = 0.5 um. Fix: W = 20 um, L = 1 um; M6 as five units of M4.

## F7. 3 mV slow tail on the settling step
- Seen: scratch settle check, a tail of about 55 ns.
- Cause: Cgd of the current sources kicked VBP, which sat on the beta multiplier's own diode.
- Fix: a separate 12 uA output branch of the bias cell drives VBP (decoupling of 2-5 pF on VBP
  made it worse).

## F8. Large overshoot after slewing
- Cause: the second stage slewed slower than the first. Fix: I7/I5 raised from 1.5 to 2.7.

## F9. Op-amp output drifted in hold at ff_hot
- Cause: the INN pull-down leaked 0.6 nA into the summing node (OUT drifted about 3 mV/us).
- Fix: two stacked minimum NMOS (0.27 nA).

## F10. Bias start-up branch drew 1.35 uA
- Fix: the start-up device at W 0.15 um, L 20 um (0.29 uA).

## F11. Comparator offset moved by the input mux
- Seen: cmp bench, first cut (tail 4/0.13): a 25 mV input decided wrongly; with a 4 kOhm mux the
  trip level moved by more than 40 mV.
- Cause: CIN sits behind the mux resistance while the threshold input is stiff, so the input
  pair's gate charge drops a voltage across the mux during the decision.
- Fix: a weak tail (cmpn 0.5/2, cmpp 1/2) so the decision integrates slowly: 38 -> 6 mV at tt
  with 2 kOhm. Switched MOS charge cancellers made it worse and were removed.

## F12. Hysteresis from the NAND latch
- Cause: the set/reset inputs sat at the top of the NMOS stacks, so their load on the StrongARM
  outputs depended on the stored state (trip level moved about 6 mV towards the last decision).
- Fix: the input devices at the VSS end of the stacks: hysteresis <= 1.8 mV.

## F13. Comparator kick-back at the reset edge, 8.6 mV at ss_cold
- Cause: strong precharge and reset switches returned the pair's charge within a fraction of a ns.
- Fix: weak reset switches (cmpn PMOS 0.3/2, cmpp NMOS 0.3/4): 3.7-4.2 mV.

## F14. Ladder taps ready too late for the fast wake
- Seen: ladder bench at ss_cold, 505 ns with 120 kOhm and 1.5 pF (two coupled tap poles).
- Fix: 100 kOhm and 1 pF a tap: 289 ns.

## F15. Clock generator too large and near its gap limits
- Seen: phases bench, 201 devices (115 s a corner); gaps 1.11 ns (ff_hot) and 2.7 ns (ss_cold).
- Cause and fix: decode merged into NANDs of TAI, TBI and AFO, latch nodes used as outputs, BO
  held in sleep by one ungated NAND: 149 devices. The rppd delay stages retuned (36 and 45 um).

## F16. Converter benches stopped at ss_cold and late in the tt wake
- Seen: first sign-off run: dc_sweep and wake_fast at ss_cold failed their operating point and
  its transient fallback ("timestep too small" at xbias.enb); wake at tt stopped at 48.6 us with
  "timestep too small".
- Cause: the converter decks ran with reltol = 1e-3 (chosen for speed); the kit's MOS models
  need the tighter 1e-4 here (the project's known traps say so).
- Fix: every converter deck at reltol = 1e-4 (wake, wake_fast, dc_sweep, convert, powerdown).
  The cost is about 3.5 s a clock at ss_cold (convert bench), inside the 4 s budget.

## F17. cmp bench stopped at ss_cold
- Seen: first sign-off run, the planted fault's copy; after a shorter step limit, the bench
  itself: "timestep too small" at node out, 377 ns (a latch resolving at a clock edge).
- Cause: the default charge and current tolerances with a metastable latch node.
- Fix: abstol = 1e-10, chgtol = 1e-15 in benches/cmp.sp; checked on the bench and on its faulted
  copy at tt, ss_cold and ff_hot (hold_errors 0 and 1332).

## F18. Hold race between the sequencer and clkgen (second review, case 1)
- Seen: phases bench with the controls 0.05-0.25 ns after the CLK edge: 9 order violations and a
  gap of -2.63 ns (amplify and sample switches on together) at ss_cold, -1.84 ns at tt.
- Cause: clkgen's control latches were opaque only from about 0.2-0.3 ns after CLK rose; a
  flop's output (0.13-0.39 ns) moved inside that window. d_cosim's default 1 ns hid it.
- Fix: SMP, AMPA, AMPB, RST and CMPEN change at CLK falling (rtl/pufcyc_seq.sv); clkgen latches
  them only while BO is high, with a weak keeper each; the digits stay at CLK rising (they gate
  only switches that are still off). The phases bench sweeps the delay 0.05-1.5 ns (no violation
  at ss_cold and ff_hot); the converter benches give the controls 0.26 ns.

## F19. CIN floated at every edge (second review, case 2)
- Seen: in the converter at ss_cold, CIN ran to -0.26 V and 1.2 V at the edges and dumped up to
  0.6 V of difference onto OUT when MOU closed.
- Cause: the mux switches were in group O, so both were open through each chain, while the
  comparators' reset kicked CIN.
- Fix: the mux is outside the chain: MIN = S & EN, MOU = !MIN, so CIN stays on OUT through
  clocks 1-8, moves only at the SMP edges after the tops open, and rests on OUT in sleep. Phases
  bench: longest float 0.024 ns (ss_cold), overlap 0.30 ns.

## F20. Upper comparator decided during its own kick-back (second review, case 2)
- Seen: cmpn decided "below" with CIN up to 31 mV above VTH at ss_cold in the converter; the new
  in-circuit cmp bench (real mux, the op-amp's output impedance) gave 32 mV at ss_cold.
- Cause: the input pair's gate charge dropped across the 1 um mux (about 16 kOhm near VTH) and
  the op-amp's 2 kOhm while cmpn integrated.
- Fix: 3 um mux TGs (4.6 kOhm worst), cmpn pair 1.5 um with a 0.5/3 tail, cmpp pair 1 um:
  4.1 mV at ss_cold, at most 4.2 mV of kick-back on OUT. A 200 fF cap on CIN did as well on the
  threshold but its load on OUT took the up step at ss_cold from 74 to 97 ns; it was dropped.

## F21. Hold latches undefined in sleep (second review, case 5)
- Seen: QL 0.63 V at tt, QH and QL 0.65 and 0.70 V at ff in sleep; in the isolated cells at
  ss_cold with EN low, cmpn's latch settled at Q = 1, QB = 0.14 V against a weak pull-up.
- Cause: in reset SA = SB are the latch's hold state, so with no decision yet it is bistable.
- Fix: an EN input in the NAND (cmpn) and NOR (cmpp) that sets QB (so Q = 0) while EN is low,
  its NMOS in series so nothing fights it. Every bench starts in sleep (settle and the cmp
  benches now too).

## F22. Operating point failed at ss_cold with NaN everywhere
- Seen: settle and phases at ss_cold: gmin and source stepping failed, NaN on every node; the
  transient fallback rescued most runs.
- Cause: nodes held only by femtoamperes of leakage at -40 C in sleep: the Cc node NC (M8 off),
  the ladder's VR2 end behind its open switch and their rppd thermal nodes, the capacitor plates.
  A 1 TOhm resistor on each, one node at a time, showed it; without them the matrix broke down.
- Fix: `rshunt = 1e12` in the configuration's spice options (1 pA/V a node, under 0.5 nA in all
  against the 484 nA of power-down at ff_hot). Every bench's operating point now converges
  without the transient fallback (checked at ss_cold on settle, phases; tt on convert, cmp,
  opamp_ac; ff_hot on powerdown).

## F23. Settling lost margin to real sources and wire loads (second review, case 4)
- Seen: settle at ss_cold, schematic, 75.2 ns before, 97.1 ns with the reference and input
  source impedances, the kit inverter's clock and the inter-block wire estimates.
- Cause: the first overshoot of the up step crossed the 1 mV band (0.24 %).
- Fix: none in the schematic; the extracted op-amp (shared diffusions: less junction capacitance
  than the schematic's defaults) settles in 76.8 ns at ss_cold with the extracted array.

## F24. Drawn op-amp lost 5 dB of gain with narrow fingers
- Cause: the kit's model gives a narrower finger less output resistance; 5-6 um fingers in
  place of the schematic's devices took tt from 70.8 to 65.6 dB.
- Fix: every finger as wide as the schematic's device (M1/M2 split in two for the common
  centroid, 0.1 dB).

## F25. Capacitor array: top coupled to the other set's bottoms; unequal bottom loads
- Seen: A_TOP coupled 0.99 fF to B_CS + B_CF, which follow OUT while B samples (end values
  moved by -2.2 and +3.1 mV on settle at tt); bottoms to VSS 12.7 against 6.3 fF in a set.
- Fix: rows 3.4 um apart with a VSS TopMetal1 line between them (0.34 fF, at most 1.3 mV); a VSS
  shield in the middle channel and filled dummy columns (the pair within 1.4-1.7 %).

## F26. The replica's saturation margin could not be read on the extracted op-amp
- Cause: the extracted netlist renumbers its devices, so opamp_ac's @n...[vdss] probes failed.
- Fix: the margin is taken by node voltages: with 0.1 V less supply (op-amp and bias together)
  V_GS8 moves by at most 5 mV while M10 stays saturated (1.3-3.4 mV at tt and ss_cold; 6-44 mV
  at 0.2 V less, where the margin is gone). The reported Rz x gm6 figure went with the probes.

## F27. Capacitor ratios read the bottoms' wiring on the extracted array
- Seen: caps_ratio on the extracted array, set A sigma 0.107 % and worst 0.357 %, where the
  array's own top-side ratio error is 0.009 %.
- Cause: all four bottoms were driven at once and each source's current was read, so each
  bottom's 11-14 fF to VSS, which a switch drives and the gain of two never sees, was counted.
- Fix: each bottom driven in turn and the charge read at its set's top (worst 0.301 %; sigma
  0.114 % and 0.142 %).

## F28. The cmp benches' source fell short of the extracted op-amp
- Seen: row cmp_source_impedance missed at ss_cold on the extracted op-amp: 2379 Ohm against
  the 2300 Ohm guard of the schematic fit (2.14 kOhm peak).
- Fix: every R and L of the fit scaled by 1.12 (a 2.40 kOhm peak, the same shape) in cmp and
  cmp_offset, and the guard set to that peak; cmpn's threshold at ss_cold stays 4.1 mV.

## F29. Sequencer timing read without its port loads
- Seen: trial STA sessions of seq_flow with define_scene: da[2] setup slack 0.398 ns at slow
  against 0.350 ns; the port load was 3.3 fF, not the SDC's 10 fF plus wire.
- Cause: OpenSTA's scenes drop the SDC's set_load; read_spef -name leaves a corner unannotated.
- Fix: flow/seq/sta.tcl times with define_corners and read_spef -corner after the SDC, and
  checks each SPEF by name first.

## F30. The model's codes one LSB low against the transistors
- Seen: first model_dc runs: model 7 41 75 109 143 177 212 246 against dc_sweep's
  7 41 75 110 144 178 212 247 at tt; 4, 4 and 5 of 8 codes one low at tt, ss_cold, ff_hot.
- Cause: the first step's offset was taken at Vs = 0.6 V, D = -1 (outside the redundancy's
  range), and in circuit that step's error moves with VR(D) - Vs: at tt -5.6 mV + 7.8 mV/V
  (VR(D) - Vs) over eight inputs; with ideal references that term goes and -0.35 % of
  OUT - VR0 stays. The ladder's 6 uA through the references' 200 Ohm puts VR0 1.2 mV high and
  VR2 1.2 mV low, and about 0.7 fF on the summing node follows OUT beyond Cf.
- Fix: model_step takes a second first step after a second reset (D = 0, Vs = VR1); the model
  carries k, the first step's error per volt of VR(D) - Vs (8.5, 7.1, 10.7 mV/V), at every step,
  with offsets taken where VR(D) = Vs: 7, 6 and 8 of 8 codes equal. SNDR at tt 48.2 -> 47.7 dB.

## F31. model_amp found a second operating point on mismatch samples
- Seen: first 30-sample run: a0_db 26-28 dB at OUT 0.9 V on tt and ss_cold samples, -5.2 dB on
  ff_hot sample 17, hence step offsets of hundreds of mV and SNDR down to 16.6 dB.
- Cause: the ideal DC loop also solves with INN at -0.75 V and OUT at -0.17 V (the switches'
  junctions on INN); .nodeset v(inn) stopped holding it once mismatch moved the offset.
- Fix: the loop holds INN above 0.2 V, and the bench fails unless OUT is within 50 mV of each
  level a gain is taken at (that sample: 67.9 dB at 0.9 V).

## F32. A longer step limit stopped the wake bench
- Seen: to cut CI time, the converter benches' tran step limit went from 1 ns to 5 ns:
  dc_sweep at tt gave the same codes 16 % sooner, but wake at tt aborted at 48.9 us with
  "Timestep too small" (signoff sim, 2026-12-25).
- Fix: none taken; the step limit stays 1 ns on every converter bench.

## F33. Capacitor ratios outside the 0.1 % budget
- Seen: caps_ratio over 30 samples at tt, 5.72 um units (32.7 um2, 50 fF): Cs/Cf sigma 0.114 %
  (set A) and 0.142 % (set B); over seeds 0-6 (210 samples) 0.127 and 0.128 %, a miss on every
  seed.
- Cause: the kit's cap_cmim scales each unit by 1 %/sqrt(area in um2): 0.124 % for Cs/Cf of four
  units each, whatever the centroid.
- Fix: 7.46 um units (55.7 um2, 85 fF; Cs = Cf = 340 fF): 0.082 and 0.099 % at the project's
  seed, 0.088 and 0.087 % pooled over seeds 0-6 (one figure in 14 above 0.1 %). Settling at
  ss_cold goes from 76.8 to 92.5 ns and switch Ron x load to 1.94 of 2 ns (trial runs of
  signoff sim on a copy; the closing CI run gives the figures that stand).

## F34. The phases bench stopped with the larger array
- Seen: phases at ss_cold, controls 0.25 ns late, with the 7.46 um array: "Timestep too small"
  on cclk at 3.527 us, 1.6 ns after the db0/db1 edges.
- Cause: the solver's step, not the circuit: with a 5 ns step limit the same run passes, and
  the 5.72 um array gives the same figures at 5 ns as at 10 ns. With 5 ns the planted fault
  phases_amp_early then stopped the same way at ss_cold (CI run of 7d9cd05: the fault was not
  judged caught), and with 1 ns at 3.78 us.
- Fix: phases.sp's step limit 2 ns: the clean bench and the planted fault both run through at
  tt, ss_cold and ff_hot (signoff sim on copies). It stays a solver-step sensitivity on cclk,
  not understood further.

## F35. The op-amp's current moved 15 % with mismatch
- Seen (design review R10): 20 mismatch seeds at ss_cold gave an op-amp supply of 54.3-91.5 uA;
  the model bench's 30 samples at ss_cold settled in 77.6-114 ns, 4 of 30 above 100 ns. The
  settling row runs only the nominal sample and could not see it.
- Cause: the bias cell's beta multiplier puts about 80 mV across Rb; its NMOS mirror devices
  were 1 x 1 um in weak inversion at ss_cold (gm/Id about 30), so their threshold mismatch moved
  the loop's current by sigma 14 %. The output mirror (1 x 1 um, 3 %) and the PMOS pair (2.6 %)
  added to it (schematic bias and op-amp, 150 samples at ss_cold, only one group's mismatch on
  at a time).
- Attempts (signoff sim of a working copy, bias and op-amp alone, VBP ready to 1 % from EN):
  1. area only: NMOS 4 x 20 um: sigma 1.8 %, but VBP ready only after 0.74 us (2 x 10 um) to
     1.4 us (1 x 20 um) against the 0.25 us fast-wake budget: the ready time grows about as L^2.
  2. long NMOS in strong inversion (1 x 5-7 um), K = 8: sigma 2.3-2.9 %, ready 0.15-0.27 us;
     a weaker start-up device moved the ready time between corners, not down.
  3. the same at L = 5 um with K = 16 and Rb 110 squares: sigma 2.5 % at ss_cold (30 samples),
     ready 0.14-0.18 us. Kept.
- Fix: cells/pufcyc_bias.spice as attempt 3; the output branch keeps two core units (the
  bias supply stays within 30 uA at ff_hot) into a VBP diode of four 6 / 1 um units. Rows
  opamp_current_sigma (bias_mc, 30 samples, every corner) and settling_mismatch_up/_down (the
  model bench's steps on every sample of the sndr row, every corner).

## F36. The first drawn comparators decided wrong at +5 mV
- Seen: the first cut of pufcyc_cmpn (input pair A B B A, tracks of equal length) passed drc
  and lvs but decided INP < INN with INP 5 mV above (cmpn_drawn at tt).
- Cause: a Metal3 CLK line beside one side's internal node: CLK to XA 2.63 fF against 0.19 fF
  to XB, and VDD to SA 4.35 against 2.22 fF.
- Fix: the two halves drawn as mirror images about the cell's centre (pairs interdigitated
  A B A B between dummies, wiring mirrored). Rail shields beside each pair then doubled SA and
  SB's wiring (13-17 fF) and slowed cmpp to 25.8 ns at ss_cold; they went, and cmpp decides in
  19.7 ns there (limit 20). What is left: built-in offsets of -3.2 to -4.0 mV (cmpn) and +3.8
  to +6.8 mV (cmpp) from off-axis latch devices, which the in-circuit threshold rows carry
  (worst 4.4 mV at ss_cold against 15).

## F37. Switch layout: Metal2 pads under the minimum area, and OUT between two references
- Seen: drc M2.d on the two tops' 0.3 x 0.3 um Metal2 pads; with OUT routed between VIN and VR0
  at 0.3 um, 18.0 fF on OUT (9 fF to those two) and 2.74 fF on INN.
- Fix: 0.7 x 0.3 um pads; OUT on a row of its own, 0.7 um from VR2: 12.4 fF on OUT, 2.16 fF on
  INN (extracted).

## F38. The repaired bias overshot the up step
- Seen: with the repaired bias (op-amp 79 uA at ss_cold against 75) and Cc 21 um, settle at
  ss_cold: up step 96.7 ns, first overshoot 0.73 % (the earlier bias: 93.3 ns, 0.60 %, the
  same drawn blocks).
- Cause: more current and less output-branch current into the VBP diode: the loop is faster
  and less damped, and the ring after slewing crosses the 1 mV band later.
- Attempts (a working copy of the compensation sweep on the new bias, settle bench, extracted
  op-amp and array, worst of the three steps at tt / ss_cold / ff_hot / ff at 1.32 V, -40 C):
  22.5 um: 83.7 / 89.0 / 77.0 / 77.1 ns; 23 um: 80.6 / 81.6 / 77.6 / 77.9 ns; 23.5 um: 65.7 /
  86.9 / 77.4 / 78.1 ns; 24 um: 92.4 ns at ss_cold. On the model bench's 30 mismatch samples
  (signoff sim of a copy), 23 um rang across the 1 mV band on 4 samples at ss_cold (up step
  92.6-96.5 ns, the others 67-85 ns); 23.5 um gave at most 85.1 / 92.9 / 81.5 ns; 24 um stopped
  on one sample with "Timestep too small" in the model's step deck.
- Fix: Cc 23.5 um, the fastest of these on the worst mismatch sample.

## F39. The phases bench stopped on cclk again, with the digit registers
- Seen: phases at ss_cold (signoff sim, 2026-12-25), clkgen with its digit registers:
  "Timestep too small" on cclk about 2 ns after a CLK rising edge (1.777, 3.277 and 3.777 us)
  in two of the five control delays, where CCLK returns to reset; tt and ff_hot ran through.
  A 1 ns step limit, a 0.5 ns print step, trap integration, vntol 1e-5, abstol 1e-11, reltol
  1e-3 and 5 kOhm in series with the QH and QL sources each still stopped in one or more runs.
- Cause: the solver's charge tolerance against the small gate nodes of the CCLK driver, as in
  F34, not the circuit: every run that goes through gives the same chain.
- Fix: phases.sp runs with chgtol 1e-15 (default 1e-14): all five delays at ss_cold ran
  through, in about 1.6 times the steps.

## F40. dc_sweep stopped at ss, 1.14 V, 105 C on the drawn blocks
- Seen: the CI run of 23cde3c (clean clone, every block but clkgen drawn): dc_sweep at ss,
  1.14 V, 105 C stopped with "Timestep too small" at 18.14 us, 16.5 ns after a CLK falling
  edge (the comparators deciding); the same deck run again stopped at the same time. Every
  other converter run of that CI run went through.
- Cause: the solver's step at a comparator decision, not the circuit (no node named; the runs
  that go through decide as the schematic does).
- Fix: dc_sweep.sp's print step 0.5 ns (tran 0.5n): that run went through in 580 s (chgtol
  1e-15 also did, in 765 s); then all five dc_sweep runs (signoff sim, 2026-12-25).

## F41. The converter's operating point failed on two mismatch samples at ss_cold
- Seen: `make offset_mc` on 1584047 (offset_mc bench, 30 samples at ss_cold): samples 17 and
  20 stopped at t = 0 with "Transient op failed, timestep too small" after gmin and source
  stepping failed; the other 28 samples and every sample at tt and ff_hot ran through. A plain
  `op` of the same deck converged; more DC iterations (itl1 1000, 200 gmin or source steps),
  KLU and ngspice's transient operating point (optran) did not help the transient's.
- Cause: the operating point with EN low and the supply already up: at -40 C the sleeping
  blocks leave nodes held only by leakage and rshunt's 1 TOhm, and two draws of mismatch put
  no solution within the solver's reach. A bench matter, not the circuit's (the plain op finds
  one; a chip's supply ramps).
- Fix: offset_mc.sp ramps VDD up over the first 100 ns of sleep, 1.05 us before EN; sample 17
  then ran (0.3 us trial). The CI benches keep their supply on at t = 0: their nominal runs
  converge at every corner, and they run no mismatch.
- Left: in the run with the ramp (ad7cfe9), ss_cold sample 7 stopped later, at 3.39 us, with
  "Timestep too small" during a conversion; the record states 29 samples at ss_cold and names
  it (doc/offset_gain_mismatch.md). Not run again: a sample cannot be run alone, and the 31
  runs of the corner take about 30 minutes of four cores.

## F42. The drawn clock generator's chain was 1.2 ns slower at ss_cold
- Seen: `signoff run signoff/pufcyc_clkgen.toml` on the first complete layout: phase_chain
  6.67 ns at ss_cold against 6 (schematic 5.49), phase_gap_max 2.97 ns (3); the first
  placement gave 6.44 ns at tt against 3.97.
- Cause: wire capacitance on about 12 chain nets (CK, D1, D1B, D2, BT, WO, BO and their
  drivers' inputs), driven by gates sized for the schematic; with those caps removed the
  extracted chain was faster than the schematic's. An 11.25 um rppd strip read back as 11 um
  (LVS: 44 against 45 um); 0.3 um via pads on 0.2 um Metal2 tracks 0.51 um apart left M2.b
  notches; a rerun in a used folder loaded a stale .mag (M2.e); the kit's gate contact broke
  M1.b at w = 0.15 um.
- Fix: layout: group order annealed with a fixed seed weighting the chain nets, NMOS and PMOS
  of one gate net in one column, empty tracks beside chain nets, the RC delays under the chain
  (4.78 ns at tt drawn); schematic: the chain's gates twice as wide and R1 36 -> 33 um, R2
  45 -> 41 um, so that the gaps stay 1.1-2.5 ns. Whole-micron rppd strips; Metal2 filled
  between vias closer than 0.8 um; every run in a fresh folder (as make does); an own gate
  contact under 0.3 um.

## F43. wake at tt stopped on the solver once the clock generator was drawn
- Seen: the CI run of abe0651 (clean clone, every block drawn): wake at tt stopped with
  "Timestep too small" at 3.385 us (the first conversion's last steps), so first_vs_tenth,
  first_code_time and supply_current had no value at tt and the run ended SIGNOFF FAIL; every
  other run of it went through (79 of 82 rows met, six of six faults caught). The same deck
  stops at the same time when run again.
- Cause: the solver's step at that event, as in F40, not the circuit: with a 0.5 ns print step,
  with chgtol 1e-15, or with both, the same deck ran through 4 us (ngspice on a copy of that
  run's deck; 105, 125 and 142 s against 76 s to the stop).
- Fix: wake_body.spice (wake and wake_fast) runs with a 0.5 ns print step, as dc_sweep.

## F44. CI over its 40 minutes, three attempts
- Seen: `bash .ci/run` took 53.4 minutes on eight cores in the run of 1e0180d (323.6
  core-minutes of benches) against the 40 of the plan; the issue-11 runs add the drawn clock
  generator to every converter bench.
- Cause: the whole-converter benches, which the locked rows need at every corner (wake and
  wake_fast: ten conversions after each of two wakes; dc_sweep; model_dc's own transistor run),
  are about 75 % of the core time, and each is one single-threaded ngspice run of 10-30
  minutes.
- Attempt 1: the two phase faults fail rows at ff_hot alone (phase_order_fast,
  phase_digits_fast), the fastest corner of the phases bench: the faults' stage went from
  570 s (1e0180d) to 207 s (abe0651).
- Attempt 2: the drawn blocks' configurations run beside the converter's instead of before
  it (`make test`), which hides their minutes in the converter's run.
- Attempt 3, measured and not taken: the solver. On one converter run (4.6 us at tt, ngspice
  alone on a copy of the deck): a 5 ns step limit saved 12 %, reltol 3e-4 in place of 1e-4
  27 %, 1e-3 42 %, KLU nothing. The looser tolerances would move the accuracy that
  model_agreement (1 LSB against 1, no margin) and the first-against-tenth codes rest on, and
  every step change risks a stop like F40 and F43; not taken.
- Left: the CI run of b88513a (SIGNOFF PASS) took 65.5 minutes on eight cores, 427.2
  core-minutes of benches, with every block drawn and the 0.5 ns print step of F43 on wake and
  wake_fast (about 32 minutes a run, against 21.7 with 1 ns and the clock generator
  schematic). ci_time stays in signoff/pending.
