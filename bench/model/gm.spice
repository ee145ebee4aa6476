AMREL transconductor through a static quad
.include ../../design/amrel.spice
.include ../fixtures.spice

vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xload if_p if_n amrel_if_load
rlop lo_p 0 1g
rlon lo_n 0 1g

* The quad bases are held 0.25 V either side of their own bias, so one device of each
* pair carries its side's whole current and the quad passes the Gm current straight on.
ebp hold_p 0 xdut.vb_quad 0 1
ebn hold_n 0 xdut.vb_quad 0 1
vqp hold_p xdut.lob_p dc -0.25
vqn hold_n xdut.lob_n dc 0.25

vrp rf_p 0 dc 0 ac 0.5
vrn rf_n 0 dc 0 ac 0.5 180
imix xdut.mix_n xdut.mix_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let hold_pn = v(xdut.lob_p) - v(xdut.lob_n)
print hold_pn

* output with the RF port driven, then the output impedance with the port shorted
ac lin 1 60e9 60e9
let v_out = v(xdut.mix_p) - v(xdut.mix_n)
let v_out_re = real(v_out)
let v_out_im = imag(v_out)
print v_out_re v_out_im
alter vrp ac = 0
alter vrn ac = 0
alter imix ac = 1
ac lin 1 60e9 60e9
let z_out = v(xdut.mix_p) - v(xdut.mix_n)
let z_out_re = real(z_out)
let z_out_im = imag(z_out)
print z_out_re z_out_im
.endc
.end
