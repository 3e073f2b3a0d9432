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
`docs/interfaces.md`.

## Results

RESULTS_TABLE

## Use

On a fresh machine, from the project's root:

    make example            # converts 0.35 V at the typical corner and prints the code (VIN=0.5 for another)
    make test               # the tests that CI runs: pytest, then `signoff run signoff/pufcyc.toml`

Both set up what they need first (`scripts/setup.sh`: Debian packages, and a Python environment
with requirements.txt in build/venv) and build the sequencer library (`make`).

Tools it needs, from the machine: ngspice 45 (with d_cosim and its `vlnggen` script), Verilator 5,
GNU make, g++, Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off tool. Only a run that ends **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
that failed is on the pending list, `signoff/pending`, which CI prints.

## Layout of the project

| path | is |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE subcircuits; `pufcyc_core.spice` wires them |
| `rtl/` | the sequencer (SystemVerilog) and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench, and their post scripts; `benches/lib/` the converter with its sequencer |
| `pufcyc/` | measurement code: raw-file reader, settling finder, frame decoding |
| `tests/` | pytest cases of the measurement code |
| `signoff/` | configuration (`pufcyc.toml`), the locked limits copy, the pending list, planted faults |
| `docs/` | interfaces, design failures, the review table; `doc/` the second design review |
