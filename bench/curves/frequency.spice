AMREL conversion gain over the RF band in 1 GHz steps
.include ../../design/amrel.spice
.include ../fixtures.spice

.param frf=57e9 flo=56.9e9

vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-40 freq={frf}
xlo lo_p lo_n amrel_lo_source power=7 freq={flo}
xload if_p if_n amrel_if_load

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n)

* The LO stays 100 MHz below the RF. 5 ns to settle, then one 10 ns IF period.
foreach rf 57e9 58e9 59e9 60e9 61e9 62e9 63e9 64e9
  let lo = $rf - 100e6
  alterparam frf = $rf
  alterparam flo = $&lo
  reset
  tran 0.4p 15n 0 0.4p
  let vif = v(if_p) - v(if_n)
  let vrf = v(rf_p) - v(rf_n)
  wrdata frequency_{$rf}.dat vif vrf
  destroy all
end
.endc
.end
