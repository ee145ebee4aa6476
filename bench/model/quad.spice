AMREL quad conversion with its LO drive over RF amplitude
.include ../../design/amrel.spice
.include ../fixtures.spice

* arf is the peak differential RF voltage at the port, from an ideal source
.param arf=5m
vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xlo lo_p lo_n amrel_lo_source power=7 freq=59.9e9
xload if_p if_n amrel_if_load
vrp rf_p 0 dc 0 sin(0 {arf/2} 60e9 0 0 0)
vrn rf_n 0 dc 0 sin(0 {arf/2} 60e9 0 0 180)

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(lo_p) v(lo_n) v(xdut.mix_p) v(xdut.mix_n)

* 5 ns to settle, then one 10 ns IF period
foreach amplitude 5m 70m 140m
  alterparam arf = $amplitude
  reset
  tran 0.4p 15n 0 0.4p
  let vrf = v(rf_p) - v(rf_n)
  let vlo = v(lo_p) - v(lo_n)
  let vmix = v(xdut.mix_p) - v(xdut.mix_n)
  wrdata quad_{$amplitude}.dat vrf vlo vmix
  destroy all
end
.endc
.end
