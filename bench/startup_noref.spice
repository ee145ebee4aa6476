AMREL with the reference absent
.include ../design/amrel.spice
.include fixtures.spice

.param lo_power=-1000

vdd vdd 0 dc {vdd}
vss vss 0 dc 0
xref vdd iref amrel_reference initial=0 current=0
xdut vdd vss rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-1000 freq=60e9
xlo lo_p lo_n amrel_lo_source power={lo_power} freq=59.9e9
xload if_p if_n amrel_if_load

* At 1.4 ps the cold LO pair's VCE, averaged over each LO period, still drifts by about 0.6 mV
* a third of the record and fails the settling check (0.27 mV at 0.7 ps), so it keeps 0.7 ps
.param tstep=0.7p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
.include bipolars.spice

* DEVICE NODES
save v(vdd)
let index = 1
while index <= $#bipolars
  let position = index + 1
  set collector = $bipolars[$&position]
  let position = index + 3
  set emitter = $bipolars[$&position]
  save v($collector) v($emitter)
  let index = index + 4
end

* HOLD, LO ABSENT
* Both runs start from the DC operating point, which is the state that a supply ramp settles
* to with the reference absent if that state is unique. The point is held for one second, so
* that a point not at rest (ngspice falls back to a transient operating point when Newton
* fails) shows up as movement on the nodes that only leakage holds.
tran 20m 1
set analyses = ( $curplot )

* LO PRESENT
* The LO's onset kicks vb_tail, which then decays through its pull-down with a time constant
* near 14 ns at slow, -40 C. Over a third of a 36 ns record that decay falls by more than half,
* as the settling rule asks.
alterparam lo_power=7
reset
tran $&tstep 36n 0 $&tstep
set analyses = ( $analyses $curplot )

* DEVICE VOLTAGES
foreach record startup_noref_hold.dat startup_noref.dat
  setplot $analyses[1]
  shift analyses
  set columns = ( )
  let index = 1
  while index <= $#bipolars
    set name = $bipolars[$&index]
    let position = index + 1
    set collector = $bipolars[$&position]
    let position = index + 3
    set emitter = $bipolars[$&position]
    let vce_$name = v($collector) - v($emitter)
    set columns = ( $columns vce_$name )
    let index = index + 4
  end
  let vsupply = v(vdd)
  wrdata $record vsupply $columns
end
.endc
.end
