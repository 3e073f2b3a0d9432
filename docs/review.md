# Design review: each finding and the test or run that covers it

Findings R1-R9 are those of the project's design review of the plan; C1-C4 are the cases of the
second review (doc/design_review.rst). Rows are those of `signoff/pufcyc.toml` (the project's
own) and of the locked limits; each runs at every corner unless its row says otherwise. Where a
test is still missing, the entry says "open" and names the part of `signoff/pending` that brings it.

| finding | test or run that covers it |
|---|---|
| R1 thresholds at the centre of the redundancy window | `ladder` bench, rows ladder_tap_high and ladder_tap_low (taps within 1 mV); row dc_linearity. Open: the model run with comparator offsets forced to +-60 mV (pending: model) |
| R2 first code registered after 3.5 us | rtl/pufcyc_seq.sv merges D9 directly and registers code and valid at the edge that ends clock 8; rows first_code_time and fast_wake_time on `wake` and `wake_fast` (EN 100 ns before e0) |
| R3 fast wake before the blocks are ready | rows bias_wake (`opamp_ac`, VBP within 1 % in 250 ns) and ladder_ready (`ladder`, taps within 1 mV in 450 ns); stretch rows fast_wake_match and fast_wake_time on `wake_fast`. Open: the op-amp's own ready time is not printed |
| R4 minimum-length TGs off at mid-scale at ss_cold | the mid-scale D = 0 step of `settle` (row settling); `switches` bench, row switch_time (Ron x load over 0.3-0.9 V) |
| R5 replica headroom at 1.14 V, -40 C | `opamp_ac` prints replica_margin_mv (row opamp_replica_headroom, at least 100 mV) and rz_gm6 (row opamp_rz_gm6, reported); rows settling and opamp_gain_low_hot |
| R6 power-down leakage per micrometre | row powerdown_current at ff_hot; `powerdown` prints each block's share (ipd_bias_ua, ipd_opamp_ua, ...); rows opamp_powerdown, bias_powerdown, ladder_off, clkgen_leakage, switch_leakage |
| R7 one digit register; unordered phases | a digit register per set in rtl/pufcyc_seq.sv; `phases` bench, rows phase_order, phase_gap, phase_gap_max, phase_chain; planted fault phases_amp_early (fails phase_order); rows first_vs_tenth and dc_linearity |
| R8 holding latch of the wrong kind | `cmp` bench, row cmp_hold (hold errors through reset); planted fault cmp_wrong_latch (fails cmp_hold); rows cmp_decision and cmp_kickback |
| R9 simulation time against CI | `make test` prints each bench run's time (scripts/bench_times.py); the README records them from the sign-off run |
| C1 VIN shorted in sleep through the TGs | every switch gate is driven off in sleep by gates on the ungated supply forced by EN (directly, or through BO, one ungated NAND with EN); `powerdown` holds VIN at 0.9 V and adds its current to ipd_ua; row switch_leakage |
| C2 1.14 V at 105 C never simulated | rows opamp_gain_low_hot, settling_low_hot and dc_linearity_low_hot (ss and ff at 1.14 V, 105 C, the same limits) |
| C3 comparator reset kick-back at the sampling instant | clkgen returns CCLK to reset after the sampling tops open; `phases` counts a reset before the tops open as an order violation (row phase_order) |
| C4 settling row not tied to the extracted layout | open: settle.t_settle_ns is to be taken on the extracted op-amp and capacitor array at all three corners (pending: layout); until then the settling row is judged on the schematic |
