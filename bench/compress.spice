AMREL gain compression and device voltages
.include ../design/amrel.spice
.include fixtures.spice

.param prf=-12 frf=60e9 flo=59.9e9

vdd vdd 0 {vdd}
vss vss 0 dc 0
xref vdd iref amrel_reference
xdut vdd vss rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power={prf} freq={frf}
xlo lo_p lo_n amrel_lo_source power=7 freq={flo}
xload if_p if_n amrel_if_load

* REPLICA RESISTORS
* Copies of the Gm degeneration and the bleed sense segment at 100 uA give their values at
* this corner, since device parameters can't be read from the extracted core.
ireplica_rsil 0 replica_rsil dc 100u
xreplica_rsil replica_rsil 0 0 rsil w=2u l=7.9u m=1 b=0
ireplica_sense 0 replica_sense dc 100u
xreplica_sense replica_sense 0 0 rppd w=2u l=2.6u m=1 b=0

.param tstep=0.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
.include bipolars.spice

* DEVICE NODES
save v(rf_p) v(rf_n) v(if_p) v(if_n)
save v(xdut.xcore.bleed_p) v(xdut.xcore.bleed_n) v(xdut.xcore.tail) v(replica_rsil) v(replica_sense)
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

* LO DRIVE
save v(xdut.lob_p) v(xdut.lob_n) @q.xdut.xlo.xqf1.qnpn13g2[ic] @q.xdut.xlo.xqf2.qnpn13g2[ic]

* -12 DBM
* Run first, because device probes stay stale after reset. Every figure taken at any instant
* comes from this run.
tran $&tstep 15n 0 $&tstep
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vlob = v(xdut.lob_p) - v(xdut.lob_n)
let ifol_p = @q.xdut.xlo.xqf1.qnpn13g2[ic]
let ifol_n = @q.xdut.xlo.xqf2.qnpn13g2[ic]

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

* Quad pair currents are the Gm emitter currents less the bleed, from the rsil and bleed
* sense drops, with the resistor values from the replicas.
let rd = mean(v(replica_rsil)) / 100u
let rb = mean(v(replica_sense)) / 100u
let igm_p = (v(xdut.xcore.ge1) - v(xdut.xcore.tail)) / rd + (v(xdut.xcore.ge2) - v(xdut.xcore.tail)) / rd
let igm_n = (v(xdut.xcore.ge3) - v(xdut.xcore.tail)) / rd + (v(xdut.xcore.ge4) - v(xdut.xcore.tail)) / rd
let iq_p = igm_p - (v(xdut.xcore.bleed_p) - v(xdut.xcore.qe_p)) / rb
let iq_n = igm_n - (v(xdut.xcore.bleed_n) - v(xdut.xcore.qe_n)) / rb
wrdata large.dat vif vrf $columns iq_p iq_n igm_p igm_n vlob ifol_p ifol_n

* SMALL SIGNAL
* Both runs take the same step, so that the gain change compares gains of equal step error.
alterparam prf=-40
reset
tran $&tstep 15n 0 $&tstep
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata small.dat vif vrf
.endc
.end
