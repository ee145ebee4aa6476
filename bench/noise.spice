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
* the next stage's own noise is not the mixer's
rfload if_fp if_fn 2k noisy=0
cfload if_fp if_fn 0.5p
vlp lp 0 dc 2.2 ac 1
vln ln 0 dc 2.2
rlp lp lob_fp {rout}
rln ln lob_fn {rout}

* RF PORT OF THE FROZEN COPY
* Each leg sees the source's 60 GHz output impedance behind the core's coupling cap, so that
* the termination and the Gm bases are loaded as in operation. rsource_p/n are the source and
* its match at their own temperature. The inductors are set below so that, in series with
* the coupling cap at 100 MHz, they give the reactance that the match and the coupling cap
* show at 60 GHz. They are noiseless and exist only in this copy.
rsource_p rf_fp sp 25
rsource_n rf_fn sn 25
lsource_p sp 0 1u
lsource_n sn 0 1u

* PORT IMPEDANCE REFERENCES
* the fixture through its match, behind a copy of the core's coupling cap (CRP, CRN)
xzsource zp zn amrel_rf_source power=-1000 freq=60e9
xzcp zp zcp cap_cmim w=20u l=20u m=1
xzcn zn zcn cap_cmim w=20u l=20u m=1
izp 0 zcp dc 0 ac 0.5
izn zcn 0 dc 0 ac 0.5
* the coupling cap alone at the IF
xzcap zc 0 cap_cmim w=20u l=20u m=1
izc 0 zc dc 0 ac 1
* DC paths for the nodes that only the test currents and caps reach
rzcp zcp 0 1g noisy=0
rzcn zcn 0 1g noisy=0
rzc zc 0 1g noisy=0
* circuit temperature, for the source's noise at 290 K
bkelvin kelvin 0 v=temper+273.15
rkelvin kelvin 0 1meg noisy=0

* 0.8 ps: the largest step whose gain and noise estimate hold (0.02 and 0.05 dB) against
* half of it, at typical (doc/step_study.md)
.param tstep=0.8p
.csparam tstep={tstep}

.control
set wr_singlescale
set wr_vecnames
set width=1000
save v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.lob_p) v(xdut.lob_n)
save @q.xdut.xcore.xqq1.qnpn13g2[ic] @q.xdut.xcore.xqq2.qnpn13g2[ic]

tran $&tstep 15n 0 $&tstep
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

* PORT IMPEDANCE AT 60 GHZ
ac lin 1 60e9 60e9
let zport = v(zcp) - v(zcn)
let resistance = real(zport)
let reactance = imag(zport)
set port60 = ( $&resistance $&reactance )
destroy all
ac lin 1 100e6 100e6
let resistance = real(v(zc))
let reactance = imag(v(zc))
set cap100 = ( $&resistance $&reactance )
destroy all
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @izc[acmag] = 0
let rport = $port60[1] - $cap100[1]
let lport = ($port60[2] - $cap100[2]) / (2 * 3.14159265358979 * 100e6)
echo source leg at 60 GHz behind the coupling cap $port60[1] $port60[2] ohm
echo frozen port $&rport ohm and $&lport H
alter rsource_p = $&rport
alter rsource_n = $&rport
alter lsource_p = $&lport
alter lsource_n = $&lport

* FROZEN NOISE RUNS
* Every contribution of every phase goes to noise_devices.txt, and the post step sums them.
echo AMREL frozen noise contributions at 100 MHz > noise_devices.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $k + 1
  set levelp = $plist[$&index]
  set leveln = $nlist[$&index]
  alter vlp dc = $levelp
  alter vln dc = $leveln
  noise v(if_fp, if_fn) vlp lin 1 100e6 100e6 1
  setplot noise1
  echo phase $k >> noise_devices.txt
  echo lob_p = $levelp >> noise_devices.txt
  echo lob_n = $leveln >> noise_devices.txt
  print all >> noise_devices.txt
  op
  print v(kelvin) >> noise_devices.txt
  echo frozen phase $k quad currents $&@q.xfcore.xqq1.qnpn13g2[ic] $&@q.xfcore.xqq2.qnpn13g2[ic]
  destroy all
end
.endc
.end
