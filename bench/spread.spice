AMREL gain over the RF band
.include ../design/amrel.spice
.include fixtures.spice

.param frf=57e9 flo=56.9e9

vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-40 freq={frf}
xlo lo_p lo_n amrel_lo_source power=7 freq={flo}
xload if_p if_n amrel_if_load

.param tstep=0.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n)

* 57 GHZ
tran $&tstep 15n 0 $&tstep
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata spread_57.dat vif vrf

* 60 GHZ
alterparam frf=60e9
alterparam flo=59.9e9
reset
tran $&tstep 15n 0 $&tstep
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata spread_60.dat vif vrf

* 64 GHZ
alterparam frf=64e9
alterparam flo=63.9e9
reset
tran $&tstep 15n 0 $&tstep
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata spread_64.dat vif vrf
.endc
.end
