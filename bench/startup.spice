AMREL power-up with a late reference
.include ../design/amrel.spice
.include fixtures.spice

* supply up from zero over 30 ns, reference arriving at 50 ns over 1 ns
vdd vdd 0 pwl(0 0 30n {vdd})
vss vss 0 dc 0
xref vdd iref amrel_reference initial=0 current=100u delay=50n edge=1n
xdut vdd vss rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-1000 freq=60e9
xlo lo_p lo_n amrel_lo_source power=7 freq=59.9e9
xload if_p if_n amrel_if_load

* 1.4 ps: VCE moves by less than 5 mV against 0.7 ps at fast, -40 C (doc/step_study.md)
.param tstep=1.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
.include bipolars.spice

.include save_bipolars.spice
save v(vdd)

* The reference comes as the bias lines settle without it (48 to 49 ns), and the record runs 50 ns
* past it, for the largest VCE and the settling that follow (doc/design_notes.md, Transient
* steps and start-up records).
tran $&tstep 100n 0 $&tstep

.include device_columns.spice
let vsupply = v(vdd)
* The row reads VCE alone, so the record holds no VBE.
wrdata startup.dat vsupply $vce_columns
.endc
.end
