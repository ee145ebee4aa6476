AMREL conversion gain over RF input power
.include ../../design/amrel.spice
.include ../fixtures.spice

.param prf=-40

vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power={prf} freq=60e9
xlo lo_p lo_n amrel_lo_source power=7 freq=59.9e9
xload if_p if_n amrel_if_load

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n)

* available power from the 50 ohm source in dBm, 5 ns to settle, then one 10 ns IF period
foreach power -40 -30 -20 -16 -12 -10 -8 -6 -4 -3
  alterparam prf = $power
  reset
  tran 0.4p 15n 0 0.4p
  let vif = v(if_p) - v(if_n)
  let vrf = v(rf_p) - v(rf_n)
  wrdata power_{$power}.dat vif vrf
  destroy all
end
.endc
.end
