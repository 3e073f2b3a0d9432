Pufcyc wake: first conversion after enable against the tenth (four-clock wait)
.param fastv=0
.include lib/wake_body.spice
.end
