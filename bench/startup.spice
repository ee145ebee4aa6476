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
  let position = index + 2
  set base = $bipolars[$&position]
  let position = index + 3
  set emitter = $bipolars[$&position]
  save v($collector) v($base) v($emitter)
  let index = index + 4
end

* The bias lines take about 50 ns to come up once the reference is there. Steps of 0.7 ps
* keep 24 points in each LO period and the 100 ns record near 143,000 points.
tran 0.7p 100n 0 0.7p

* DEVICE VOLTAGES
* The row reads VCE alone, so the record holds no VBE.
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
wrdata startup.dat vsupply $columns
.endc
.end
