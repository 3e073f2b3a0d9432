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
| `pufcyc_cmpn` | `VDD VSS CLK INP INN Q QB` (NMOS-input StrongARM, NAND hold latch; used for VTH) |
| `pufcyc_cmpp` | `VDD VSS CLK INP INN Q QB` (PMOS-input StrongARM, NOR hold latch; used for VTL) |
| `pufcyc_ladder` | `VR0 VR2 VTL VTH EN VDD VSS` |
| `pufcyc_caps` | `A_TOP A_CS A_CF B_TOP B_CS B_CF VSS` |
| `pufcyc_switches` | `VDD VSS VIN OUT INN CIN VR0 VR1 VR2 A_TOP A_CS A_CF B_TOP B_CS B_CF` then the phase nets below, in the order of the table |
| `pufcyc_clkgen` | `VDD VSS CLK EN SMP AMPA AMPB RST DA0 DA1 DA2 DB0 DB1 DB2 CMPEN` then the phase nets below, in the order of the table, then `CCLK` |

Comparators: evaluate while CLK is high, reset while it is low; Q = 1 when INP > INN, held
through reset. cmp_hi = cmpn with INP = CIN, INN = VTH gives qh; cmp_lo = cmpp with INP = CIN,
INN = VTL gives ql. Digit D = +1 if qh, -1 if not ql, else 0.

## Sequencer controls and their timing window

SMP (set A tracks VIN; wait clocks, clock 9 and clock 0), AMPA (clocks 1,3,5,7), AMPB (clocks
2,4,6,8), RST (op-amp unity-gain reset: wait clocks, 9 and 0), DA0/DA1/DA2 one-hot digit of set A
(VR0, VR1, VR2 for D = -1, 0, +1), loaded at the edge where A starts amplifying and held; DB0..2
the same for B; CMPEN (comparators fire at CLK falling: clocks 0..8). All low while EN is low.

The window that clkgen needs, and that the sequencer's flow constrains its outputs to:

| outputs | change after | must be stable by | why |
|---|---|---|---|
| SMP, AMPA, AMPB, RST, CMPEN | CLK falling, 0 ns or more | the next CLK rising edge | clkgen latches them only while BO is high, from about 1.4 ns after CLK rising (ff_hot) |
| DA0-2, DB0-2 | CLK rising, 0 ns or more | CLK rising + 1.5 ns | they gate the DAC switches only once TAI (TBI) closes at D2, about 2.85 ns or more after the edge (ff_hot) |

The phases bench runs a whole frame with every control and digit 0.05, 0.25, 0.5, 1.0 and 1.5 ns
after its edge, at every corner (row phase_order: no violation); the converter benches give
them 0.26 ns, a kit flop's clock-to-output (0.13-0.39 ns over its corners).

## Phase nets (switch gates); `_B` is the PMOS gate, active low

| net | switch | device | on when (EN high) | group |
|---|---|---|---|---|
| TA0 | A_TOP - VR0 | NMOS | !AMPA | T |
| TAI | A_TOP - INN | NMOS | AMPA | O |
| AIN, AIN_B | A_CS - VIN and A_CF - VIN | TG | SMP | O |
| ACO, ACO_B | A_CS - OUT | TG | !AMPA & !SMP | O |
| AFO, AFO_B | A_CF - OUT | TG | !SMP | O |
| AR0 | A_CS - VR0 | NMOS | AMPA & DA0 | O |
| AR1, AR1_B | A_CS - VR1 | TG | AMPA & DA1 | O |
| AR2_B | A_CS - VR2 | PMOS | AMPA & DA2 | O |
| TB0 | B_TOP - VR0 | NMOS | !AMPB | T |
| TBI | B_TOP - INN | NMOS | AMPB | O |
| BCO, BCO_B | B_CS - OUT | TG | !AMPB | O |
| BFO, BFO_B | B_CF - OUT | TG | always | - |
| BR0 | B_CS - VR0 | NMOS | AMPB & DB0 | O |
| BR1, BR1_B | B_CS - VR1 | TG | AMPB & DB1 | O |
| BR2_B | B_CS - VR2 | PMOS | AMPB & DB2 | O |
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
