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

Figures from `bash .ci/run` on a clean clone of commit b88513a beside the project, 2026-12-26
(`make test`: pytest 56 passed; the eight drawn blocks' own configurations
(`signoff/pufcyc_BLOCK.toml`: drc, lvs, pex and rows on the block alone) each SIGNOFF PASS; then
`signoff/pufcyc.toml`, **SIGNOFF PASS: all 82 rows met, stretch rows too, and all six planted faults caught**; spec/table.md and spec/values.csv of that run). Every
bench simulates all eight analog blocks extracted (Magic, C only) with estimated wires between
the blocks; signoff's table says "met on the schematic" where a bench also holds the kit's
sg13g2_inv_2 clock driver, which has no layout here. SNDR comes from the Python model with
parameters measured on the circuit at each corner and mismatch sample (doc/datasheet.md,
Results). Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, wcs passives), ff_hot (ff,
1.32 V, 105 C, bcs passives), and ss/ff at 1.14 V, 105 C and ff at 1.32 V, -40 C where a row
says so. Margin is to the limit, at the worst corner and sample; doc/datasheet.md gives it per
corner, nominal and worst sample.

| row (limit) | bench.figure | tt | ss_cold | ff_hot | other | margin | status |
|---|---|---|---|---|---|---|---|
| settling (<= 100 ns) | settle.t_settle_ns, worst of 3 steps | 65.84 | 86.95 | 78.92 | ss 1.14 V 105 C: 84.93; ff 1.14 V 105 C: 79.94; ff -40 C: 79.47 | 13.1 % | met |
| settling_mismatch_up, _down (own, <= 100 ns) | model.t_settle_up_ns, _dn_ns, every one of 30 samples | 85.13 | 92.86 | 81.48 | - | 7.1 % | met |
| opamp_current_sigma (own, <= 0.03) | bias_mc.iq_opamp_ua, sigma / mean of 30 samples | 0.0190 | 0.0252 | 0.0152 | - | 16 % | met |
| opamp_gain (>= 60 dB) | opamp_ac.dc_gain_db, least of OUT 0.3/0.6/0.9 V | 70.49 | 72.06 | 65.39 | ss 1.14 V 105 C: 64.90; ff 1.14 V 105 C: 62.63 | 2.63 dB (ff, 1.14 V, 105 C) | met |
| opamp_stability (>= 60 deg) | opamp_ac.pm_deg | 89.98 | 91.63 | 87.12 |  | 45.2 % | met |
| bias_startup (<= 1000 ns) | opamp_ac.bias_ready_ns | 171.6 | 201.5 | 197.7 | own bias_wake row <= 250 ns | 79.8 % | met |
| first_vs_tenth (<= 1 LSB) | wake.code_diff_lsb | 0 | 0 | 0 |  | 1 | met (inputs 0.35 and 0.85 V) |
| first_code_time (<= 3.5 us) | wake.first_code_us | 3.35 | 3.35 | 3.35 |  | 4.3 % | met |
| dc_linearity (<= 2 LSB) | dc_sweep.inl_lsb | 0.571 | 0.714 | 0.571 | ss 1.14 V 105 C: 0.571; ff 1.14 V 105 C: 0.714 | 64.3 % | met |
| sndr (>= 45 dB) | model.sndr_db, least of 30 samples | 47.80 | 48.04 | 47.41 | - | 2.41 dB | met, model |
| supply_current (<= 0.36 mA, tt) | wake.idd_ma | 0.1427 | - | - |  | 60.4 % | met |
| powerdown_current (<= 2 uA, ff_hot) | powerdown.ipd_ua | - | - | 0.5354 |  | 73.2 % | met |
| model_agreement (<= 1 LSB) | model_dc.code_diff_lsb | 1 | 1 | 1 |  | 0 | met |
| sequencer_bench, sequencer_reset (0 failures) | seq_sim.failures, seq_reset.failures | 0, 0 | - | - | logic benches, no corner | - | met |
| sequencer_setup_slack, _hold_slack (>= 0 ns) | seq_flow, slow and fast Liberty corners | 18.85, 0.1271 | - | - | - | - | met |
| sequencer_drc (0) | seq_flow.drc_violations | 0 | - | - | - | - | met |
| sndr_stretch (stretch, >= 47 dB) | model.sndr_db | 47.80 | 48.04 | 47.41 | - | 0.41 dB | met |
| fast_wake_match (stretch, <= 1 LSB) | wake_fast.code_diff_lsb | 0 | 0 | 0 |  | 1 | met |
| fast_wake_time (stretch, <= 3.0 us) | wake_fast.first_code_us | 2.85 | 2.85 | 2.85 |  | 5.0 % | met |
| offset (reported) | dc_sweep.offset_lsb | -1 | -1 | -1 | 30 samples a corner: sigma 1.65-1.93, -4 to +3 (make offset_mc) | - | reported |
| gain_error (reported) | dc_sweep.gain_error_lsb | 1 | 1 | 1 | 30 samples a corner: 0 to +2 (make offset_mc) | - | reported |
| areas (reported) | drawn bounding boxes | op-amp 3621, array 6451, bias 3617, cmpn 846, cmpp 998, ladder 7190, switches 674, clkgen 4707 um2 | | | | | reported |

