# Pufcyc: 8-bit, 400 kS/s cyclic ADC on IHP SG13G2

Pufcyc is an 8-bit, 400 kS/s cyclic (1.5 bit per step) analog-to-digital converter for the
telemetry path of a power-management chip, on IHP SG13G2 `sg13_lv` devices at 1.2 V (1.14 to
1.32 V), -40 to 105 C. It sleeps between bursts and gives a valid first code 3.35 us after enable
(four-clock wait; 2.85 us with the two-clock wait). Full scale is 0.3 to 0.9 V (LSB 2.34 mV);
the system supplies the references VR0 = 0.3 V, VR1 = 0.6 V, VR2 = 0.9 V and a 4 MHz clock.

```
            +---------------- pufcyc_switches (TG) ------------+
 VIN ──┬────┤ set A: Cs_A, Cf_A     set B: Cs_B, Cf_B          │   pufcyc_caps
       │    │ bottoms: VIN | OUT | VR0..VR2   tops: VR0 | INN   │
       │    +------+-----------------------------+-------------+
       │           │ INN                         │ OUT (residue)
       │     VR0 ──┤+  pufcyc_opamp  ────────────┬┘
       │           │  (2-stage Miller)           ├──> CIN ──┬─> pufcyc_cmpn (VTH 0.675) ─> QH
       └──────────────────────── mux ────────────┘          └─> pufcyc_cmpp (VTL 0.525) ─> QL
   pufcyc_bias (const-gm) ─> opamp      pufcyc_ladder: VR0 ─ 8 x rppd ─ VR2, taps 3/8, 5/8
   CLK, EN, FAST ─> rtl/pufcyc_seq.sv ─> SMP AMPA AMPB RST CMPEN ─> pufcyc_clkgen ─> phases, CCLK
   QH, QL ─> rtl/pufcyc_seq.sv ─> code[7:0], valid;  QH, QL ─> pufcyc_clkgen (each set's digit register)
```

One step is `OUT = 2 V_s - VR(D)` with D = +1 above VTH, -1 below VTL, else 0; two flip-around
capacitor sets (Cs = Cf) amplify in turn. The digits merge as `code = clamp((S + 512) >> 2, 0,
255)`, registered with valid at the end of clock 8. Ports, phases and the switch decode are in
`doc/interfaces.md`, with the timing window of the sequencer's outputs.

## Results

Figures from `bash .ci/run` on a clean clone of commit 1e0180d beside the project, 2026-12-25
(`make test`: pytest 56 passed; the seven drawn blocks' own configurations
(`signoff/pufcyc_BLOCK.toml`: drc, lvs, pex and a row on the block alone) each SIGNOFF PASS; then
`signoff/pufcyc.toml`, **SIGNOFF PASS**: all 78 rows met, stretch rows too, and all six planted faults caught; spec/table.md and spec/values.csv of that run). Every
bench simulates the extracted op-amp, capacitor array, bias, comparators, ladder and switches
(Magic, C only) with estimated wires between the blocks; the clock generator is its schematic,
which is why signoff's table says "met on the schematic" for the benches that hold it. SNDR
comes from the Python model with parameters measured on the circuit at each corner and mismatch
sample (doc/datasheet.md, Results). Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, wcs
passives), ff_hot (ff, 1.32 V, 105 C, bcs passives), and ss/ff at 1.14 V, 105 C and ff at
1.32 V, -40 C where a row says so. Margin is to the limit, at the worst corner and sample.

