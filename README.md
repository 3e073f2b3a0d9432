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

Figures from the sign-off run of `bash .ci/run` (which runs `signoff run signoff/pufcyc.toml`)
on a clean clone of commit 8d92d12, 2026-12-25 (spec/table.md and spec/values.csv of that run);
all on the schematic (no layout is drawn yet). Verdict SIGNOFF OPEN: what failed is on
`signoff/pending`, and both planted faults were caught. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C), ff_hot (ff,
1.32 V, 105 C), and ss/ff at 1.14 V, 105 C (second review, case 2).

| row (limit) | bench.figure | tt | ss_cold | ff_hot | ss, 1.14 V, 105 C | ff, 1.14 V, 105 C | status |
|---|---|---|---|---|---|---|---|
| settling (<= 100 ns) | settle.t_settle_ns, worst of 3 steps | 81.9 | 75.2 | 74.3 | 71.7 | 77.4 | met on the schematic; binds on the extracted layout (pending: layout) |
| opamp_gain (>= 60 dB) | opamp_ac.dc_gain_db, least of OUT 0.3/0.6/0.9 V | 70.8 | 72.6 | 65.5 | 65.4 | 62.9 | met |
| first_vs_tenth (<= 1 LSB) | wake.code_diff_lsb | 0 | 0 | 0 | - | - | met (codes 20 and 234 at 0.35 and 0.85 V, every corner) |
| first_code_time (<= 3.5 us) | wake.first_code_us | 3.351 | 3.351 | 3.351 | - | - | met |
| dc_linearity (<= 2 LSB) | dc_sweep.inl_lsb | 0.857 | 0.857 | 0.857 | 0 | 0 | met |
| sndr (>= 45 dB) | model.sndr_db | - | - | - | - | - | not built (pending: model) |
| supply_current (<= 0.36 mA, tt) | wake.idd_ma | 0.135 | - | - | - | - | met |
| powerdown_current (<= 2 uA, ff_hot) | powerdown.ipd_ua (VDD, references, VIN at 0.9 V) | - | - | 0.420 | - | - | met |
| model_agreement (<= 1 LSB) | model_dc.code_diff_lsb | - | - | - | - | - | not built (pending: model) |
| sequencer_* | seq_sim, seq_reset, seq_flow | - | - | - | - | - | not built (pending: sequencer_benches, sequencer_flow) |
| fast_wake_match (stretch, <= 1 LSB) | wake_fast.code_diff_lsb | 0 | 0 | 0 | - | - | met |
| fast_wake_time (stretch, <= 3.0 us) | wake_fast.first_code_us | 2.851 | 2.851 | 2.851 | - | - | met |
| offset (reported) | dc_sweep.offset_lsb | -1 | -1 | -1 | 0 | 0 | reported |
| gain_error (reported) | dc_sweep.gain_error_lsb | 0 | 0 | 0 | -1 | -1 | reported |

The eight dc_sweep codes at tt, ss_cold and ff_hot alike: 7, 42, 76, 110, 144, 178, 212, 246 for
0.32, 0.40, ... 0.88 V (ideal 8, 42, 76, 111, 145, 179, 213, 247). The same run met every row of
the project's own: among them cmp_hold (0 hold errors), cmp_decision (worst 8.79 ns, ss_cold),
cmp_kickback (worst 4.24 mV, tt), phase_gap (least 1.25 ns, ff_hot), phase_chain (worst 5.53 ns,
ss_cold), opamp_replica_headroom (least 168 mV, ss_cold), ladder taps (worst 0.36 mV), and the
second review's rows at 1.14 V, 105 C.

Time of each bench run in that run (design review R9; scripts/bench_times.py, wall time of
single-threaded runs, eight at a time on eight cores), in minutes, all corners of each bench
summed: wake 38.9, wake_fast 37.8, dc_sweep 25.2, settle 7.4, cmp 1.7, phases 0.9, powerdown 0.5,
opamp_ac 0.2, switches 0.1, ladder 0.01, planted faults 2.6; total 115.4 of the 150 core-minute
budget; CI took 18 minutes on eight cores. A whole-converter clock took about 3.5 s at ss_cold (`signoff sim signoff/pufcyc.toml convert
--corner ss_cold` alone: 65 s for 4.6 us).

## Use

On a fresh machine, from the project's root:

    make example            # converts 0.35 V at the typical corner and prints the code (VIN=0.5 for another)
    make test               # the tests that CI runs: pytest, then `signoff run signoff/pufcyc.toml`

Both set up what they need first (`scripts/setup.sh`: Debian packages, and a Python environment
with requirements.txt in build/venv) and build the sequencer library (`make`).

Tools it needs, from the machine: ngspice 45 (with d_cosim and its `vlnggen` script), Verilator 5,
Magic (the layouts), GNU make, g++, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool (which brings KLayout's DRC and netgen's LVS); the Python
environment gets numpy, matplotlib, pytest and KLayout's module from requirements.txt. Only a run that ends **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout of the project

| path | is |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits; `pufcyc_core.spice` wires them |
| `rtl/` | the sequencer (SystemVerilog) and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench, and their post scripts; `benches/lib/` the converter with its sequencer |
| `pufcyc/` | measurement code: raw-file reader, settling finder, frame decoding |
| `tests/` | pytest cases of the measurement code |
| `layout/` | Magic Tcl scripts of the drawn blocks (residue amplifier, capacitor array); `make layout` writes build/gds/ |
| `scripts/` | set-up, bench times, the layout rule measure, and the longer runs outside CI (`make cc_sweep`, `make crossings`, `make mismatch_dc`) |
| `signoff/` | configurations (`pufcyc.toml`; `pufcyc_opamp.toml` and `pufcyc_caps.toml` for the drawn blocks), the locked limits copy, the pending list, planted faults |
| `doc/` | interfaces, design failures, the review table, the records of the longer runs, plots (`doc/img/`) |
