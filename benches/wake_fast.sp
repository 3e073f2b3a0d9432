Pufcyc wake_fast, two-clock wait
* first conversion after enable against the tenth (benches/lib/wake_body.spice)
.param fastv={vdd}
.include lib/wake_body.spice
.end
