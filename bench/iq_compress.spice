AMREL quadrature pair gain compression and device voltages
.include ../design/amrel_iq.spice
.include fixtures.spice

.param prf=-12 flo=59.9e9

vdd vdd 0 {vdd}
vss vss 0 dc 0
xref vdd iref amrel_reference
xdut vdd vss rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n iref amrel_iq
xrf rf_p rf_n amrel_rf_source power={prf} freq={flo+100e6} lmatch=33.4p shunt=10.2u
xlo lo_p lo_n amrel_lo_source_iq power=7 freq={flo}
xloadi ifi_p ifi_n amrel_if_load
xloadq ifq_p ifq_n amrel_if_load

* 1.6 ps held at fast, -40 C but moved the gain change at slow, -40 C by 0.03 dB
* (doc/design_notes.md)
.param tstep=0.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
.include bipolars_iq.spice
.include save_bipolars.spice
save v(rf_p) v(rf_n) v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n)

* -12 DBM
* Run first, because device probes stay stale after reset.
tran $&tstep 15n 0 $&tstep
let vifi = v(ifi_p) - v(ifi_n)
let vifq = v(ifq_p) - v(ifq_n)
let vrf = v(rf_p) - v(rf_n)
.include device_columns.spice
wrdata large.dat vifi vifq vrf $columns

* SMALL SIGNAL
* Both runs take the same step, so that the gain change compares gains of equal step error.
alterparam prf=-40
reset
tran $&tstep 15n 0 $&tstep
let vifi = v(ifi_p) - v(ifi_n)
let vifq = v(ifq_p) - v(ifq_n)
let vrf = v(rf_p) - v(rf_n)
wrdata small.dat vifi vifq vrf
.endc
.end
