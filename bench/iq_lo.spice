AMREL quadrature pair LO phase and amplitude at the quad bases
.include ../design/amrel_iq.spice
.include fixtures.spice

.param flo=59.9e9

vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n iref amrel_iq
* -1000 dBm keeps the RF source and its match in place at rest
xrf rf_p rf_n amrel_rf_source power=-1000 freq={flo+100e6} lmatch=33.4p shunt=10.2u
xlo lo_p lo_n amrel_lo_source_iq power=7 freq={flo}
xloadi ifi_p ifi_n amrel_if_load
xloadq ifq_p ifq_n amrel_if_load

* The LO frequency goes into the record, so that the reduction reads the band edge it was run at.
vfrequency frequency 0 dc {flo}

.param tstep=0.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.lobi_p) v(xdut.lobi_n) v(xdut.lobq_p) v(xdut.lobq_n)
save v(xdut.lini_p) v(xdut.lini_n) v(xdut.linq_p) v(xdut.linq_n) v(frequency)

* 3 ns to settle, then 60 LO periods
tran $&tstep 4.1n 0 $&tstep
let vlobi = v(xdut.lobi_p) - v(xdut.lobi_n)
let vlobq = v(xdut.lobq_p) - v(xdut.lobq_n)
let vlqi = v(xdut.lini_p) - v(xdut.lini_n)
let vlqq = v(xdut.linq_p) - v(xdut.linq_n)
let flo = v(frequency)
wrdata iq_lo.dat vlobi vlobq vlqi vlqq flo
.endc
.end
