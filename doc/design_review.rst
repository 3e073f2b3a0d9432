Design review of the plan: second round
=======================================

Cases found by reading the plan and the specification (issue 4), each entered here as it held for
the plan, with what the project does about it. Findings of the first round (R1-R9) and the test or
run of every finding are in the review table (docs/review.md).

C1. Sleep can short VIN through the transmission gates
------------------------------------------------------
With the clock generator's logic behind a sleep header, its outputs decay towards VSS in sleep,
and so do the gates of the PMOS halves of the transmission gates: they turn on while OUT is
pulled to VSS, and VIN (up to 0.9 V) drives current through a capacitor bottom or the comparator
input to OUT. The power-down row counted only VDD and the references, so it could not see it.

Rule: every switch gate is driven to its off level in sleep (NMOS gates to VSS, PMOS gates to VDD)
by gates on the ungated supply that EN itself forces; the powerdown bench holds VIN at 0.9 V and
adds the current drawn from VIN to ipd_ua.

C2. Low supply at high temperature is the worst headroom case
-------------------------------------------------------------
The corners run 1.14 V only at -40 C and 105 C only at 1.32 V, but the specification allows
1.14 V at 105 C. Constant-gm bias raises the overdrive as mobility falls with temperature, so the
op-amp's output load M7 at OUT = 0.9 V may leave saturation there while every corner passes.

Rule: op-amp headroom is budgeted at 1.14 V and 105 C too; opamp_ac, settle and dc_sweep also run
on the ss and ff models at 1.14 V and 105 C, held to the same limits (rows opamp_gain_low_hot,
settling_low_hot and dc_linearity_low_hot of the project's configuration).

C3. Comparator reset kick-back at the sampling instant
------------------------------------------------------
The comparators fire at CLK falling, so a plain comparator clock resets them at CLK rising, the
edge at which the sampling set's tops open; its path is shorter than the tops' path, so the reset
kicks the sampled node just before the sampling instant, by an amount that depends on the signal.

Rule: the comparator reset is part of the clock generator's ordered chain: the comparator clock
returns to reset only after the sampling set's tops are open, at every corner. The phases bench
counts a reset before the tops open as an order violation.

C4. The settling row must be taken on the extracted layout
----------------------------------------------------------
The specification binds 100 ns settling on the extracted layout at every corner, but the settle
bench holds the hand-written schematic cells; wiring capacitance on INN, OUT and the first-stage
output can slow the extracted circuit past a schematic that passes.

Rule: settle.t_settle_ns is taken with the extracted op-amp and capacitor array at all three
corners; the settling row stays on the pending list until those netlists exist. opamp_ac stays on
the schematic, as its row says.
