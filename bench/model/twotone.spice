AMREL two-tone intercept
.include ../../design/amrel.spice
.include ../fixtures.spice

* ptone is each tone's available power in dBm
.param ptone=-25
vdd supply 0 {vdd}
xref supply iref amrel_reference
xdut supply 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_two_tone power={ptone} low=60e9 high=60.01e9
xlo lo_p lo_n amrel_lo_source power=7 freq=59.9e9
xload if_p if_n amrel_if_load

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n)

* 5 ns to settle, then one 100 ns period of the 10 MHz tone spacing
foreach level -25 -20
  alterparam ptone = $level
  reset
  tran 0.5p 105n 0 0.5p
  let vif = v(if_p) - v(if_n)
  let vrf = v(rf_p) - v(rf_n)
  wrdata twotone_{$level}.dat vif vrf
  destroy all
end
.endc
.end
