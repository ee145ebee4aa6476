AMREL bleed and tail currents
.include ../design/amrel.spice
.include fixtures.spice

vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-1000 freq=60e9
xlo lo_p lo_n amrel_lo_source power=-1000 freq=59.9e9
xload if_p if_n amrel_if_load

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(iref) v(xdut.xcore.sense_tail) v(xdut.xcore.bleed_p) v(xdut.xcore.bleed_n) v(xdut.xcore.qe_p) v(xdut.xcore.qe_n)

* idle currents from a transient, since a failed operating point falls back to one silently
tran 10p 2n
let vtail = v(xdut.xcore.sense_tail)
let vbleed_p = v(xdut.xcore.bleed_p) - v(xdut.xcore.qe_p)
let vbleed_n = v(xdut.xcore.bleed_n) - v(xdut.xcore.qe_n)
wrdata bias.dat vtail vbleed_p vbleed_n

* reference pin and what is left for its source
meas tran reference_pin_v avg v(iref) from=1n to=2n
let headroom = v(vdd) - v(iref)
meas tran reference_headroom_v avg headroom from=1n to=2n
.endc
.end
