Pufcyc wake_fast: first conversion after enable against the tenth (two-clock wait)
.param fastv={vdd}
.include lib/wake_body.spice
.end
