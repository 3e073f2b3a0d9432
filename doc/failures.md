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
