AMREL bias loop step response
.include ../design/amrel.spice
.include fixtures.spice

.param reference=100u step_at=3n

vdd vdd 0 {vdd}
xref vdd iref amrel_reference current={reference} initial={reference}

* 5% step of the reference with a 100 ps edge, once the operating point holds. The step is
* put in at the pin beside the kit source, because through the source's diode node (near
* 1 ns) its edge would be too slow to excite the loop near 1 GHz.
istep vdd iref pulse(0 {0.05*reference} {step_at} 100p 100p 1 2)

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-1000 freq=60e9
xlo lo_p lo_n amrel_lo_source power=-1000 freq=59.9e9
xload if_p if_n amrel_if_load

* 20 ps: the overshoot moves by less than 0.5 points against 10 ps at fast, -40 C (doc/step_study.md)
.param tstep=20p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.xcore.sense_tail)

* 20 ps steps put 50 points in a period of the loop's ringing near 1 GHz
tran $&tstep 40n 0 $&tstep
let vtail = v(xdut.xcore.sense_tail)
wrdata stability.dat vtail
.endc
.end
