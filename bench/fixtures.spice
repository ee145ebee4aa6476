* AMREL bench fixtures

* RF SOURCE
* 50 ohm differential, L match to the core's port near 40 - j24 ohm at 60 GHz.
* power is the available power in dBm. The series resistors give the inductors a Q of 15 at 60 GHz.
* The quadrature pair's two cores in parallel, behind 70 um of line each, present about
* 15.6 - j2.0 ohm, matched with lmatch=33.4p and shunt=10.2u.
.subckt amrel_rf_source out_p out_n power=-40 freq=60e9 lmatch=57.4p shunt=5.8u
.param vleg={sqrt(400*1e-3*10**(power/10))/2}
vp sp 0 dc 0 sin(0 {vleg} {freq} 0 0 0)
vn sn 0 dc 0 sin(0 {vleg} {freq} 0 0 180)
rsp sp ap 25
rsn sn an 25
xcp ap 0 cap_cmim w={shunt} l={shunt} m=1
xcn an 0 cap_cmim w={shunt} l={shunt} m=1
lp ap bp {lmatch}
ln an bn {lmatch}
rlp bp out_p {2*3.14159265*60e9*lmatch/15}
rln bn out_n {2*3.14159265*60e9*lmatch/15}
.ends

* TWO-TONE RF SOURCE
* The same source and match with two tones, each of available power power in dBm.
.subckt amrel_rf_two_tone out_p out_n power=-30 low=60e9 high=60.01e9
.param vleg={sqrt(400*1e-3*10**(power/10))/2}
.param lmatch=57.4p
vpl sp mp dc 0 sin(0 {vleg} {low} 0 0 0)
vph mp 0 dc 0 sin(0 {vleg} {high} 0 0 0)
vnl sn mn dc 0 sin(0 {vleg} {low} 0 0 180)
vnh mn 0 dc 0 sin(0 {vleg} {high} 0 0 180)
rsp sp ap 25
rsn sn an 25
xcp ap 0 cap_cmim w=5.8u l=5.8u m=1
xcn an 0 cap_cmim w=5.8u l=5.8u m=1
lp ap bp {lmatch}
ln an bn {lmatch}
rlp bp out_p {2*3.14159265*60e9*lmatch/15}
rln bn out_n {2*3.14159265*60e9*lmatch/15}
.ends

* LO SOURCE
* 50 ohm differential, L match up to the LO buffer's port near 111 - j22 ohm at 59.9 GHz
.subckt amrel_lo_source out_p out_n power=7 freq=59.9e9
.param vleg={sqrt(400*1e-3*10**(power/10))/2}
.param lmatch=75.7p
vp sp 0 dc 0 sin(0 {vleg} {freq} 0 0 0)
vn sn 0 dc 0 sin(0 {vleg} {freq} 0 0 180)
rsp sp ap 25
rsn sn an 25
lp ap bp {lmatch}
ln an bn {lmatch}
rlp bp out_p {2*3.14159265*60e9*lmatch/15}
rln bn out_n {2*3.14159265*60e9*lmatch/15}
xcp out_p 0 cap_cmim w=5.35u l=5.35u m=1
xcn out_n 0 cap_cmim w=5.35u l=5.35u m=1
.ends

* LO SOURCE OF THE QUADRATURE PAIR
* 50 ohm differential, L match down to the splitter's port near 41 - j58 ohm at 59.9 GHz.
* The port's real part is below the source's, so the shunt capacitors sit on the source side.
.subckt amrel_lo_source_iq out_p out_n power=7 freq=59.9e9
.param vleg={sqrt(400*1e-3*10**(power/10))/2}
.param lmatch=95.4p
vp sp 0 dc 0 sin(0 {vleg} {freq} 0 0 0)
vn sn 0 dc 0 sin(0 {vleg} {freq} 0 0 180)
rsp sp ap 25
rsn sn an 25
xcp ap 0 cap_cmim w=4.55u l=4.55u m=1
xcn an 0 cap_cmim w=4.55u l=4.55u m=1
lp ap bp {lmatch}
ln an bn {lmatch}
rlp bp out_p {2*3.14159265*60e9*lmatch/15}
rln bn out_n {2*3.14159265*60e9*lmatch/15}
.ends

* NEXT STAGE
.subckt amrel_if_load in_p in_n
rload in_p in_n 2k
cload in_p in_n 0.5p
.ends

* REFERENCE CURRENT
* The bench current only feeds the diode of a kit PMOS mirror, so the iref pin sees a real
* source that can pull no higher than vdd. initial holds until delay, then the current
* moves to current over edge: equal values give a steady reference, initial=0 a late one.
* The diode node slows any edge to about 1 ns.
.subckt amrel_reference vdd out current=100u initial=100u delay=0 edge=100p
ibench gate 0 pulse({initial} {current} {delay} {edge} {edge} 1 2)
xdiode gate gate vdd vdd sg13_hv_pmos w=100u l=1u ng=10 m=1
xmirror out gate vdd vdd sg13_hv_pmos w=100u l=1u ng=10 m=1
.ends
