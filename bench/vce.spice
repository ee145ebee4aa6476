AMREL device voltages at -12 dBm
.include ../design/amrel.spice
.include fixtures.spice

vdd vdd 0 {vdd}
vss vss 0 dc 0
xref vdd iref amrel_reference
xdut vdd vss rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-12 freq=60e9
xlo lo_p lo_n amrel_lo_source power=7 freq=59.9e9
xload if_p if_n amrel_if_load

* 0.8 ps: the largest step whose VCE moves by less than 5 mV against half of it, at slow,
* -40 C and 2.8 V (doc/step_study.md)
.param tstep=0.8p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
.include bipolars.spice

* DEVICE NODES
let index = 1
while index <= $#bipolars
  let position = index + 1
  set collector = $bipolars[$&position]
  let position = index + 2
  set base = $bipolars[$&position]
  let position = index + 3
  set emitter = $bipolars[$&position]
  save v($collector) v($base) v($emitter)
  let index = index + 4
end

* The same record as the large-signal run of compress, without its small-signal run.
tran $&tstep 15n 0 $&tstep

set columns = ( )
let index = 1
while index <= $#bipolars
  set name = $bipolars[$&index]
  let position = index + 1
  set collector = $bipolars[$&position]
  let position = index + 2
  set base = $bipolars[$&position]
  let position = index + 3
  set emitter = $bipolars[$&position]
  let vce_$name = v($collector) - v($emitter)
  let vbe_$name = v($base) - v($emitter)
  set columns = ( $columns vce_$name vbe_$name )
  let index = index + 4
end
wrdata vce.dat $columns
.endc
.end
