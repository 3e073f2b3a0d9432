# Pufcyc datasheet

8-bit, 400 kS/s cyclic ADC for the telemetry path of a power-management chip, IHP SG13G2
`sg13_lv` devices, 1.2 V.

Pufcyc converts one input between 0.3 and 0.9 V into an 8-bit code every 2.5 us from a 4 MHz
clock. You power it down with EN between bursts; it gives a valid first code 3.35 us after you
raise EN (2.85 us in the fast-wake mode). It has no trim: every figure below is untrimmed.

Status of each view of each block (from the run named in [Results](#results)):

| block | schematic simulated | extracted simulated | DRC | LVS | area |
|---|---|---|---|---|---|
| pufcyc_opamp (residue amplifier) | yes | yes (every converter bench) | clean | clean | 3496.5 um2 |
| pufcyc_caps (two capacitor sets) | yes | yes (every converter bench) | clean | clean | 6450.9 um2 |
| pufcyc_bias, pufcyc_cmpn, pufcyc_cmpp, pufcyc_ladder, pufcyc_switches, pufcyc_clkgen | yes | not drawn | - | - | - |
| rtl/pufcyc_seq.sv (sequencer) | RTL in ngspice (d_cosim, Verilator) and Icarus | placed and routed on sg13g2_stdcell (OpenROAD) | flow's DRC | - | - |

## What you connect

| pin | direction | what it is |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.14 to 1.32 V), -40 to 105 C |
| EN | in | high: convert; low: power-down and asynchronous reset of the sequencer |
| CLK | in | 4 MHz, 50 % duty; the comparators fire at its falling edge |
| FAST | in | high: two-clock wait after EN instead of four (static while EN is high) |
| VIN | analog in | 0.3 to 0.9 V; outside it the code clamps at 0 or 255 |
| VR0, VR1, VR2 | analog in | references 0.3, 0.6, 0.9 V; VR0 is also the op-amp's virtual ground |
| CODE[7:0] | out | the code, held until the next one |
| VALID | out | high for one clock (frame clock 9) after each new code |

The transfer: code = floor((VIN - VR0) / LSB + 1/8), LSB = (VR2 - VR0) / 256 = 2.34 mV,
clamped to 0..255. Transitions sit 1/8 LSB low by the digit merge.

## Timing

One frame is ten clocks of 250 ns (400 kS/s). Frames run back to back while EN is high.

| clock of the frame | what happens |
|---|---|
| wait (four clocks, or two with FAST) | analog blocks wake; set A tracks VIN; op-amp in unity-gain reset |
| 0 | set A tracks VIN; the comparators decide D1 on VIN at CLK falling |
| 1, 3, 5, 7 | set A amplifies (`OUT = 2 V_s - VR(D)`), set B samples OUT; comparators decide on OUT |
| 2, 4, 6, 8 | set B amplifies, set A samples OUT |
| 9 | set A tracks VIN for the next frame; op-amp reset; CODE and VALID registered at its start |

| parameter | value |
|---|---|
| EN rising before the CLK rising edge e0 | 20 to 200 ns (the benches: 100 ns) |
| sampling instant | the CLK rising edge that ends clock 0 (set A's tops open first) |
| first CODE and VALID after EN (FAST low) | 13 clocks after e0: 3.35 us with EN 100 ns before e0 |
| first CODE and VALID after EN (FAST high) | 11 clocks after e0: 2.85 us |
| code latency | 9 clocks from the sampling instant |
| CODE and VALID change | about 0.3 ns after the CLK rising edge that ends clock 8 |

The internal controls of the sequencer change inside the window that the clock generator
needs (controls after CLK falling, digits within 1.5 ns of CLK rising): doc/interfaces.md
states it, and the sequencer's flow constrains its outputs to it.

## Power-up and sleep

Raise EN 20-200 ns before a CLK rising edge. The bias starts in at most 140 ns,
the op-amp is ready in at most 141 ns and the ladder's taps in at most
289 ns (ss_cold, the worst corner; rows bias_wake, opamp_wake and ladder_ready of the run
named in [Results](#results)), inside the wait: the first code equals the tenth at every
corner, in both wait modes. Drop EN at any time: the conversion in flight is lost, every
switch opens, OUT and INN are pulled to VSS and the static branches are cut. You may keep CLK
running in sleep: the power-down current in [Results](#results) was taken with it running and
VIN at 0.9 V (sleep with CLK stopped was not simulated).

## What the references and the input need

- References: the ladder draws 5.5-6.6 uA from VR2 into VR0 over corners (row ladder_current of
  the run named in [Results](#results)). Each clock the capacitor sets took up to
  0.36 pC from a reference, in peaks of about 190 uA, with the earlier 200 fF sets (design
  review, V6c); the 340 fF sets take about 1.7 times that charge (scaled, not simulated). Drive each from a
  buffer of at most 200 Ohm output impedance with 20 pF of decoupling at the pin: the benches
  do so, and 100-200 Ohm with 10-50 pF moved the residue by at most 1.2 mV.
- Input: the benches drive VIN through 1 kOhm with 10 pF at the pin (a divider tap). Set A
  tracks VIN for at least two clocks before the sampling instant; the sampled load is 680 fF (Cs + Cf of set A).
- Clock: the benches drive CLK from the kit's sg13g2_inv_2 into 20 fF.

## Results

<!-- results table: scripts/results_table.py -->

From the CI run of commit ea276aa (bash .ci/run on a clean clone, 2026-12-25, SIGNOFF PASS); each cell is the worst of the bench's values at that corner (of every
mismatch sample where the row has samples). 'not measured' means the run printed no value.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| settling: Gain-of-two step at full-range output (0.3 to 0.9 V and back) settles within 1 mV | <= 100 ns | 76.52 | 92.54 | 66.78 | extracted op-amp and array; other blocks schematic |
| opamp_gain: Residue amplifier open-loop DC gain, at outputs 0.3, 0.6 and 0.9 V | >= 60 dB | 70.7 | 72.51 | 65.37 | extracted op-amp and array; bias schematic |
| first_vs_tenth: First conversion after enable against the tenth, inputs 0.35 V and 0.85 V | <= 1 LSB | 0 | 0 | 0 | whole converter: extracted op-amp and array, other blocks schematic, sequencer RTL |
| first_code_time: Valid first code after enable, with the four-clock wait | <= 3.5 us | 3.35 | 3.35 | 3.35 | whole converter: extracted op-amp and array, other blocks schematic, sequencer RTL |
| dc_linearity: Eight DC inputs 0.32 to 0.88 V against the straight line through the end codes | <= 2 LSB | 0.571 | 0.714 | 0.571 | whole converter, as wake |
| opamp_stability: Loop phase margin of the residue amplifier in the flip-around stage, at outputs 0.3, 0.6 and 0.9 V | >= 60 deg | 85.21 | 87.43 | 81.41 | extracted op-amp and array; bias schematic |
| bias_startup: The constant-gm bias starts from sleep: VBP within 1 % of its final current after enable | <= 1000 ns | 114 | 140 | 96.13 | extracted op-amp and array; bias schematic |
| sndr: SNDR of a -1 dBFS sine on the model, parameters from the block benches, with mismatch | >= 45 dB | 47.76 (30 samples) | 47.98 (30 samples) | 47.35 (30 samples) | model, parameters from extracted op-amp and array and schematic comparators |
| supply_current: Supply current while converting | <= 0.36 mA | 0.1347 | - | - | whole converter: extracted op-amp and array, other blocks schematic, sequencer RTL |
| powerdown_current: Power-down current of the analog blocks, from the supply and the references | <= 2 uA | - | - | 0.486 | whole converter, as wake |
| model_agreement: Model codes against transistor codes on the eight DC inputs | <= 1 LSB | 1 | 1 | 1 | model against the whole converter |
| sequencer_bench: Self-checking sequencer bench around the model: failures | <= 0 | 0 | - | - | RTL, Icarus |
| sequencer_reset: Icarus reset test of the sequencer: failures | <= 0 | 0 | - | - | RTL, Icarus |
| sequencer_setup_slack: Sequencer through the OpenROAD flow on sg13g2_stdcell: worst setup slack | >= 0 ns | 0.3502 | - | - | OpenROAD flow on sg13g2_stdcell |
| sequencer_hold_slack: Sequencer through the OpenROAD flow on sg13g2_stdcell: worst hold slack | >= 0 ns | 0.1251 | - | - | OpenROAD flow on sg13g2_stdcell |
| sequencer_drc: Sequencer through the OpenROAD flow on sg13g2_stdcell: DRC violations of the final GDS | <= 0 | 0 | - | - | OpenROAD flow on sg13g2_stdcell |
| sndr_stretch: SNDR of a -1 dBFS sine on the model, with mismatch (stretch) | >= 47 dB (stretch) | 47.76 (30 samples) | 47.98 (30 samples) | 47.35 (30 samples) | model, parameters from extracted op-amp and array and schematic comparators |
| fast_wake_match: Two-clock wait: first conversion against the tenth, inputs 0.35 V and 0.85 V (stretch) | <= 1 LSB (stretch) | 0 | 0 | 0 | whole converter, as wake |
| fast_wake_time: Two-clock wait: valid first code after enable (stretch) | <= 3.0 us (stretch) | 2.85 | 2.85 | 2.85 | whole converter, as wake |
| offset: Offset from the DC inputs, untrimmed (reported) | reported (LSB) | -1 | -1 | -1 | whole converter, as wake |
| gain_error: Gain error from the DC inputs, untrimmed (reported) | reported (LSB) | 1 | 1 | 1 | whole converter, as wake |
| opamp_area: Residue amplifier, drawn (reported) | reported (um2) | 3496 | - | - | drawn layout, bounding box |
| caps_area: Common-centroid capacitor array, drawn (reported) | reported (um2) | 6451 | - | - | drawn layout, bounding box |

<!-- end of results table -->

SNDR comes from the behavioural model (`pufcyc/model.py`), not from a transient of the whole
converter: the bench `model` measures, at each corner and mismatch sample, the comparators' trip
levels in circuit, the capacitor ratios of the extracted array, the op-amp's gain, feedback
factor, slew and time constant in the flip-around stage, each step's offset and its error per
volt of reference step, and the noise at OUT. The model then converts a -1 dBFS coherent sine.
Its noise is an estimate: kT/C of each sampling plus the op-amp's noise from `.noise` of the
closed loop (ngspice has no periodic noise analysis). `model_dc` checks the model against the
transistor converter on the eight DC inputs. The longer model runs (DNL of a ramp, missing
codes over the 30 samples, a long spectrum) are in doc/model_records.md.

## Curves

- Transfer and INL of the eight DC inputs at tt, ss_cold and ff_hot (dc_sweep; the run named in
  [Results](#results), extracted op-amp and capacitor array):
  ![dc transfer](img/dc_transfer_vs_vin.png)
- Settling of the three gain-of-two steps against the +-1 mV band and the 100 ns limit (settle;
  the run named in [Results](#results), tt, ss_cold, ff_hot, extracted op-amp and capacitor array):
  ![settling](img/settle_step.png)
- Settling time and first overshoot against Cc at each corner (`make cc_sweep`,
  doc/settling_vs_cc.csv; taken with the earlier 200 fF sets, before the 340 fF sets of
  doc/failures.md F33, and not run again since): ![settling vs Cc](img/settling_vs_cc.png)
- The model's spectrum at the worst corner, ff_hot sample 7 (`make model_records` on 3d9c0de,
  doc/model_records.md): ![spectrum](img/model_spectrum.png)
- The two layouts: ![op-amp](img/layout_opamp.png) ![capacitor array](img/layout_caps.png)

## Changes from the published design

The residue amplifier starts from the design procedure and worked example of *Two-stage CMOS
op-amp: compensation and design procedure (notes)* ("Mise en application": +-2.5 V, NMOS
input, Av > 3000, GB 5 MHz, SR 10 V/us, PM 60 deg, CL 10 pF, L 1 um; "Compensation null
resistor": the nulling resistor M8 biased by the replica M9-M11). Pufcyc changes:

| change | why |
|---|---|
| one 1.2 V supply | the power-management chip's core supply; it sets every headroom below |
| PMOS input pair, wells at the common source | the virtual ground is VR0 = 0.3 V, too low for an NMOS pair's tail at 1.14 V |
| load: the flip-around stage, Cs = Cf = 340 fF, about 0.9 pF with the other set and the comparators, not 10 pF | the op-amp drives only the capacitor sets and the comparators |
| compensation for the shortest settling to 0.1 %, not a 60 deg phase margin | the step must settle within 1 mV in 100 ns; *The voltage-mode operational amplifier (course)*, 4.3.2 "Settling time", gives the fastest two-pole settling when the first overshoot just equals the error band, and 4.4 "Stability in terms of phase margin" the matching margin (about 74 deg for 0.1 %) |
| the measured loop differs from that plan | The settle sweep (`make cc_sweep`, doc/settling_vs_cc.csv, extracted op-amp and array) shows a more damped loop than the plan's Q = 0.55, 74 deg, 25 MHz: phase margin 85-92 deg (opamp_ac), unity gain 16.3-16.4 MHz at tt. At Cc = 15 um the worst corner settles sooner (70.9 ns at ss_cold) only by ringing down inside the band after a first overshoot of 8.6-12 %; from 21 um the first overshoot stays below 0.34 % and 21 um is the fastest well-damped point at the worst corner (76.8 ns at ss_cold). The optimum is not flat: 14 % less Cc costs 11 % at ss_cold, 14 % more costs 53 %. That sweep was taken with 200 fF sets; with the 340 fF sets of the ratio budget, settling at ss_cold takes 92.5 ns at 21 um and 91.2 ns at 23 um (trial runs of the settle bench, doc/failures.md F33): 21 um stays within about 1 ns of the optimum |
| DC gain 60 dB, not 70 | a flip-around stage's finite-gain error mostly scales signal and reference alike; 60 dB costs about 0.3 LSB |
| self-cascode NMOS (M3, M4, M6, M11) | the kit's short NMOS have an Early voltage of about 2 V: a single device gives about 30 dB a stage |
| nulling resistor: triode NMOS M8 with an NMOS replica on long, low-threshold devices | Rz tracks 1/gm6 over corners and output level (Rz gm6 5.3-6.2); the replica keeps 0.16 V of headroom at 1.14 V, -40 C |
| constant-gm bias (beta multiplier) | GB = gm1/Cc holds over process and temperature |
| second stage current above the tail's (I7 > I5 (1 + CL/Cc)) | the second stage never slews slower than the first |
| comparator thresholds at 0.525 and 0.675 V | the centre of the 1.5-bit redundancy window: +-75 mV of room for offset, kick-back and early decisions |

## What is not met

Every row of the specification, stretch rows too, and every row of the project's own is met in
the run named in [Results](#results). Not met, and printed by CI from `signoff/pending`: the
plan's CI budget of 150 core-minutes for the whole sign-off run (doc/design_review.rst, R9;
the README records each bench's time).

Margins to know: settling at ss_cold takes 92.5 of 100 ns since the capacitor sets grew to
340 fF for the ratio budget (76.8 ns with 200 fF sets, doc/failures.md F33), and the set B
ratio sigma meets its 0.1 % budget at the project's fixed seed with 0.099 %; on six other
seeds, one figure in 14 was above 0.1 % (trial runs, doc/failures.md F33).