The same run met every row of the project's own (doc/design_review.rst names the finding each
covers). Among them: the comparators in circuit, drawn, through the real mux (decision at most
18.5 ns against 20 at ss_cold; kick-back at most 3.4 mV); the comparators' trip levels
on 30 mismatch samples within their 40 mV window; the bias ready in 202 ns at ss_cold
(fast-wake budget 250 ns) and within 30 uA (28.95 uA at ff_hot); the op-amp within 180 uA
(170.8 uA at ff_hot, 178.2 uA on its worst mismatch sample); the drawn clock generator's chain
with every control and QH, QL 0.05-20 ns late (no order violation, every DAC switch the
registered digit's, least gap 1.14 ns, chain at most 5.76 ns against 6); the capacitor-ratio
sigma 0.082 and 0.099 % against 0.1 %; LU.b and the wide-line spaces on all eight layouts; and
the model with each comparator's offset forced to -60 and +60 mV (no code lost at any corner,
nor on any of the 90 mismatch samples). All six planted faults were caught: cmp_wrong_latch
(cmp_hold), phases_amp_early (phase_order_fast), clkgen_digit_set (phase_digits_fast),
caps_wire_beside_plate (caps_wide_space), ladder_tap_high (sndr_typical), seq_digit_weight
(sequencer_bench); the three that patch a drawn block's schematic also take its layout entry
out of the copy's configuration, and the two phase faults now fail short rows at ff_hot alone.

Longer runs outside CI, each recorded with its generator and the commit it ran on: the
compensation sweep (`make cc_sweep` on 1584047, doc/settling_vs_cc.csv, doc/img/settling_vs_cc.png:
Cc 23.5 um stays the fastest at the worst corner), the corner crossings (`make crossings` on
e97b0f4, doc/corner_crossings.md: every row met at five crossings; bias_wake 276 ns at ss,
1.14 V, 105 C, run beside them, is listed in signoff/pending), the whole converter with mismatch
(`make mismatch_dc` on e97b0f4, doc/mismatch_dc.md: four samples at ss_cold and ff_hot, INL at
most 0.714 LSB), offset and gain error over 30 samples a corner (`make offset_mc`,
doc/offset_gain_mismatch.md: offset sigma 1.65-1.93 LSB, range -4 to +3 LSB; gain error 0 to
+2 LSB), and the model's long records on 3d9c0de (doc/model_records.md, `make model_records`).

Time of each bench run in that run (design review R9; scripts/bench_times.py, wall time of
single-threaded runs, eight at a time on eight cores, nothing else running), in minutes, all
corners and samples of each bench summed: wake 97.2 (three runs of about 32 minutes with the 0.5 ns print step of F43), wake_fast 92.5, dc_sweep 65.1, model_dc 37.7, model 34.6 (93 runs), settle 26.0, the eight block configurations' benches 27.8 (clkgen's phases 17.5), phases 12.3, cmp 8.6, cmp_offset 5.0, seq_flow 3.1 (two threads), opamp_ac 2.0, powerdown 1.1, bias_mc 0.9 (90 runs), the rest under 0.6 together, planted faults 12.8 (cmp_wrong_latch 5.8, phases_amp_early 3.4, clkgen_digit_set 3.1); total 427.2. CI took 65.5 minutes on eight cores,
**over the 40 minutes of the plan** (pending: ci_time; the attempts are in doc/failures.md F44).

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
