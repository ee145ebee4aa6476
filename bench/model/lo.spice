AMREL LO buffer drive of the quad bases over LO power
.include ../../design/amrel.spice
.include ../fixtures.spice

.param plo=7
vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-1000 freq=60e9
xlo lo_p lo_n amrel_lo_source power={plo} freq=59.9e9
xload if_p if_n amrel_if_load

.param tstep=0.4p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
save v(lo_p) v(lo_n) v(xdut.lob_p) v(xdut.lob_n)

* 3 ns to settle, then 60 LO periods
foreach level 1 4 7 10
  alterparam plo = $level
  reset
  tran $&tstep 4.0016694491n 0 $&tstep
  let vlo = v(lo_p) - v(lo_n)
  let vq = v(xdut.lob_p) - v(xdut.lob_n)
  wrdata lo_{$level}.dat vlo vq
  destroy all
end
.endc
.end
