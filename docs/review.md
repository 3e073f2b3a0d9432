# Design review: each finding and the test or run that covers it

Findings R1-R9 are those of the project's design review of the plan; C1-C4 are the cases of the
second review (issue 4). "Open" names the issue that will bring the missing test.

| finding | test or run | state |
|---|---|---|
| R1 thresholds at the centre of the redundancy window | `ladder` bench, rows ladder_tap_high and ladder_tap_low at every corner; row dc_linearity at every corner | ladder and dc_sweep run; the model run with comparator offsets forced to +-60 mV is open (the model's issue) |
| R2 first code at the end of clock 8 | rtl/pufcyc_seq.sv registers code and valid at the edge that ends clock 8; row first_code_time (and fast_wake_time) on `wake`, `wake_fast` | run |
| R3 fast wake before the blocks are ready | stretch rows fast_wake_match and fast_wake_time on `wake_fast` | run; the start-up bench printing bias and op-amp ready times is open (corners issue) |
| R4 minimum-length TGs off mid-scale at ss_cold | mid-scale D = 0 step in `settle` (row settling, every corner); `switches` bench, row switch_time | run |
| R5 replica headroom at 1.14 V, -40 C | `opamp_ac` prints replica_margin_mv and rz_gm6 at every corner; row settling at ss_cold; row opamp_gain_low_hot | run |
| R6 power-down leakage per micrometre | row powerdown_current at ff_hot; `powerdown` prints each block's share | run |
| R7 one digit register; unordered phases | per-set registers in rtl/pufcyc_seq.sv; `phases` bench, rows phase_order and phase_gap, planted fault phases_amp_early; rows first_vs_tenth and dc_linearity | run |
| R8 holding latch of the wrong kind | `cmp` bench, row cmp_hold, planted fault cmp_wrong_latch | run |
| R9 simulation time against CI | README records each bench's core time from the sign-off run | recorded |
| C1 VIN shorted in sleep through the TGs | clkgen drives every switch gate off from EN-forced gates on the ungated supply; `powerdown` holds VIN at 0.9 V and counts its current in ipd_ua | run |
| C2 1.14 V at 105 C never simulated | rows opamp_gain_low_hot, settling_low_hot, dc_linearity_low_hot (ss and ff at 1.14 V, 105 C) | run |
| C3 comparator reset kick-back at the sampling instant | clkgen returns CCLK to reset after the sampling tops open; `phases` counts a reset before the tops open as an order violation | run |
| C4 settling row not tied to the extracted layout | row settling stays pending until the extracted op-amp and capacitor array exist | open (layout issue) |
