# Pufcyc datasheet

8-bit, 400 kS/s cyclic ADC for the telemetry path of a power-management chip, IHP SG13G2
`sg13_lv` devices, 1.2 V.

Pufcyc converts one input between 0.3 and 0.9 V into an 8-bit code every 2.5 us from a 4 MHz
clock. You power it down with EN between bursts; it gives a valid first code 3.35 us after you
raise EN (2.85 us in the fast-wake mode). It has no trim: every figure below is untrimmed.

Status of each view of each block (from the run named in [Results](#results)):

| block | schematic simulated | extracted simulated | DRC | LVS | its own configuration | area |
|---|---|---|---|---|---|---|
| pufcyc_opamp (residue amplifier) | yes | yes (every bench) | clean | clean | signoff/pufcyc_opamp.toml: DC gain 68.1 dB least (>= 60) | 3621 um2 |
| pufcyc_caps (two capacitor sets) | yes | yes (every bench) | clean | clean | signoff/pufcyc_caps.toml: Cs/Cf - 1 at most 0.0058 % (<= 0.02) | 6451 um2 |
| pufcyc_bias (constant-gm bias) | yes | yes (every bench) | clean | clean | signoff/pufcyc_bias.toml: VBP ready 197.8 ns worst (<= 250) | 3617 um2 |
| pufcyc_cmpn (upper comparator) | yes | yes (every bench) | clean | clean | signoff/pufcyc_cmpn.toml: decision 5.8 ns worst (<= 20) | 846 um2 |
| pufcyc_cmpp (lower comparator) | yes | yes (every bench) | clean | clean | signoff/pufcyc_cmpp.toml: decision 19.7 ns worst (<= 20) | 998 um2 |
| pufcyc_ladder (threshold ladder) | yes | yes (every bench) | clean | clean | signoff/pufcyc_ladder.toml: taps within 0.36 mV (<= 1) | 7190 um2 |
| pufcyc_switches (every switch) | yes | yes (every bench) | clean | clean | signoff/pufcyc_switches.toml: Ron x load 1.94 ns worst (<= 2) | 674 um2 |
| pufcyc_clkgen (clock generator) | yes | yes (every bench) | clean | clean | signoff/pufcyc_clkgen.toml: chain 5.76 ns worst (<= 6), gaps 1.14-2.50 ns (1-3) | 4707 um2 |
| rtl/pufcyc_seq.sv (sequencer) | RTL in ngspice (d_cosim, Verilator) and Icarus | placed and routed on sg13g2_stdcell (OpenROAD) | flow's DRC | - | - | - |

All eight analog blocks are drawn; their areas add up to 28.1e3 um2 (bounding boxes, before
the core is assembled). Every bench simulates them extracted (Magic, C only), with estimated
wires between the blocks (cells/pufcyc_core.spice) until the core is drawn as one.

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

The sequencer's controls (SMP, AMPA, AMPB, RST, CMPEN) change after CLK falling and are taken
by the clock generator at the next CLK rising edge; the digits never leave the core: the clock
generator registers each set's digit from the comparators' outputs QH and QL at the edge where
that set starts amplifying. So no input of the core moves within 1.5 ns of CLK rising, and the
chip's clock skew and its routes from the sequencer need only keep the controls inside the
125 ns after CLK falling (doc/interfaces.md; the phases bench holds the chain with every control
up to 20 ns late).

## Power-up and sleep

Raise EN 20-200 ns before a CLK rising edge. The bias starts in at most 202 ns,
the op-amp is ready in at most 210 ns and the ladder's taps in at most
292 ns (ss_cold, the worst corner; rows bias_wake, opamp_wake and ladder_ready of the run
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

From the CI run of commit b88513a (bash .ci/run on a clean clone, 2026-12-26, SIGNOFF PASS); each cell is the worst of the bench's values at that corner (of every
mismatch sample where the row has samples). 'not measured' means the run printed no value.

| row | limit | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|
| settling: Gain-of-two step at full-range output (0.3 to 0.9 V and back) settles within 1 mV | <= 100 ns | 65.84 | 86.95 | 78.92 | every block extracted |
| opamp_gain: Residue amplifier open-loop DC gain, at outputs 0.3, 0.6 and 0.9 V | >= 60 dB | 70.49 | 72.06 | 65.39 | extracted op-amp and bias |
| first_vs_tenth: First conversion after enable against the tenth, inputs 0.35 V and 0.85 V | <= 1 LSB | 0 | 0 | 0 | whole converter: every block extracted, sequencer RTL |
| first_code_time: Valid first code after enable, with the four-clock wait | <= 3.5 us | 3.35 | 3.35 | 3.35 | whole converter: every block extracted, sequencer RTL |
| dc_linearity: Eight DC inputs 0.32 to 0.88 V against the straight line through the end codes | <= 2 LSB | 0.571 | 0.714 | 0.571 | whole converter, as wake |
| opamp_stability: Loop phase margin of the residue amplifier in the flip-around stage, at outputs 0.3, 0.6 and 0.9 V | >= 60 deg | 89.98 | 91.63 | 87.12 | extracted op-amp and bias |
| bias_startup: The constant-gm bias starts from sleep: VBP within 1 % of its final current after enable | <= 1000 ns | 171.6 | 201.5 | 197.7 | extracted op-amp and bias |
| sndr: SNDR of a -1 dBFS sine on the model, parameters from the block benches, with mismatch | >= 45 dB | 47.8 (30 samples) | 48.04 (30 samples) | 47.41 (30 samples) | model, parameters from the extracted blocks |
| supply_current: Supply current while converting | <= 0.36 mA | 0.1427 | - | - | whole converter: every block extracted, sequencer RTL |
| powerdown_current: Power-down current of the analog blocks, from the supply and the references | <= 2 uA | - | - | 0.5354 | whole converter, as wake |
| model_agreement: Model codes against transistor codes on the eight DC inputs | <= 1 LSB | 1 | 1 | 1 | model against the whole converter |
| sequencer_bench: Self-checking sequencer bench around the model: failures | <= 0 | 0 | - | - | RTL, Icarus |
| sequencer_reset: Icarus reset test of the sequencer: failures | <= 0 | 0 | - | - | RTL, Icarus |
| sequencer_setup_slack: Sequencer through the OpenROAD flow on sg13g2_stdcell: worst setup slack | >= 0 ns | 18.85 | - | - | OpenROAD flow on sg13g2_stdcell |
| sequencer_hold_slack: Sequencer through the OpenROAD flow on sg13g2_stdcell: worst hold slack | >= 0 ns | 0.1271 | - | - | OpenROAD flow on sg13g2_stdcell |
| sequencer_drc: Sequencer through the OpenROAD flow on sg13g2_stdcell: DRC violations of the final GDS | <= 0 | 0 | - | - | OpenROAD flow on sg13g2_stdcell |
| sndr_stretch: SNDR of a -1 dBFS sine on the model, with mismatch (stretch) | >= 47 dB (stretch) | 47.8 (30 samples) | 48.04 (30 samples) | 47.41 (30 samples) | model, parameters from the extracted blocks |
| fast_wake_match: Two-clock wait: first conversion against the tenth, inputs 0.35 V and 0.85 V (stretch) | <= 1 LSB (stretch) | 0 | 0 | 0 | whole converter, as wake |
| fast_wake_time: Two-clock wait: valid first code after enable (stretch) | <= 3.0 us (stretch) | 2.85 | 2.85 | 2.85 | whole converter, as wake |
| offset: Offset from the DC inputs, untrimmed (reported) | reported (LSB) | -1 | -1 | -1 | whole converter, as wake |
| gain_error: Gain error from the DC inputs, untrimmed (reported) | reported (LSB) | 1 | 1 | 1 | whole converter, as wake |
| opamp_area: Residue amplifier, drawn (reported) | reported (um2) | 3621 | - | - | drawn layout, bounding box |
| caps_area: Common-centroid capacitor array, drawn (reported) | reported (um2) | 6451 | - | - | drawn layout, bounding box |

<!-- end of results table -->

Margin of each binding row at each corner, on the nominal sample and on the worst mismatch sample:

<!-- margin table: scripts/results_table.py -->

From the CI run of commit b88513a (bash .ci/run on a clean clone, 2026-12-26, SIGNOFF PASS). Nominal: the run without mismatch; worst sample: the worst of the
row's mismatch samples at that corner, where CI runs any. Margin: the distance to the
limit, and its share of the limit.

| row | limit | corner | nominal | margin | worst sample | margin |
|---|---|---|---|---|---|---|
| settling | <= 100 ns | tt | 65.84 | 34.2 ns (34.2 %) | 85.13 (of 30, model bench's steps on the sndr samples) | 14.9 ns (14.9 %) |
| settling | <= 100 ns | ss_cold | 86.95 | 13.1 ns (13.1 %) | 92.86 (of 30, model bench's steps on the sndr samples) | 7.14 ns (7.1 %) |
| settling | <= 100 ns | ff_hot | 78.92 | 21.1 ns (21.1 %) | 81.48 (of 30, model bench's steps on the sndr samples) | 18.5 ns (18.5 %) |
| opamp_gain | >= 60 dB | tt | 70.49 | 10.49 dB | no mismatch run in CI | - |
| opamp_gain | >= 60 dB | ss_cold | 72.06 | 12.06 dB | no mismatch run in CI | - |
| opamp_gain | >= 60 dB | ff_hot | 65.39 | 5.39 dB | no mismatch run in CI | - |
| opamp_stability | >= 60 deg | tt | 89.98 | 30 deg (50.0 %) | no mismatch run in CI | - |
| opamp_stability | >= 60 deg | ss_cold | 91.63 | 31.6 deg (52.7 %) | no mismatch run in CI | - |
| opamp_stability | >= 60 deg | ff_hot | 87.12 | 27.1 deg (45.2 %) | no mismatch run in CI | - |
| bias_startup | <= 1000 ns | tt | 171.6 | 828 ns (82.8 %) | no mismatch run in CI | - |
| bias_startup | <= 1000 ns | ss_cold | 201.5 | 798 ns (79.8 %) | no mismatch run in CI | - |
| bias_startup | <= 1000 ns | ff_hot | 197.7 | 802 ns (80.2 %) | no mismatch run in CI | - |
| first_vs_tenth | <= 1 LSB | tt | 0 | 1 LSB (100.0 %) | no mismatch run in CI | - |
| first_vs_tenth | <= 1 LSB | ss_cold | 0 | 1 LSB (100.0 %) | no mismatch run in CI | - |
| first_vs_tenth | <= 1 LSB | ff_hot | 0 | 1 LSB (100.0 %) | no mismatch run in CI | - |
| first_code_time | <= 3.5 us | tt | 3.35 | 0.15 us (4.3 %) | no mismatch run in CI | - |
| first_code_time | <= 3.5 us | ss_cold | 3.35 | 0.15 us (4.3 %) | no mismatch run in CI | - |
| first_code_time | <= 3.5 us | ff_hot | 3.35 | 0.15 us (4.3 %) | no mismatch run in CI | - |
| dc_linearity | <= 2 LSB | tt | 0.571 | 1.43 LSB (71.5 %) | no mismatch run in CI | - |
| dc_linearity | <= 2 LSB | ss_cold | 0.714 | 1.29 LSB (64.3 %) | no mismatch run in CI | - |
| dc_linearity | <= 2 LSB | ff_hot | 0.571 | 1.43 LSB (71.5 %) | no mismatch run in CI | - |
| sndr | >= 45 dB | tt | 47.98 | 2.98 dB | 47.8 (of 30, model) | 2.80 dB |
| sndr | >= 45 dB | ss_cold | - | - | 48.04 (of 30, model) | 3.04 dB |
| sndr | >= 45 dB | ff_hot | - | - | 47.41 (of 30, model) | 2.41 dB |
| supply_current | <= 0.36 mA | tt | 0.1427 | 0.217 mA (60.4 %) | no mismatch run in CI | - |
| powerdown_current | <= 2 uA | ff_hot | 0.5354 | 1.46 uA (73.2 %) | no mismatch run in CI | - |
| model_agreement | <= 1 LSB | tt | 1 | 0 LSB (0.0 %) | no mismatch run in CI | - |
| model_agreement | <= 1 LSB | ss_cold | 1 | 0 LSB (0.0 %) | no mismatch run in CI | - |
| model_agreement | <= 1 LSB | ff_hot | 1 | 0 LSB (0.0 %) | no mismatch run in CI | - |
| opamp_supply | <= 180 uA | tt | 117.4 | 62.6 uA (34.8 %) | 123.7 (of 30, bias_mc) | 56.3 uA (31.3 %) |
| opamp_supply | <= 180 uA | ss_cold | 78.95 | 101 uA (56.1 %) | 84.3 (of 30, bias_mc) | 95.7 uA (53.2 %) |
| opamp_supply | <= 180 uA | ff_hot | 170.8 | 9.17 uA (5.1 %) | 178.2 (of 30, bias_mc) | 1.82 uA (1.0 %) |
| bias_supply | <= 30 uA | tt | 20.2 | 9.8 uA (32.7 %) | no mismatch run in CI | - |
| bias_supply | <= 30 uA | ss_cold | 13.83 | 16.2 uA (53.9 %) | no mismatch run in CI | - |
| bias_supply | <= 30 uA | ff_hot | 28.95 | 1.05 uA (3.5 %) | no mismatch run in CI | - |

<!-- end of margin table -->

Outside CI, the records add samples where CI runs none: DC linearity at most 0.714 LSB on four
samples at ss_cold and at ff_hot (`make mismatch_dc` on e97b0f4, doc/mismatch_dc.md; 64 % of
margin), and the untrimmed offset and gain error of 30 samples a corner ([Offset and gain
error](#offset-and-gain-error)). The settling margin on the worst sample at ss_cold is under the
10 % aimed for; [What is not met](#what-is-not-met) says why.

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
  [Results](#results), every block extracted):
  ![dc transfer](img/dc_transfer_vs_vin.png)
- Settling of the three gain-of-two steps against the +-1 mV band and the 100 ns limit (settle;
  the run named in [Results](#results), tt, ss_cold, ff_hot, every block extracted):
  ![settling](img/settle_step.png)
- Settling time and first overshoot against Cc at each corner (`make cc_sweep` on 1584047,
  doc/settling_vs_cc.csv: the settle bench with every block but the clock generator
  extracted, M8 4 um; the sweep also varies M8). Cc 23.5 um, the drawn value, settles the worst
  corner fastest (86.6 ns at ss_cold); 2 um less or more Cc costs 6-26 % there, as a ring
  crosses the 1 mV band or the loop slows (design review V3): ![settling vs Cc](img/settling_vs_cc.png)
- Offset and gain error of 30 mismatch samples at each corner (`make offset_mc`, see
  [Offset and gain error](#offset-and-gain-error)).
- The model's spectrum at the worst corner, ff_hot sample 7 (`make model_records` on 3d9c0de,
  doc/model_records.md): ![spectrum](img/model_spectrum.png)
- The eight layouts (`make layout`, the run named in [Results](#results)):
  ![op-amp](img/layout_opamp.png) ![capacitor array](img/layout_caps.png)
  ![bias](img/layout_bias.png) ![upper comparator](img/layout_cmpn.png)
  ![lower comparator](img/layout_cmpp.png) ![ladder](img/layout_ladder.png)
  ![switches](img/layout_switches.png) ![clock generator](img/layout_clkgen.png)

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
| the measured loop differs from that plan | The first settle sweep (extracted op-amp and array, the earlier 200 fF sets and bias) showed a more damped loop than the plan's Q = 0.55, 74 deg, 25 MHz, and an optimum that is not flat. With the 340 fF sets and the repaired bias, Cc was chosen again on the model bench's mismatch samples (doc/failures.md F38): 23 um settles the nominal sample fastest but rings across the 1 mV band on 4 of 30 samples at ss_cold (up to 96.5 ns); 23.5 um holds every sample within 92.9 ns there. The sweep run again on every drawn block (`make cc_sweep` on 1584047, doc/settling_vs_cc.csv) keeps 23.5 um with M8 4 um as the fastest point at the worst corner (86.6 ns at ss_cold; 19.5 um 92.0, 21.5 um 98.0, 25.5 um 109.5 ns). The loop's phase margin is 87-94 deg (opamp_ac) |
| DC gain 60 dB, not 70 | a flip-around stage's finite-gain error mostly scales signal and reference alike; 60 dB costs about 0.3 LSB |
| self-cascode NMOS (M3, M4, M6, M11) | the kit's short NMOS have an Early voltage of about 2 V: a single device gives about 30 dB a stage |
| nulling resistor: triode NMOS M8 with an NMOS replica on long, low-threshold devices | Rz tracks 1/gm6 over corners and output level (Rz gm6 5.3-6.2); the replica keeps 0.16 V of headroom at 1.14 V, -40 C |
| constant-gm bias (beta multiplier) | GB = gm1/Cc holds over process and temperature |
| the beta multiplier's mirrors long and in strong inversion (NMOS 1 x 5 um, K = 16), every mirror of the op-amp's current in common centroid | with 1 x 1 um NMOS in weak inversion and 80 mV across Rb, the op-amp's current moved with sigma 15 % over mismatch and a slow-cold part in seven missed the settling limit (doc/failures.md F35); now sigma 2.5 % at ss_cold |
| second stage current above the tail's (I7 > I5 (1 + CL/Cc)) | the second stage never slews slower than the first |
| comparator thresholds at 0.525 and 0.675 V | the centre of the 1.5-bit redundancy window: +-75 mV of room for offset, kick-back and early decisions |

## Bias and mismatch

The op-amp's current passes three mirrors of the bias cell (its beta multiplier's NMOS and
PMOS pairs, the output branch against the VBN diode, the VBP diode into the op-amp's M5 and
M7); their mismatch moves the current, and the settling time about as I^-0.65. In the run
named in [Results](#results), over 30 mismatch samples the op-amp's supply has a sigma of 1.90 / 2.52 / 1.52 % of its mean at tt /
ss_cold / ff_hot (row opamp_current_sigma, budget 3 %), and the model bench's two full-scale
steps settle within 85.1 / 92.9 / 81.5 ns on every sample (rows settling_mismatch_up and
_down, 100 ns): the worst is ss_cold sample 10, 7.1 % inside the limit.

The low-power mode of a later release scales this bias: it will widen the VBP diode fourfold
(twelve more 6 / 1 um units behind a PMOS switch at their source), so the core and the NMOS
mirrors keep their currents and their sigma, and the op-amp runs at a quarter of its current;
its sigma is then the core's and the NMOS output mirror's as now, with the VBP diode's term
smaller.

## Offset and gain error

Pufcyc has no trim, and its residue amplifier is not offset-cancelled, so each part has its own
offset of a few LSB. Over 30 mismatch samples a corner (`make offset_mc`,
doc/offset_gain_mismatch.md: the whole converter on transistors, every block but the clock
generator extracted; tt and ff_hot on 1584047, ss_cold on ad7cfe9, where one sample stopped
on the solver and 29 count):

| corner | offset, nominal | offset, mean / sigma | offset, range | gain error, nominal | gain error, mean / sigma | gain error, range |
|---|---|---|---|---|---|---|
| tt | -1 LSB | -1.00 / 1.80 LSB | -4 to +3 LSB | +1 LSB | +1.00 / 0.26 LSB | 0 to +2 LSB |
| ss_cold | -1 LSB | -1.10 / 1.93 LSB | -4 to +3 LSB | +1 LSB | +0.93 / 0.26 LSB | 0 to +1 LSB |
| ff_hot | -1 LSB | -1.03 / 1.65 LSB | -4 to +2 LSB | +1 LSB | +1.03 / 0.18 LSB | +1 to +2 LSB |

Offset is the code at 0.35 V less the ideal 21 (1 LSB = 2.34 mV at the input); gain error is
the span from 0.35 to 0.85 V less the ideal 213 codes (1 LSB of span = 0.47 % of gain). Both
are whole codes, so each sigma carries about 0.3 LSB of rounding.

![offset and gain error against corner](img/offset_gain_vs_corner.png)

Where they come from:

- **The residue amplifier's input offset**, the main source. The flip-around stage does not
  cancel it: each step adds 2 Vos to the residue, which the input sees as Vos (1 + 1/2 + ...
  + 1/256), about 2 Vos. Over 30 samples Vos has a sigma of 1.98 / 2.00 / 1.91 mV at tt /
  ss_cold / ff_hot (benches/opamp_offset.sp, OUT held at 0.6 V): the PMOS input pair, the
  first stage's NMOS mirror and, divided by the first stage's gain, the second stage. Twice
  that is 1.69 / 1.71 / 1.63 LSB of code offset, against the 1.80 / 1.93 / 1.65 LSB measured.
- **The switches' charge injection**: the charge the top and reset switches leave on the
  summing node when sampling ends. It does not depend on the signal, so it is an offset, the
  -1 LSB of the nominal sample at every corner (design review V6a); its mismatch and the
  rounding make up the rest of the spread (about 0.6 LSB rms at tt, by the difference of the
  squares above).
- **Gain error**: the span is one code longer than ideal on the nominal sample at every corner.
  The stage gain sets it: the sets' Cs / Cf ratios (sigma 0.06-0.1 %, rows caps_ratio_*), the
  op-amp's finite gain (65-72 dB) and the capacitance on the summing node. Over mismatch it
  stays within 0 to +2 LSB.

What you can do:

- Trim the offset in your logic: convert a known input once (for example VR1 = 0.6 V through
  your input multiplexer; the ideal code is 128) and subtract the difference from every code.
  In the record, a sample's offset moves little between corners: with the same draw of
  mismatch at tt, ss_cold and ff_hot (the same seed; the corners change process, supply and
  temperature together), 19 of 29 samples give the same offset at all three, 9 within 1 LSB and
  one within 2 LSB. A trim at one temperature therefore holds to about 1 LSB; repeat it if your
  telemetry needs better.
- Trim the gain with a second known input near the top of the range (0.85 V is code 234) if a
  span error of up to 1 % (2 LSB) matters; most telemetry can leave it.
- Averaging codes lowers noise, not offset.

## What is not met

Every row of the specification, stretch rows too, and every row of the project's own is met in
the run named in [Results](#results). Not met, and printed by CI from `signoff/pending`:

- The plan's CI budgets, 150 core-minutes for the whole sign-off run and 40 minutes for
  `bash .ci/run` on eight cores (doc/design_review.rst, R9; the README records each bench's
  time and the attempts).
- The bias's fast-wake budget at ss, 1.14 V, 105 C: VBP is ready 276 ns after EN against
  250 ns (235.9 ns at ff, 1.14 V, 105 C), found by the corner runs outside CI; row bias_wake
  holds it at the three locked corners (202 ns at ss_cold). At that corner the fast wake still
  gives a first code equal to the tenth (wake_fast, 0 LSB, first code 2.85 us after EN).

Margins under 10 % at the worst corner and sample, and why (the margin table above gives every
corner):

- Settling on the mismatch samples: 92.9 of 100 ns at ss_cold (7.1 %; 87.0 ns, 13 %, on the
  nominal sample). The op-amp's current sets it, and the same current at ff_hot already sits at
  170.8 of 180 uA nominal and 178.2 uA on the worst of 30 samples (1.0 %): more current for
  ss_cold would break the supply budget at ff_hot, and the compensation sweep shows no faster
  Cc (design review V3). A bias whose current varied less over process might ease both; not
  tried.
- The bias supply: 28.95 of 30 uA at ff_hot (3.5 %).
- The phase chain: 5.76 of 6 ns at ss_cold (4 %), and its least gap 1.14 ns against 1 ns at
  ff_hot (14 %), with the clock generator drawn (doc/failures.md F42).
- The drawn lower comparator decides in 18.5 of 20 ns in circuit at ss_cold (7.6 %; 18.8 ns at
  ss with bcs passives), and the drawn comparators carry built-in offsets of up to 6.8 mV from
  their wiring (doc/failures.md F36), inside their 15 mV threshold rows.
- The set B ratio sigma meets its 0.1 % budget at the project's fixed seed with 0.099 %; on six
  other seeds, one figure in 14 was above 0.1 % (trial runs, doc/failures.md F33).
- model_agreement is 1 LSB against 1 at every corner: the model and the transistors differ by
  one code on some of the eight inputs (design review M1).
