# Design failures met, with cause and fix

Each entry: what failed, where it was seen, its cause, and the fix.

## F1. Sequencer library saw no clock (d_cosim vector order)
- Seen: first ngspice run of the Verilator sequencer (rtl/pufcyc_seq_cosim.sv) in a test deck:
  every output stayed low.
- Cause: d_cosim takes the first element of an instance's port list as the vector's highest bit;
  the list was written lowest bit first, so clk and en arrived as ql and qh.
- Fix: benches/lib/converter.spice lists both vectors from the top bit down; the wrapper's
  comment states the order. Checked by the valid edge at 3.35 us after EN in the same deck.

## F2. vlnggen wrote a library with no name
- Seen: `make` found no `verilated.so` after vlnggen ran.
- Cause: vlnggen names its output after the first argument ending in `.v`; the sources are
  `.sv`, so it wrote `.so`.
- Fix: the Makefile takes the one `.so` that vlnggen wrote and renames it.