| row (limit) | bench.figure | tt | ss_cold | ff_hot | other | margin | status |
|---|---|---|---|---|---|---|---|
| settling (<= 100 ns) | settle.t_settle_ns, worst of 3 steps | 65.6 | 86.6 | 78.7 | ss, ff at 1.14 V, 105 C: 84.6, 79.7; ff at -40 C: 79.3 | 13.4 % | met, extracted blocks |
| settling_mismatch_up, _down (own, <= 100 ns) | model.t_settle_up_ns, _dn_ns, every one of 30 samples | 85.1 | 92.9 | 81.5 | - | 7.1 % (ss_cold sample 10) | met |
| opamp_current_sigma (own, <= 0.03) | bias_mc.iq_opamp_ua, sigma / mean of 30 samples | 0.0190 | 0.0252 | 0.0152 | op-amp 76.2-178.2 uA over the 90 samples | 16 % | met |
| opamp_gain (>= 60 dB) | opamp_ac.dc_gain_db, least of OUT 0.3/0.6/0.9 V | 70.5 | 72.1 | 65.4 | ss, ff at 1.14 V, 105 C: 64.9, 62.6 | 4.4 % (62.6 dB) | met |
| opamp_stability (>= 60 deg) | opamp_ac.pm_deg | 90.0 | 91.6 | 87.1 | - | 45 % | met |
| bias_startup (<= 1000 ns) | opamp_ac.bias_ready_ns | 172 | 202 | 198 | own bias_wake row <= 250 ns: 19 % | 80 % | met |
| first_vs_tenth (<= 1 LSB) | wake.code_diff_lsb | 0 | 0 | 0 | - | 1 LSB | met (inputs 0.35 and 0.85 V, every corner) |
| first_code_time (<= 3.5 us) | wake.first_code_us | 3.350 | 3.350 | 3.350 | - | 4.3 % | met |
| dc_linearity (<= 2 LSB) | dc_sweep.inl_lsb | 0.571 | 0.714 | 0.571 | ss, ff at 1.14 V, 105 C: 0.571, 0.714 | 64 % | met |
| sndr (>= 45 dB) | model.sndr_db, least of 30 samples | 47.80 | 48.04 | 47.42 | - | 2.4 dB (ff_hot sample 26) | met, model |
| supply_current (<= 0.36 mA, tt) | wake.idd_ma | 0.141 | - | - | - | 61 % | met |
| powerdown_current (<= 2 uA, ff_hot) | powerdown.ipd_ua | - | - | 0.526 | - | 74 % | met |
| model_agreement (<= 1 LSB) | model_dc.code_diff_lsb | 1 | 1 | 1 | - | 0 | met |
| sequencer_bench, sequencer_reset (0 failures) | seq_sim.failures, seq_reset.failures | 0, 0 | - | - | logic benches, no corner | - | met |
| sequencer_setup_slack, _hold_slack (>= 0 ns) | seq_flow, slow and fast Liberty corners, 5 % derates | 18.85, 0.127 | - | - | - | - | met |
| sequencer_drc (0) | seq_flow.drc_violations, the kit's KLayout deck on the final GDS | 0 | - | - | - | - | met |
| sndr_stretch (stretch, >= 47 dB) | model.sndr_db | 47.80 | 48.04 | 47.42 | - | 0.42 dB | met |
| fast_wake_match (stretch, <= 1 LSB) | wake_fast.code_diff_lsb | 0 | 0 | 0 | - | 1 LSB | met |
| fast_wake_time (stretch, <= 3.0 us) | wake_fast.first_code_us | 2.850 | 2.850 | 2.850 | - | 5.0 % | met |
| offset (reported) | dc_sweep.offset_lsb | -1 | -1 | -1 | - | - | reported |
| gain_error (reported) | dc_sweep.gain_error_lsb | 1 | 1 | 1 | - | - | reported |
| areas (reported) | drawn bounding boxes | op-amp 3621, array 6451, bias 3617, cmpn 846, cmpp 998, ladder 7190, switches 674 um2 | | | | | reported |

The same run met every row of the project's own (doc/design_review.rst names the finding each
covers). Among them: the comparators in circuit, drawn, through the real mux (decision at most
18.5 ns against 20 at ss_cold, 7.6 % of margin; threshold error at most 7.9 mV against 15;
kick-back at most 3.8 mV); the comparators' trip levels on 30 mismatch samples within 18.7 mV
of their taps (window 40 mV; sigma 7.3 and 4.4 mV); the bias ready in 202 ns at ss_cold (fast-wake
budget 250 ns) and within 30 uA (28.95 uA at ff_hot, 3.5 % of margin); the op-amp within
180 uA (170.8 uA at ff_hot, 5.1 %); the phase chain with every control and QH, QL 0.05-20 ns
late (no order violation, every DAC switch the registered digit's, least gap 1.24 ns, chain at
most 5.49 ns); switch Ron x load at most 1.94 ns of 2; the capacitor-ratio sigma 0.082 and
0.099 % against 0.1 %; LU.b and the wide-line spaces on all seven layouts; and the model with
each comparator's offset forced to -60 and +60 mV (no code lost at any corner, nor on any of
the 90 mismatch samples; a transition moves at most 0.86 LSB). The planted faults: all six caught: cmp_wrong_latch (cmp_hold), phases_amp_early (phase_order), clkgen_digit_set (phase_digits, new with the digit registers), caps_wire_beside_plate (caps_wide_space), ladder_tap_high (sndr_typical), seq_digit_weight (sequencer_bench); cmp_wrong_latch and ladder_tap_high now also take their block's layout entry out of the copy's configuration, so that the patched schematic is what is simulated.

