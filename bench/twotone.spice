AMREL two-tone intercept
.include ../design/amrel.spice
.include fixtures.spice

* Tones at 60.00 and 60.01 GHz, so the IF tones fall at 100 and 110 MHz and the third-order
* products at 90 and 120 MHz. One 100 ns window holds whole periods of all four.
.param prf=-26 flo=59.9e9

vdd vdd 0 {vdd}
vss vss 0 dc 0
xref vdd iref amrel_reference
xdut vdd vss rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_two_tone power={prf} low=60e9 high=60.01e9
xlo lo_p lo_n amrel_lo_source power=7 freq={flo}
xload if_p if_n amrel_if_load

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n)

* THREE LEVELS
* 50 ns to settle, then the 100 ns window: 375,000 time points a level at the 0.4 ps step.
* The settling is five time constants of the 10 ns differential tail that an earlier
* two-tone run showed on the bias lines, which bent the product slope inside the window.
tran 0.4p 150n 0 0.4p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata twotone_m26.dat vif vrf

alterparam prf=-22
reset
tran 0.4p 150n 0 0.4p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata twotone_m22.dat vif vrf

alterparam prf=-18
reset
tran 0.4p 150n 0 0.4p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata twotone_m18.dat vif vrf
.endc
.end
