Pufcyc design review table
==========================

Each finding of the project's reviews, with its failing case, its severity, the fix (or the
reason for none) and the run that covers it. R1-R9 are the review of the plan; C1-C4 the second
review of the plan (issue 4); V1-V6 the review of the first cut's netlists and waveforms, and
X1-X3 the corners, mismatch and drawn core of issue 6, M1-M4 the model, the sequencer's
benches and its flow (issue 7); R10 and R13 the third review, L1-L4 the blocks drawn in
issue 10, L5 the clock generator drawn and O1 the offset over mismatch (issue 11). Rows named here are those of
``signoff/pufcyc.toml`` (the project's own), ``signoff/pufcyc_opamp.toml``,
``signoff/pufcyc_caps.toml`` and the locked limits; each runs at every corner unless its row
says otherwise, in ``bash .ci/run``. Severity: *high* breaks a binding row, *medium* spends
margin a binding row needs or hides a fault, *low* costs a figure nothing binds. "Open" names
the row of ``signoff/pending`` that holds what is missing.

Figures quoted below come from ``signoff sim signoff/pufcyc.toml BENCH --corner C`` on the
working tree of issue 6 (2026-12-25, before the closing CI run), unless a record file is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 33 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - run that covers it
   * - R1
     - Thresholds at the edges of the redundancy window: -5 mV of offset at 0.4475 V sticks the
       code (2 LSB); a -1 dBFS sine near Nyquist moves up to 17 LSB.
     - high
     - Taps at 3/8 and 5/8 of an 8-unit rppd ladder (0.525 / 0.675 V), +-75 mV of room.
     - ``ladder`` (rows ladder_tap_high, ladder_tap_low); dc_linearity; cmp_offset_window;
       the model with each comparator's offset forced to -60 and +60 mV (row
       model_offset_window: no code lost at any corner). On the 30 mismatch samples of each
       corner (stretch rows model_offset_window_mismatch, model_offset_shift; doc/model_records.md)
       transitions move up to 0.91/0.80/1.13 LSB and ff_hot sample 15 loses one code: the path
       error k x 0.3 V (the references' drop and extra feedback capacitance, doc/failures.md
       F30) is not corrected by the redundancy. Listed, not met: "must not change any code"
       holds for the nominal parameters only. Planted fault ladder_tap_high (VTH at 0.75 V)
       fails sndr_typical (36.0 dB in its trial).
   * - R2
     - First code registered after 3.5 us by construction.
     - high
     - D9 merged directly; code and valid registered at the edge that ends clock 8.
     - first_code_time and fast_wake_time on ``wake`` and ``wake_fast``.
   * - R3
     - Fast wake converts before the analog blocks are ready.
     - medium
     - Budgets: bias 0.25 us, op-amp and taps 0.45 us at ss_cold.
     - bias_wake, opamp_wake (new: OUT within 1 mV after EN, 140.6 ns at ss_cold), ladder_ready;
       fast_wake_match, fast_wake_time.
   * - R4
     - Minimum-length TGs off at mid-scale at ss_cold.
     - high
     - TG NMOS at L = 0.5 um; VR0 and INN switches NMOS, VR2 PMOS.
     - The mid-scale D = 0 step of ``settle`` (settling); ``switches`` (switch_time).
   * - R5
     - No replica headroom at 1.14 V, -40 C: Rz grows, settling fails.
     - high
     - Long low-threshold NMOS for M6, M8, M9, M11; budget of 0.1 V.
     - opamp_replica_headroom (V_GS8 within 5 mV with 0.1 V less supply: taken by node voltages,
       since the extracted op-amp has no device names, doc/failures.md F26); settling at
       ss_cold; opamp_gain_low_hot.
   * - R6
     - Power-down leakage budgeted per block, not per micrometre.
     - high
     - Width x off-current tallied per cell; sleep device in every static branch.
     - powerdown_current (0.484 uA at ff_hot, of which VIN 0.079 uA); opamp_powerdown,
       bias_powerdown, ladder_off, clkgen_leakage, switch_leakage (126.5 nA of 150).
   * - R7
     - One digit register; unordered phases at the sampling edge.
     - high
     - A digit register per set; one ordered chain at each edge.
     - ``phases`` (phase_order, phase_gap, phase_gap_max, phase_chain); planted fault
       phases_amp_early; first_vs_tenth, dc_linearity.
   * - R8
     - A holding latch of the wrong kind loses the decision in reset.
     - high
     - NAND latch after the precharged-high StrongARM, NOR after the discharged-low one.
     - ``cmp`` (cmp_hold); planted fault cmp_wrong_latch.
   * - R9
     - Simulation time against CI.
     - medium
     - Whole sign-off run budgeted at 150 core-minutes; a clock <= 4 s.
     - ``scripts/bench_times.py`` after every sign-off run (``make test``); the README records
       each bench's time. Met before the model: 137.7 core-minutes in the quiet CI run of
       b55411b (a clock 3.95 s). Not met since: 177.7 in the quiet CI run of ea276aa, with the
       model (21.7) and model_dc (16.3); 323.6 in the CI run of 1e0180d (53.4 minutes on eight
       cores, against the 40 of issue 10), with six blocks simulated extracted (whole-converter
       runs about 1.5 times as long); 427.2 in the CI run of b88513a (65.5 minutes on eight cores, every block drawn, wake and wake_fast with a 0.5 ns print step, F43). Open as ci_time in signoff/pending; the
       attempts are in doc/failures.md F44. The whole-converter benches' caps are 90 minutes (a
       busy machine lost model_dc to a 30-minute cap).
   * - C1
     - Sleep shorts VIN through the TGs.
     - high
     - Every switch gate driven off in sleep by gates on the ungated supply forced by EN.
     - powerdown holds VIN at 0.9 V and counts its current; switch_leakage.
   * - C2
     - 1.14 V at 105 C never simulated.
     - high
     - Rows at ss and ff, 1.14 V, 105 C.
     - opamp_gain_low_hot, settling_low_hot, dc_linearity_low_hot, cmp_threshold_*_low_hot.
   * - C3
     - Comparator reset kick-back at the sampling instant.
     - medium
     - CCLK returns to reset only after the tops open.
     - ``phases`` counts an earlier reset as an order violation (phase_order).
   * - C4
     - Settling row not taken on the extracted layout.
     - high
     - Both blocks drawn (X3); settle simulates their extracted netlists.
     - settling (76.8 ns at ss_cold, extracted op-amp and array), settling_low_hot,
       settling_fast_cold.
   * - V1
     - Hold race: controls 0.05-0.25 ns after the CLK edge gave 9 order violations and a gap of
       -2.63 ns at ss_cold (-1.84 ns at tt).
     - high
     - Controls that no decision moves change at CLK falling (rtl/pufcyc_seq.sv); clkgen latches
       them only while BO is high, with keepers; digits at CLK rising. Window in
       doc/interfaces.md. Converter benches give the controls 0.26 ns (d_cosim delay).
     - ``phases`` runs the frame with every control 0.05, 0.25, 0.5, 1.0 and 1.5 ns late
       (phase_order: 0 violations at ss_cold and ff_hot; min gap 2.18 and 1.25 ns).
       ``seq_flow`` times the routed sequencer against that window (slow and fast Liberty
       corners, 5 % derates, RC +-12 %): controls change 0.31-0.89 ns after CLK falling, digits
       0.33-0.95 ns after CLK rising, inside the 0.05-1.5 ns that ``phases`` runs
       (sequencer_setup_slack 0.350 ns, sequencer_hold_slack 0.125 ns; signoff sim of
       seq_flow before the closing run).
   * - V2
     - cmpn decided "below" with CIN up to 31 mV above VTH at ss_cold (16.6 kOhm mux, bench
       assumed 2 kOhm); CIN floated at every edge (-0.26 V to 1.2 V).
     - high
     - Mux outside the chain (CIN on OUT through clocks 1-8 and in sleep); 3 um mux TGs; cmpn
       pair 1.5 um and tail 0.5/3, cmpp pair 1 um (doc/failures.md F19, F20).
     - ``cmp`` through the real mux from the op-amp's fitted output impedance:
       cmp_threshold_high/low (worst 4.1 mV at ss_cold, was 32 mV), their low_hot and
       fast_cold variants, cmp_kickback (<= 4.2 mV), cmp_source_impedance; ``phases``: cin_float
       (0.024 ns at ss_cold), cin_overlap (0.30 ns).
   * - V3
     - Minimum-settling compensation not shown; Cc picked at ss_cold.
     - medium
     - ``make cc_sweep`` (scripts/cc_sweep.py, every drawn block extracted, at tt, ss_cold,
       ff_hot and ff at 1.32 V, -40 C; doc/settling_vs_cc.csv, doc/img/settling_vs_cc.png; run
       again on 1584047 for issue 11). Cc 23.5 x 23.5 um and M8 4 um: the worst corner
       (ss_cold) settles in 86.6 ns, the fastest of the sweep. Not met: a flat optimum (see
       below the table).
     - settle prints each step's first overshoot; settling and settling_fast_cold (ff, 1.32 V,
       -40 C) rows.
   * - V4
     - Ideal sources and no wire loads.
     - medium
     - benches/lib/sources.spice: references through 200 Ohm with 20 pF, VIN from 1 kOhm with
       10 pF, CLK through the kit's sg13g2_inv_2; inter-block wire estimates in
       cells/pufcyc_core.spice; the drawn blocks bring their own from extraction.
     - Every converter bench and settle. Settle at ss_cold on the schematic went from 75.2 to
       97.1 ns with them (doc/failures.md F23); 76.8 ns extracted.
   * - V5
     - Hold latches near mid-rail in sleep; operating points only by the transient fallback or
       failing (alternations at QH/QL, NaN at ss, -40 C).
     - high
     - EN input in each hold latch sets Q = 0 in sleep; clkgen latches transparent in sleep;
       every bench starts in sleep; rshunt = 1e12 for the nodes that float in sleep at -40 C
       (doc/failures.md F21, F22).
     - No "gmin stepping failed" in any run of the closing sign-off run (its run.log files).
   * - V6a
     - The first residue ends about 5 mV low at OUT (offset -1 LSB).
     - low
     - None: the charge that the top and reset switches leave is signal-independent, so it is
       an offset, which the specification reports and does not bind (settle end values
       0.8935 / 0.3016 / 0.5956 V for 0.9 / 0.3 / 0.6 V at ss_cold, doc/settling_vs_cc.csv run). A dummy switch would need a
       complementary phase net for each top.
     - offset row (dc_sweep.offset_lsb, reported).
   * - V6b
     - The op-amp's own ready time after EN not printed.
     - low
     - opamp_ac prints opamp_ready_ns.
     - opamp_wake (at most 450 ns).
   * - V6c
     - The references' load is not stated.
     - low
     - Stated in doc/datasheet.md ("What the references and the input need"): the ladder's
       5.5-6.6 uA (ladder_current), up to 0.36 pC a clock with about 190 uA peaks (figures of
       the review); the benches drive each reference through 200 Ohm and 20 pF.
     - ladder_current on ``ladder``; every converter bench drives the references through
       benches/lib/sources.spice.
   * - X1
     - Corner crossings not run.
     - medium
     - scripts/crossings.py (``make crossings``): opamp_ac, cmp, ladder, phases, switches and
       settle at ff 1.14 V 105 C, ff 1.32 V -40 C, ff 1.14 V -40 C, ss with bcs passives, ff
       with wcs. Run again on every drawn block (issue 11). The fast-cold case is kept as rows
       (settling_fast_cold, cmp_*_fast_cold).
     - doc/corner_crossings.md (e97b0f4): every row met but one not measured: switch_leakage at
       ss with bcs passives reads 0.004 nA, which signoff takes for a unit slip (the row binds
       at ff_hot only). Thin there: bias_wake 235.9 ns at ff 1.14 V 105 C (250), cmp_decision
       18.8 ns at ss with bcs passives (20). A run of opamp_ac at ss, 1.14 V, 105 C (signoff
       sim on 1da450a, outside the crossings) missed the bias_wake budget: 276.0 ns
       against 250; listed as bias_wake_low_hot in signoff/pending.
   * - X2
     - No fixed-seed mismatch.
     - high
     - cmp_offset and caps_ratio benches with samples = 30; ``make mismatch_dc`` for the whole
       converter (doc/mismatch_dc.md: e97b0f4, 4 samples at ss_cold and at ff_hot, INL at most
       0.714 LSB); ``make offset_mc`` (O1).
     - cmp_offset_window (every sample within 40 mV), cmp_offset_sigma_high/low (10 mV),
       caps_ratio_window (0.39 %), caps_ratio_sigma and caps_ratio_sigma_b (0.1 %): missed
       with 5.72 um units (0.114 and 0.142 %, attempt 1), met with 7.46 um units (attempt 2,
       doc/failures.md F33) at the cost of settling margin at ss_cold.
   * - X3
     - The residue amplifier and the capacitor array not drawn.
     - high
     - layout/pufcyc_opamp.tcl (input pair common centroid with dummies, mirrors interdigitated
       between dummies), layout/pufcyc_caps.tcl (4 x 4 common centroid in a dummy ring, each
       bottom on its own track); their configurations run drc, lvs, pex and a row each.
     - signoff/pufcyc_opamp.toml (opamp_drawn_gain), signoff/pufcyc_caps.toml (caps_ratio_a,
       caps_ratio_b); ``layout_rules`` (LU.b on every part of N+, space beside wide lines) on
       both GDS; planted layout fault caps_wire_beside_plate (fails caps_wide_space).
   * - M1
     - The model one LSB low against the transistors on 4-5 of the 8 DC inputs: the first
       step's error moves with VR(D) - Vs (the references' drop, extra feedback capacitance).
     - medium
     - The model carries k, the first step's error per volt of VR(D) - Vs, from a second
       reset in model_step (doc/failures.md F30).
     - model_agreement (``model_dc``, every corner); sndr.
   * - M2
     - model_amp held the op-amp at a second operating point (INN -0.75 V) on mismatch
       samples: A0 26 dB, SNDR down to 16.6 dB.
     - high
     - The DC loop holds INN above 0.2 V; the bench fails unless OUT is within 50 mV of each
       level a gain is taken at (doc/failures.md F31).
     - sndr and sndr_stretch (``model``, 30 samples at each corner).
   * - M3
     - Sequencer timed without its port loads (OpenSTA scenes drop set_load).
     - medium
     - flow/seq/sta.tcl times with define_corners and read_spef -corner after the SDC
       (doc/failures.md F29).
     - sequencer_setup_slack, sequencer_hold_slack (``seq_flow``).
   * - M4
     - The sequencer's digit weights not checked against the ideal transfer.
     - high
     - tb/pufcyc_seq_tb.sv checks every code against the ideal in both wait modes, with EN
       dropped mid-frame; tb/pufcyc_seq_reset_tb.sv fails on any unknown output after reset.
     - sequencer_bench (``seq_sim``), sequencer_reset (``seq_reset``); planted fault
       seq_digit_weight (D9 weighted 2) fails sequencer_bench.
   * - R10
     - The bias cell's 1 x 1 um NMOS mirrors moved the op-amp's current with sigma 15 %: at
       ss_cold 4 of the model bench's 30 samples settled in 101-114 ns; the settling row ran
       the nominal sample only.
     - high
     - Bias repaired (doc/failures.md F35): long strong-inversion NMOS mirrors (1 x 5 um),
       K = 16, Rb 110 squares, two-unit output branch; every mirror of the chain drawn in
       common centroid (pufcyc_bias layout). Low-power mode will widen the VBP diode fourfold
       (twelve more units behind a switch), so the core and its mirrors keep their sigma.
     - opamp_current_sigma (``bias_mc``, 30 samples, every corner, budget 0.03);
       settling_mismatch_up and settling_mismatch_down (``model``, every sample of the sndr
       row, every corner, 100 ns).
   * - R13
     - The digits crossed the core's edge inside clkgen's 1.5 ns window: a digit 0.35 ns late
       closes TAI on the old digit; 001 to 100 can close AR0 and AR2_B together.
     - high
     - clkgen registers each set's digit from QH and QL in the BO window of the edge where
       that set starts amplifying (GA = BO & AMPA, GB = BO & AMPB), decoded one-hot whatever
       QH and QL hold; the sequencer has no digit outputs, and every control it sends changes
       after CLK falling.
     - ``phases`` with the controls and QH, QL 0.05, 0.5, 1.5, 5 and 20 ns late: phase_order,
       phase_digits (the DAC switches of every amplify clock against the digit registered),
       phase_gap, phase_chain; planted fault clkgen_digit_set (set A loads at B's edge)
       fails phase_digits; the converter rows (wake, dc_sweep, model_dc) on the new core.
   * - L1
     - pufcyc_cmpn and pufcyc_cmpp drawn: an input pair or latch with one side's wiring longer
       or beside a clock line decides with a built-in offset (first cut: wrong at +5 mV, F36).
     - medium
     - Input pairs and both latch pairs interdigitated A B A B between dummies, the two halves
       mirror images (A B B A cannot also be a mirror image); tail split either side of the
       pair. Left: -4.0 to +6.8 mV of built-in offset from off-axis latch devices.
     - signoff/pufcyc_cmpn.toml and pufcyc_cmpp.toml (drc, lvs, pex, decision time, every
       corner); in circuit, extracted: cmp (thresholds, kick-back, hold), cmp_offset
       (30 samples); layout_rules rows cmpn_lub, cmpp_lub, *_wide_space.
   * - L2
     - pufcyc_switches drawn: set A and set B seeing different wiring would give the two sets
       different gains and offsets, which alternate step by step.
     - medium
     - Set B is set A moved east (same devices, orientation and wires; the script stops if
       they differ); tops 0.90 fF each; INN a short track away from the gate lines; OUT on a
       row of its own (F37).
     - signoff/pufcyc_switches.toml (switches_drawn_time, every corner); settle and every
       converter bench on the extracted block; layout_rules rows switches_lub, switches_wide_space.
   * - L3
     - pufcyc_ladder drawn: a gradient along the row of units would move the taps.
     - medium
     - Eleven straight rppd strips in the order D R1 R7 R5 R6 D R3 R4 R2 R8 D: each tap's two
       groups have their centroid at the row's centre (a linear gradient moves neither tap),
       dummies at both ends and in the centre; EXTBlock added to the GDS.
     - signoff/pufcyc_ladder.toml (ladder_drawn_tap_high, _low, every corner); ladder and every
       converter bench on the extracted block; layout_rules rows ladder_lub, ladder_wide_space.
   * - L4
     - pufcyc_bias drawn: the repair of R10 holds only if every mirror of the chain is matched
       as drawn; long start-up nets slow the wake (first cut: 326 ns at ss_cold).
     - high
     - MP1 at the centre of MP2's 16 units in one row with dummies; the NMOS mirror units
       (split in two fingers each) in the order D C A B C C B A C D (A = XMN1, B = XMN2,
       C = XMNO), every centroid at the row's centre, drains mirrored; XMPO's four units between
       dummies; the start-up net NST kept beside its devices (6 fF), VBN's spine beside XMS2.
     - signoff/pufcyc_bias.toml (bias_drawn_wake, every corner); opamp_ac (bias_wake,
       bias_startup, bias_supply) and every converter bench on the extracted bias;
       opamp_current_sigma on the extracted bias; layout_rules rows bias_lub, bias_wide_space.
   * - L5
     - pufcyc_clkgen drawn: wire capacitance on the chain's nets slows the non-overlap chain
       (first cut: 6.67 ns at ss_cold against the 6 ns step budget, F42); the RC delays' nodes
       pick up wiring and the gaps move.
     - high
     - Placement annealed from the netlist with the chain nets weighted, NMOS and PMOS of a
       gate net in one column, empty tracks beside chain nets, R1, R2, C1, C2 under the chain;
       the chain's gates twice as wide and R1, R2 shortened to keep the gaps (schematic and
       layout together). Left: 0.24 ns of chain margin at ss_cold, 0.14 ns of gap margin at
       ff_hot.
     - signoff/pufcyc_clkgen.toml (phase_order, phase_digits, phase_gap, phase_gap_max,
       phase_chain on the extracted block with the control-delay sweep, every corner); phases
       and every converter bench on the extracted block; layout_rules rows clkgen_lub,
       clkgen_wide_space; faults phases_amp_early and clkgen_digit_set take its layout entry out.
   * - O1
     - Offset and gain error stated on the nominal sample only (-1 and +1 LSB), while 30
       samples at ss_cold gave codes 16 to 24 at 0.35 V: the op-amp is not offset-cancelled.
     - low
     - Stated per corner over 30 samples with their sources and a user's trim (doc/datasheet.md,
       "Offset and gain error"): offset sigma 1.65-1.93 LSB, range -4 to +3; gain error 0 to
       +2 LSB. The op-amp's Vos (sigma 1.9-2.0 mV) accounts for 1.63-1.71 LSB of it. No
       specification row binds offset; offset cancellation is left to a later revision.
     - ``make offset_mc`` (doc/offset_gain_mismatch.md; tt and ff_hot on 1584047, ss_cold on
       ad7cfe9 with 29 of 30 samples, F41); the offset and gain_error rows (nominal, every
       corner) in CI.