Longer runs outside CI, each recorded with its generator: the model's long records on
3d9c0de (doc/model_records.md, `make model_records`: no missing code on any of 90 samples,
largest DNL 0.48 LSB, SNDR least 47.35 dB at ff_hot), and, taken with the earlier 200 fF
capacitor sets (doc/failures.md F33) and schematic blocks and not run again since, the
compensation sweep (doc/settling_vs_cc.csv, doc/img/settling_vs_cc.png), the corner crossings
(doc/corner_crossings.md) and the whole converter with mismatch (doc/mismatch_dc.md). None of
these was run on the repaired bias or the drawn blocks of this run.

Time of each bench run in that run (design review R9; scripts/bench_times.py, wall time of
single-threaded runs, eight at a time on eight cores, nothing else running), in minutes, all
corners and samples of each bench summed: wake 65.1, wake_fast 65.2, dc_sweep 48.8, model 33.2 (93 runs), model_dc 30.8, settle 15.4, phases 8.6, cmp 7.4, cmp_offset 4.9, seq_flow 3.0 (two threads), the seven block configurations' benches 2.9, powerdown 1.0, bias_mc 0.8 (90 runs), opamp_ac 0.6, the rest under 0.3 together, planted faults 35.7 (phases_amp_early 15.7, clkgen_digit_set 14.3, cmp_wrong_latch 5.3); total 323.6. CI took 53.4 minutes on eight cores,
**over the 40 minutes of the plan**, and the sign-off run's core time is over its 150
core-minutes (pending: ci_time). The whole-converter runs take about 1.5 times as long as in
the run of ea276aa (wake 21.7 minutes a run, 13.6 then): the drawn blocks bring their devices and
wiring into every converter run (a convert run at ss_cold: 102 s with every block drawn,
86 s with the bias's schematic, whose extraction holds 59 devices with its dummies against 20).

## Use

On a fresh machine, from the project's root:

    make example            # converts 0.35 V at the typical corner and prints the code (VIN=0.5 for another)
    make test               # the tests that CI runs: pytest, each drawn block's configuration, then `signoff run signoff/pufcyc.toml`

Both set up what they need first (`scripts/setup.sh`: Debian packages, and a Python environment
with requirements.txt in build/venv) and build the sequencer library (`make`).

Tools it needs, from the machine: ngspice 45 (with d_cosim and its `vlnggen` script), Verilator 5,
Magic (the layouts), the OpenROAD flow scripts at `$FLOW_HOME` (default /opt/orfs/flow) with
OpenROAD, Yosys and KLayout (the sequencer's flow), GNU make, g++, Python 3.11, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool (which brings KLayout's DRC
and netgen's LVS); `scripts/setup.sh` installs Icarus Verilog from Debian if it is missing, and
the Python environment gets requirements.txt. Only a run that ends **SIGNOFF PASS** is signed
off; SIGNOFF OPEN means that all that failed is on the pending list, `signoff/pending`, which CI
prints.

## Layout of the project

| path | is |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits; `pufcyc_core.spice` wires them |
| `rtl/` | the sequencer (SystemVerilog) and its d_cosim wrapper |
| `tb/` | the sequencer's self-checking bench and reset test (Icarus Verilog) |
| `flow/seq/` | the sequencer's OpenROAD flow: configuration, constraints, timing script |
| `benches/` | ngspice decks, one a bench, and their post scripts; `benches/lib/` the converter with its sequencer |
| `pufcyc/` | the behavioural model (`model.py`) and measurement code: raw-file reader, settling finder, frame decoding |
| `tests/` | pytest cases of the model and the measurement code |
| `layout/` | Magic Tcl scripts of the eight drawn blocks and the procedures they share (`common.tcl`); `make layout` writes build/gds/ |
| `scripts/` | set-up, bench times, the layout rule measure, and the longer runs outside CI (`make cc_sweep`, `make crossings`, `make mismatch_dc`, `make offset_mc`, `make model_records`), the datasheet's plots and results and margin tables (`make datasheet`) |
| `signoff/` | configurations (`pufcyc.toml`; one `pufcyc_BLOCK.toml` for each drawn block: drc, lvs, pex and a row on the block alone), the locked limits copy, the pending list, planted faults |
| `doc/` | the datasheet (`datasheet.md`), interfaces, design failures, the review table, the records of the longer runs, plots (`doc/img/`) |
