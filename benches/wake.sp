Pufcyc wake, four-clock wait
* first conversion after enable against the tenth (benches/lib/wake_body.spice)
.param fastv=0
.include lib/wake_body.spice
.end
