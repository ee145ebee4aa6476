AMREL power-up with the reference absent and the LO present
.include ../design/amrel.spice
.include fixtures.spice

* supply up from zero over 30 ns, as in the startup bench, and no reference
vdd vdd 0 pwl(0 0 30n {vdd})
vss vss 0 dc 0
xref vdd iref amrel_reference initial=0 current=0
xdut vdd vss rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-1000 freq=60e9
xlo lo_p lo_n amrel_lo_source power=7 freq=59.9e9
xload if_p if_n amrel_if_load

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

* RAMP
* Steps of 0.7 ps keep 24 points in each LO period, as in the startup bench. The record is near
* 714,000 points, and ngspice holds about 6 GB while it writes it.
tran 0.7p 500n 0 0.7p

* DEVICE VOLTAGES
set columns = ( )
let largest = 0
set largest_at = none
let index = 1
while index <= $#bipolars
  set name = $bipolars[$&index]
  let position = index + 1
  set collector = $bipolars[$&position]
  let position = index + 3
  set emitter = $bipolars[$&position]
  let vce_$name = v($collector) - v($emitter)
  set columns = ( $columns vce_$name )
  let peak = vecmax(vce_$name)
  if peak > largest
    let largest = peak
    set largest_at = $name
  end
  let index = index + 4
end
let vsupply = v(vdd)
echo "vce_max_v = $&largest"
echo "vce_max_at: vce_$largest_at"
wrdata startup_noref_ramp_lo.dat vsupply $columns
.endc
.end
