# Pufcyc: ports, phases and switch decode

This page fixes the ports of every leaf cell and the names of the phase nets, so that the cells,
the core (`cells/pufcyc_core.spice`) and the sequencer (`rtl/pufcyc_seq.sv`) fit together. It
follows the project's architecture (blocks, ports, timing) and its design review (R1-R9).

Supply 1.2 V (1.14-1.32 V), -40 to 105 C. References from the bench: VR0 = 0.3 V (also the
op-amp's virtual ground), VR1 = 0.6 V, VR2 = 0.9 V. Clock 4 MHz. EN is active high.

## Leaf cells and ports (order as written)

| cell | ports |
|---|---|
| `pufcyc_bias` | `VDD VSS EN VBP VBN` |
| `pufcyc_opamp` | `VDD VSS EN VBP INP INN OUT` (OUT and INN pulled to VSS while EN is low) |
| `pufcyc_cmpn` | `VDD VSS CLK INP INN Q QB EN` (NMOS-input StrongARM, NAND hold latch; used for VTH) |
| `pufcyc_cmpp` | `VDD VSS CLK INP INN Q QB EN` (PMOS-input StrongARM, NOR hold latch; used for VTL) |
| `pufcyc_ladder` | `VR0 VR2 VTL VTH EN VDD VSS` |
| `pufcyc_caps` | `A_TOP A_CS A_CF B_TOP B_CS B_CF VSS` |
| `pufcyc_switches` | `VDD VSS VIN OUT INN CIN VR0 VR1 VR2 A_TOP A_CS A_CF B_TOP B_CS B_CF` then the phase nets below, in the order of the table |
| `pufcyc_clkgen` | `VDD VSS CLK EN SMP AMPA AMPB RST QH QL CMPEN` then the phase nets below, in the order of the table, then `CCLK` |

Comparators: evaluate while CLK is high, reset while it is low; Q = 1 when INP > INN, held
through reset. cmp_hi = cmpn with INP = CIN, INN = VTH gives qh; cmp_lo = cmpp with INP = CIN,
INN = VTL gives ql. Digit D = +1 if qh, -1 if not ql, else 0.

## Sequencer controls and their timing window

SMP (set A tracks VIN; wait clocks, clock 9 and clock 0), AMPA (clocks 1,3,5,7), AMPB (clocks
2,4,6,8), RST (op-amp unity-gain reset: wait clocks, 9 and 0), CMPEN (comparators fire at CLK
falling: clocks 0..8). All low while EN is low. The sequencer sends no digit: clkgen registers
each set's digit from QH and QL itself (below).

The window that clkgen needs, and that the sequencer's flow constrains its outputs to:

| outputs | change after | must be stable by | why |
|---|---|---|---|
| SMP, AMPA, AMPB, RST, CMPEN | CLK falling, 0 ns or more | the next CLK rising edge | clkgen latches them only while BO is high, from about 1.4 ns after CLK rising (ff_hot) |

No input of the core moves within 1.5 ns of CLK rising, so the chip's clock skew and its routes
to the core need only keep the controls inside the 125 ns after CLK falling (design review R13).
The phases bench runs a whole frame with every control, and QH and QL, 0.05, 0.5, 1.5, 5 and
20 ns later than they would come (rows phase_order and phase_digits: no violation, every DAC
switch of every amplify clock the registered digit's); the converter benches give the controls
0.26 ns, a kit flop's clock-to-output (0.13-0.39 ns over its corners).

## Digit registers (in clkgen)

At the CLK rising edge where set A starts amplifying (AMPA high), clkgen's register of set A
takes QH and QL in the BO window (GA = BO & AMPA) and holds them until the next such edge; set B
the same with AMPB. QH and QL then hold the decision taken at the CLK falling edge before (each
comparator's hold latch, stable about 10 ns after that edge). The register drives the DAC
switches one-hot whatever QH and QL hold: D = +1 (VR2) if QH, -1 (VR0) if not QL, else 0 (VR1),
as the sequencer merges the digits.

## Phase nets (switch gates); `_B` is the PMOS gate, active low

| net | switch | device | on when (EN high) | group |
|---|---|---|---|---|
| TA0 | A_TOP - VR0 | NMOS | !AMPA | T |
| TAI | A_TOP - INN | NMOS | AMPA | O |
| AIN, AIN_B | A_CS - VIN and A_CF - VIN | TG | SMP | O |
| ACO, ACO_B | A_CS - OUT | TG | !AMPA & !SMP | O |
| AFO, AFO_B | A_CF - OUT | TG | !SMP | O |
| AR0 | A_CS - VR0 | NMOS | AMPA & D_A = -1 | O |
| AR1, AR1_B | A_CS - VR1 | TG | AMPA & D_A = 0 | O |
| AR2_B | A_CS - VR2 | PMOS | AMPA & D_A = +1 | O |
| TB0 | B_TOP - VR0 | NMOS | !AMPB | T |
| TBI | B_TOP - INN | NMOS | AMPB | O |
| BCO, BCO_B | B_CS - OUT | TG | !AMPB | O |
| BFO, BFO_B | B_CF - OUT | TG | always | - |
| BR0 | B_CS - VR0 | NMOS | AMPB & D_B = -1 | O |
| BR1, BR1_B | B_CS - VR1 | TG | AMPB & D_B = 0 | O |
| BR2_B | B_CS - VR2 | PMOS | AMPB & D_B = +1 | O |
| RS | OUT - INN (reset) | NMOS | RST | O |
| MIN, MIN_B | CIN - VIN (comparator mux) | TG | SMP | mux |
| MOU, MOU_B | CIN - OUT (comparator mux) | TG | !SMP, and in sleep | mux |

Order in the port lists: `TA0 TAI AIN AIN_B ACO ACO_B AFO AFO_B AR0 AR1 AR1_B AR2_B TB0 TBI BCO
BCO_B BFO BFO_B BR0 BR1 BR1_B BR2_B RS MIN MIN_B MOU MOU_B`.

## The ordered chain at every CLK rising edge (R7)

1. Group T (the sampling tops, TA0 and TB0) opens first: this is the sampling instant.
2. Group O opens 1-3 ns later (bottoms, the amplifying set's INN/OUT/DAC switches, RS).
3. 1-3 ns after the last opening, every switch of the new state closes (the new amplify switches
   with their digit already stable).

The comparator mux is outside the chain: CIN stays on OUT through clocks 1-8 and moves only at
the SMP edges, inside the BO window, after the tops are open (the two TGs overlap by about an
inverter's delay); in sleep CIN rests on OUT, which the op-amp holds at VSS.

CCLK = CMPEN and CLK low (the comparators fire at CLK falling); its return to reset at CLK rising
comes after step 1, so the reset kick-back lands after the sampling tops are open.
While EN is low every NMOS gate is at VSS and every PMOS gate at VDD, driven by gates that sit on
the ungated supply and are forced by EN itself, not by the logic behind the sleep header.
