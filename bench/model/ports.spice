AMREL port admittances, IF load and follower gain
.include ../../design/amrel.spice
.include ../fixtures.spice

vdd supply 0 {vdd}
vmeter supply vdd dc 0
xref supply source amrel_reference
vpin source iref dc 0
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
rload if_p if_n 2k
cload if_p if_n 0.5p

* The RF and LO pins are AC-coupled, so each gets a DC path that is open at 60 GHz.
rrfp rf_p 0 1g
rrfn rf_n 0 1g
rlop lo_p 0 1g
rlon lo_n 0 1g

* TEST CURRENTS
irf rf_n rf_p dc 0 ac 0
ilo lo_n lo_p dc 0 ac 0
imix xdut.mix_n xdut.mix_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let supply_a = vmeter#branch
let pin_a = vpin#branch
let iref_v = v(iref)
let out_v = (v(if_p) + v(if_n)) / 2
print supply_a pin_a iref_v out_v

alter irf ac = 1
ac lin 1 60e9 60e9
let z_rf = v(rf_p) - v(rf_n)
let z_rf_re = real(z_rf)
let z_rf_im = imag(z_rf)
print z_rf_re z_rf_im
alter irf ac = 0

alter ilo ac = 1
ac lin 1 59.9e9 59.9e9
let z_lo = v(lo_p) - v(lo_n)
let z_lo_re = real(z_lo)
let z_lo_im = imag(z_lo)
print z_lo_re z_lo_im
alter ilo ac = 0

* load and followers at the IF
alter imix ac = 1
ac lin 1 100e6 100e6
let z_mix = v(xdut.mix_p) - v(xdut.mix_n)
let a_loaded = (v(if_p) - v(if_n)) / z_mix
let z_mix_re = real(z_mix)
let z_mix_im = imag(z_mix)
let a_loaded_re = real(a_loaded)
let a_loaded_im = imag(a_loaded)
print z_mix_re z_mix_im a_loaded_re a_loaded_im
alter rload = 1e9
alter cload = 1e-18
ac lin 1 100e6 100e6
let a_open = (v(if_p) - v(if_n)) / (v(xdut.mix_p) - v(xdut.mix_n))
let a_open_re = real(a_open)
let a_open_im = imag(a_open)
print a_open_re a_open_im
.endc
.end
