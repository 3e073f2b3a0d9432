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
   CLK, EN, FAST ─> rtl/pufcyc_seq.sv ─> SMP AMPA AMPB RST DA DB CMPEN ─> pufcyc_clkgen ─> phases, CCLK
   QH, QL ─> rtl/pufcyc_seq.sv ─> code[7:0], valid
```

One step is `OUT = 2 V_s - VR(D)` with D = +1 above VTH, -1 below VTL, else 0; two flip-around
capacitor sets (Cs = Cf) amplify in turn. The digits merge as `code = clamp((S + 512) >> 2, 0,
255)`, registered with valid at the end of clock 8. Ports, phases and the switch decode are in
`doc/interfaces.md`, with the timing window of the sequencer's outputs.

## Results

Figures from `bash .ci/run` on a clean clone of commit ea276aa beside the project, 2026-12-25
(`make test`: pytest 56 passed; `signoff run` of `signoff/pufcyc_opamp.toml` and
`signoff/pufcyc_caps.toml`, both SIGNOFF PASS; then `signoff/pufcyc.toml`, **SIGNOFF PASS**: all 64 rows met, stretch rows too, and all five planted faults caught;
spec/table.md and spec/values.csv of that run). Every bench simulates the extracted residue
amplifier and capacitor array (Magic, C only); the other cells are their schematics, which is
why signoff's table says "met on the schematic". SNDR comes from the Python model with
parameters measured on the circuit at each corner and mismatch sample (doc/datasheet.md,
Results). Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, wcs passives), ff_hot (ff,
1.32 V, 105 C, bcs passives), and ss/ff at 1.14 V, 105 C and ff at 1.32 V, -40 C where a row
says so.

| row (limit) | bench.figure | tt | ss_cold | ff_hot | other | status |
|---|---|---|---|---|---|---|
| settling (<= 100 ns) | settle.t_settle_ns, worst of 3 steps | 76.5 | 92.5 | 66.8 | ss, ff at 1.14 V, 105 C: 83.8, 68.6; ff at -40 C: 67.3 | met, extracted op-amp and array |
| opamp_gain (>= 60 dB) | opamp_ac.dc_gain_db, least of OUT 0.3/0.6/0.9 V | 70.7 | 72.5 | 65.4 | ss, ff at 1.14 V, 105 C: 65.3, 62.7 | met |
| opamp_stability (>= 60 deg) | opamp_ac.pm_deg | 85.2 | 87.4 | 81.4 | - | met |
| bias_startup (<= 1000 ns) | opamp_ac.bias_ready_ns | 114 | 140 | 96 | - | met |
| first_vs_tenth (<= 1 LSB) | wake.code_diff_lsb | 0 | 0 | 0 | - | met (inputs 0.35 and 0.85 V, every corner) |
| first_code_time (<= 3.5 us) | wake.first_code_us | 3.350 | 3.350 | 3.350 | - | met |
| dc_linearity (<= 2 LSB) | dc_sweep.inl_lsb | 0.571 | 0.714 | 0.571 | ss, ff at 1.14 V, 105 C: 0.714, 0.714 | met |
| sndr (>= 45 dB) | model.sndr_db, least of 30 samples | 47.76 | 47.98 | 47.35 | - | met, model |
| supply_current (<= 0.36 mA, tt) | wake.idd_ma | 0.135 | - | - | - | met |
| powerdown_current (<= 2 uA, ff_hot) | powerdown.ipd_ua | - | - | 0.486 | - | met |
| model_agreement (<= 1 LSB) | model_dc.code_diff_lsb | 1 | 1 | 1 | - | met |
| sequencer_bench, sequencer_reset (0 failures) | seq_sim.failures, seq_reset.failures | 0, 0 | - | - | logic benches, no corner | met |
| sequencer_setup_slack, _hold_slack (>= 0 ns) | seq_flow, slow and fast Liberty corners, 5 % derates | 0.350, 0.125 | - | - | - | met |
| sequencer_drc (0) | seq_flow.drc_violations, the kit's KLayout deck on the final GDS | 0 | - | - | - | met |
| sndr_stretch (stretch, >= 47 dB) | model.sndr_db | 47.76 | 47.98 | 47.35 | - | met |
| fast_wake_match (stretch, <= 1 LSB) | wake_fast.code_diff_lsb | 0 | 0 | 0 | - | met |
| fast_wake_time (stretch, <= 3.0 us) | wake_fast.first_code_us | 2.850 | 2.850 | 2.850 | - | met |
| offset (reported) | dc_sweep.offset_lsb | -1 | -1 | -1 | - | reported |
| gain_error (reported) | dc_sweep.gain_error_lsb | 1 | 1 | 1 | - | reported |
| opamp_area, caps_area (reported) | drawn bounding boxes | 3496 um2 | 6451 um2 | | | reported |

The same run met every row of the project's own (doc/design_review.rst names the finding each
covers): among them the capacitor-ratio sigma of set A and set B, 0.082 % and 0.099 % against
the plan's 0.1 % (30 samples; every sample within 0.269 % of the 0.39 % that 8 bits need),
the comparators in circuit, through the real mux from the op-amp's output impedance
(threshold error worst 4.1 mV at ss_cold, kick-back at most 4.0 mV, decision at most 10.1 ns,
no hold error), every one of 30 mismatch samples within 16.7 mV of its tap (sigma 7.3 and
4.4 mV), the phase chain with the controls 0.05-1.5 ns late (no violation, least gap 1.25 ns, chain at most 5.47 ns, CIN never off its source for more than 0.024 ns), switch Ron x load
at most 1.94 ns of 2, LU.b and the wide-line spaces on both layouts, and the model with each
comparator's offset forced to -60 and +60 mV (no code lost at any corner, nor on any of the 90
mismatch samples; a transition moves at most 0.81 LSB). The eight dc_sweep codes at tt: 7,
41, 76, 110, 144, 179, 213, 247 for 0.32, 0.40, ... 0.88 V (ideal 8, 42, 76, 111, 145, 179,
213, 247); the model's: 8 42 76 110 144 179 213 247.

Longer runs outside CI, each recorded with its generator: the model's long records on
3d9c0de (doc/model_records.md, `make model_records`: no missing code on any of 90 samples,
largest DNL 0.48 LSB, SNDR least 47.35 dB at ff_hot, as in CI); and, taken with the earlier
200 fF capacitor sets (doc/failures.md F33) and not run again since, the compensation sweep
(doc/settling_vs_cc.csv, doc/img/settling_vs_cc.png), the corner crossings
(doc/corner_crossings.md: every row met) and the whole converter with mismatch
(doc/mismatch_dc.md: inl 0.571 LSB on four samples, offset -3 to 0 LSB).

Time of each bench run in that run (design review R9; scripts/bench_times.py, wall time of
single-threaded runs, eight at a time on eight cores, nothing else running), in minutes, all corners and
samples of each bench summed: wake 40.7, wake_fast 37.8, dc_sweep 25.8, model 21.7 (93 runs), model_dc 16.3, settle 9.0, cmp 4.3, seq_flow 3.8 (two threads), phases 3.5, cmp_offset 3.0, powerdown 0.6, opamp_ac 0.4, the rest under 0.3 together, planted faults 10.5; total 177.7, **over the 150 core-minute budget**
(pending: ci_time). The quiet run of b55411b, before the model and the flow, took 137.7 for
the transistor benches; the model's 90 samples and model_dc's repeat of the whole-converter DC
transient at three corners are what the plan's budget did not foresee. CI took 30 minutes
on eight cores.

## Use

On a fresh machine, from the project's root:

    make example            # converts 0.35 V at the typical corner and prints the code (VIN=0.5 for another)
    make test               # the tests that CI runs: pytest, then `signoff run signoff/pufcyc.toml`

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
| `layout/` | Magic Tcl scripts of the drawn blocks (residue amplifier, capacitor array); `make layout` writes build/gds/ |
| `scripts/` | set-up, bench times, the layout rule measure, and the longer runs outside CI (`make cc_sweep`, `make crossings`, `make mismatch_dc`, `make model_records`), the datasheet's plots and results table (`make datasheet`) |
| `signoff/` | configurations (`pufcyc.toml`; `pufcyc_opamp.toml` and `pufcyc_caps.toml` for the drawn blocks), the locked limits copy, the pending list, planted faults |
| `doc/` | the datasheet (`datasheet.md`), interfaces, design failures, the review table, the records of the longer runs, plots (`doc/img/`) |
