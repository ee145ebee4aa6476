AMREL conversion gain and supply power
.include ../design/amrel.spice
.include fixtures.spice

.param prf=-40 frf=60e9 flo=59.9e9

* The circuit's supply and the reference it takes are metered apart, so that the
* reference source's own diode branch is not counted as the circuit's power.
vdd supply 0 {vdd}
vmeter supply vdd dc 0
xref supply source amrel_reference
vpin source iref dc 0
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power={prf} freq={frf}
xlo lo_p lo_n amrel_lo_source power=7 freq={flo}
xload if_p if_n amrel_if_load

.param tstep=0.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(supply) vmeter#branch vpin#branch

* 5 ns to settle, then one 10 ns IF period
tran $&tstep 15n 0 $&tstep

let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata conv.dat vif vrf

let drawn = (vmeter#branch + vpin#branch) * v(supply)
meas tran power_w avg drawn from=5n to=15n
let power_mw = 1000 * power_w
print power_mw
.endc
.end