V3, the compensation sweep (``make cc_sweep`` on 1584047, doc/settling_vs_cc.csv: the settle
bench with every block but the clock generator extracted, the 340 fF sets and the repaired
bias; worst of the three steps, ns; first overshoot the largest of the steps and corners):

==================  ======  =======  ======  ===========  ==============
Cc w = l, M8 w      tt      ss_cold  ff_hot  ff, -40 C    overshoot
==================  ======  =======  ======  ===========  ==============
19.5 um, 4 um       78.0    92.0     69.7    69.0         4.9 %
21.5 um, 4 um       84.5    98.0     75.8    75.6         1.0 %
23.5 um, 3 um       84.8    111.1    65.8    63.6         0.08 %
**23.5 um, 4 um**   65.6    86.6     78.7    79.3         0.30 %
23.5 um, 5 um       89.3    100.9    80.8    80.8         0.57 %
25.5 um, 4 um       84.1    109.5    65.5    64.4         0.09 %
27.5 um, 4 um       107.4   137.3    84.3    83.2         0.03 %
==================  ======  =======  ======  ===========  ==============

The drawn point, Cc 23.5 um with M8 4 um, is still the fastest at the worst corner, so Cc was
not chosen again. The optimum is narrow and not monotonic: each step's settling time is where
the last ring leaves the 1 mV band, so 2 um of Cc either way costs 6-26 % at ss_cold (below it
the first overshoot crosses the band, above it the loop slows), and M8 1 um either way costs
17-28 %. The measured loop (phase margin 87-94 deg, opamp_ac) is more damped than the plan's
Q = 0.55, 74 deg. The settle row runs with the drawn clock generator since aa43c8b: 86.9 ns at
ss_cold (signoff sim of settle at ss_cold on aa43c8b), 0.3 ns slower than in the sweep.
