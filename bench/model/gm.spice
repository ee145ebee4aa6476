AMREL transconductor through a static quad
.include ../../design/amrel.spice
.include ../fixtures.spice

* prf is the RF source's available power in dBm
.param prf=-40
vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power={prf} freq=60e9
xload if_p if_n amrel_if_load
rlop lo_p 0 1g
rlon lo_n 0 1g

* The quad bases are held vquad apart about their own bias. At 0.5 V one device of each
* pair carries its side's whole current and the quad passes the Gm current straight on.
vquad quad 0 dc 0.5
bqp xdut.lob_p 0 v = v(xdut.vb_quad) + v(quad) / 2
bqn xdut.lob_n 0 v = v(xdut.vb_quad) - v(quad) / 2

* TEST CURRENTS
* The AC runs drive the port with a current beside the source, which stays as the port's load.
irf rf_n rf_p dc 0 ac 0
imix xdut.mix_n xdut.mix_p dc 0 ac 0

.param tstep=0.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames

* SWITCHING CURVE
* The quad's DC output stays balanced whatever the LO does, so the curve is taken from the
* RF transfer at each static offset of the quad bases.
alter irf ac = 1
let offset = -0.3
while offset < 0.301
  alter vquad dc = $&offset
  ac lin 1 60e9 60e9
  let steered = (v(xdut.mix_p) - v(xdut.mix_n)) / (v(rf_p) - v(rf_n))
  let steered_re = real(steered)
  let steered_im = imag(steered)
  echo switching $&offset $&steered_re $&steered_im
  destroy
  let offset = offset + 0.02
end
alter vquad dc = 0.5

* SMALL SIGNAL
* the output per port volt with the port driven, then the output impedance
ac lin 1 60e9 60e9
let v_out = (v(xdut.mix_p) - v(xdut.mix_n)) / (v(rf_p) - v(rf_n))
let v_out_re = real(v_out)
let v_out_im = imag(v_out)
print v_out_re v_out_im
destroy
alter irf ac = 0
alter imix ac = 1
ac lin 1 60e9 60e9
let z_out = v(xdut.mix_p) - v(xdut.mix_n)
let z_out_re = real(z_out)
let z_out_im = imag(z_out)
print z_out_re z_out_im
destroy
alter imix ac = 0

* RF POWER
* 1 ns to settle, then 30 RF periods
save v(rf_p) v(rf_n) v(xdut.mix_p) v(xdut.mix_n)
foreach level -40 -16 -10 -6
  alterparam prf = $level
  reset
  tran $&tstep 1.5n 0 $&tstep
  let vrf = v(rf_p) - v(rf_n)
  let vmix = v(xdut.mix_p) - v(xdut.mix_n)
  wrdata gm_{$level}.dat vrf vmix
  destroy all
end
.endc
.end
