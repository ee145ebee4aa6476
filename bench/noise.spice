AMREL DSB noise figure estimate from frozen LO phases
.include ../design/amrel.spice
.include fixtures.spice

vdd vdd 0 {vdd}

* WHOLE CIRCUIT
* conversion gain and the quad base levels across one LO period
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power=-40 freq=60e9
xlo lo_p lo_n amrel_lo_source power=7 freq=59.9e9
xload if_p if_n amrel_if_load

* FROZEN COPY
* The LO buffer is replaced by the quad base levels of one phase, driven through its
* low-frequency output resistance, because .noise linearises at DC where the coupling
* capacitors are open.
.param rout=15
xfref vdd iref_f amrel_reference
xfcore vdd 0 rf_fp rf_fn lob_fp lob_fn mix_fp mix_fn vb_ftail vb_frf vb_fquad vb_fbleed amrel_core
xfif vdd 0 mix_fp mix_fn if_fp if_fn amrel_if_buffer
xfbias vdd 0 iref_f vb_ftail vb_frf vb_fquad vb_flo vb_fbleed amrel_bias
xfrf rf_fp rf_fn amrel_rf_source power=-1000 freq=60e9
* the next stage's own noise is not the mixer's
rfload if_fp if_fn 2k noisy=0
cfload if_fp if_fn 0.5p
vlp lp 0 dc 2.2 ac 1
vln ln 0 dc 2.2
rlp lp lob_fp {rout}
rln ln lob_fn {rout}

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.lob_p) v(xdut.lob_n)
save @q.xdut.xcore.xqq1.qnpn13g2[ic] @q.xdut.xcore.xqq2.qnpn13g2[ic]

tran 0.4p 15n 0 0.4p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata noise_conv.dat vif vrf

* LEVELS AT 16 PHASES
set plist = ( )
set nlist = ( )
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tk = 14e-9 + $k / (16 * 59.9e9)
  meas tran lp find v(xdut.lob_p) at=$&tk
  meas tran ln find v(xdut.lob_n) at=$&tk
  meas tran q1 find @q.xdut.xcore.xqq1.qnpn13g2[ic] at=$&tk
  meas tran q2 find @q.xdut.xcore.xqq2.qnpn13g2[ic] at=$&tk
  set plist = ( $plist $&lp )
  set nlist = ( $nlist $&ln )
  echo transient phase $k quad currents $&q1 $&q2
end
destroy all
* the save list would also hide the noise vectors
delete all

* FROZEN NOISE RUNS
set psdlist = ( )
set phaselist = ( )
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $k + 1
  set levelp = $plist[$&index]
  set leveln = $nlist[$&index]
  alter vlp dc = $levelp
  alter vln dc = $leveln
  noise v(if_fp, if_fn) vlp lin 1 100e6 100e6
  let psdk = onoise_spectrum * onoise_spectrum
  set psdlist = ( $psdlist $&psdk )
  op
  echo frozen phase $k quad currents $&@q.xfcore.xqq1.qnpn13g2[ic] $&@q.xfcore.xqq2.qnpn13g2[ic]
  set phaselist = ( $phaselist $k )
  destroy all
end

setplot new
compose phase values $phaselist
compose psd values $psdlist
setscale phase
wrdata noise_phases.dat psd
.endc
.end
