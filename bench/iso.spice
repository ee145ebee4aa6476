AMREL LO to IF isolation
.include ../design/amrel.spice
.include fixtures.spice

vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
* -1000 dBm keeps the RF source and its match in place at rest
xrf rf_p rf_n amrel_rf_source power=-1000 freq=60e9
xlo lo_p lo_n amrel_lo_source power=7 freq=59.9e9
xload if_p if_n amrel_if_load

* 0.8 ps: the largest step whose isolation moves by less than 1 dB against half of it, at
* fast over four samples (doc/step_study.md)
.param tstep=0.8p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(lo_p) v(lo_n)

* 3 ns to settle, then 60 LO periods
tran $&tstep 4.1n 0 $&tstep
let vif = v(if_p) - v(if_n)
let vlo = v(lo_p) - v(lo_n)
wrdata iso.dat vlo vif
.endc
.end
