AMREL quadrature pair conversion, quadrature and supply power
.include ../design/amrel_iq.spice
.include fixtures.spice

.param prf=-40 flo=59.9e9

* The reference source's diode branch is metered apart from the circuit's supply.
vdd supply 0 {vdd}
vmeter supply vdd dc 0
xref supply source amrel_reference
vpin source iref dc 0
xdut vdd 0 rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n iref amrel_iq
xrf rf_p rf_n amrel_rf_source power={prf} freq={flo+100e6} lmatch=33.4p shunt=10.2u
xlo lo_p lo_n amrel_lo_source_iq power=7 freq={flo}
xloadi ifi_p ifi_n amrel_if_load
xloadq ifq_p ifq_n amrel_if_load
vfrequency frequency 0 dc {flo}

* 1.6 ps held at fast, -40 C but moved the IF figures at slow and typical when hot beyond
* their tolerance (doc/design_notes.md)
.param tstep=0.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
save v(ifi_p) v(ifi_n) v(ifq_p) v(ifq_n) v(rf_p) v(rf_n) v(supply) v(frequency)
save v(xdut.lini_p) v(xdut.lini_n) v(xdut.linq_p) v(xdut.linq_n)
save vmeter#branch vpin#branch
save v.xdut.vmcorei#branch v.xdut.vmcoreq#branch v.xdut.vmifi#branch v.xdut.vmifq#branch
save v.xdut.vmlimi#branch v.xdut.vmlimq#branch v.xdut.vmbias#branch

* 5 ns to settle, then one 10 ns IF period
tran $&tstep 15n 0 $&tstep

let vifi = v(ifi_p) - v(ifi_n)
let vifq = v(ifq_p) - v(ifq_n)
let vrf = v(rf_p) - v(rf_n)
let vlqi = v(xdut.lini_p) - v(xdut.lini_n)
let vlqq = v(xdut.linq_p) - v(xdut.linq_n)
let flo = v(frequency)
wrdata iq_conv.dat vifi vifq vrf vlqi vlqq flo

* SUPPLY
let drawn = (vmeter#branch + vpin#branch) * v(supply)
meas tran power_w avg drawn from=5n to=15n
let power_mw = 1000 * power_w
print power_mw

* BLOCK CURRENTS
meas tran core_i_a avg v.xdut.vmcorei#branch from=5n to=15n
meas tran core_q_a avg v.xdut.vmcoreq#branch from=5n to=15n
meas tran if_i_a avg v.xdut.vmifi#branch from=5n to=15n
meas tran if_q_a avg v.xdut.vmifq#branch from=5n to=15n
meas tran limiter_i_a avg v.xdut.vmlimi#branch from=5n to=15n
meas tran limiter_q_a avg v.xdut.vmlimq#branch from=5n to=15n
meas tran bias_a avg v.xdut.vmbias#branch from=5n to=15n
let core_i_ma = 1000 * core_i_a
let core_q_ma = 1000 * core_q_a
let if_i_ma = 1000 * if_i_a
let if_q_ma = 1000 * if_q_a
let limiter_i_ma = 1000 * limiter_i_a
let limiter_q_ma = 1000 * limiter_q_a
let bias_ma = 1000 * bias_a
print core_i_ma core_q_ma if_i_ma if_q_ma limiter_i_ma limiter_q_ma bias_ma
.endc
.end
