AMREL gain compression and device voltages
.include ../design/amrel.spice
.include fixtures.spice

.param prf=-40 frf=60e9 flo=59.9e9

vdd vdd 0 {vdd}
xref vdd iref amrel_reference
xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n iref amrel
xrf rf_p rf_n amrel_rf_source power={prf} freq={frf}
xlo lo_p lo_n amrel_lo_source power=7 freq={flo}
xload if_p if_n amrel_if_load

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n)
save v(if_n) v(if_p) v(vdd) v(xdut.lob_n) v(xdut.lob_p) v(xdut.mix_n) v(xdut.mix_p) v(xdut.vb_bleed)
save v(xdut.vb_sink) v(xdut.vb_tail) v(xdut.xbias.be) v(xdut.xbias.mc) v(xdut.xbias.me1)
save v(xdut.xbias.qc) v(xdut.xbias.qe1) v(xdut.xbias.rb) v(xdut.xbias.rc) v(xdut.xbias.re1)
save v(xdut.xbias.se) v(xdut.xcore.ge1) v(xdut.xcore.ge2) v(xdut.xcore.ge3) v(xdut.xcore.ge4)
save v(xdut.xcore.gn) v(xdut.xcore.gp) v(xdut.xcore.qe_n) v(xdut.xcore.qe_p)
save v(xdut.xcore.sense_tail) v(xdut.xcore.tail) v(xdut.xif.se1) v(xdut.xif.se2) v(xdut.xlo.fo_n)
save v(xdut.xlo.fo_p) v(xdut.xlo.lb_n) v(xdut.xlo.lb_p) v(xdut.xlo.lc_n) v(xdut.xlo.lc_p)
save v(xdut.xlo.le) v(xdut.xlo.lte) v(xdut.xlo.lvdd) v(xdut.xlo.se1) v(xdut.xlo.se2)
save @q.xdut.xcore.xqq1.qnpn13g2[ic] @q.xdut.xcore.xqq2.qnpn13g2[ic] @q.xdut.xcore.xqq3.qnpn13g2[ic]
save @q.xdut.xcore.xqq4.qnpn13g2[ic]

* SMALL SIGNAL
tran 0.4p 15n 0 0.4p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
wrdata small.dat vif vrf

* -12 DBM
alterparam prf=-12
reset
tran 0.4p 15n 0 0.4p
let vif = v(if_p) - v(if_n)
let vrf = v(rf_p) - v(rf_n)
let vce_core_qg1 = v(xdut.xcore.qe_p) - v(xdut.xcore.ge1)
let vbe_core_qg1 = v(xdut.xcore.gp) - v(xdut.xcore.ge1)
let vce_core_qg2 = v(xdut.xcore.qe_p) - v(xdut.xcore.ge2)
let vbe_core_qg2 = v(xdut.xcore.gp) - v(xdut.xcore.ge2)
let vce_core_qg3 = v(xdut.xcore.qe_n) - v(xdut.xcore.ge3)
let vbe_core_qg3 = v(xdut.xcore.gn) - v(xdut.xcore.ge3)
let vce_core_qg4 = v(xdut.xcore.qe_n) - v(xdut.xcore.ge4)
let vbe_core_qg4 = v(xdut.xcore.gn) - v(xdut.xcore.ge4)
let vce_core_qt1 = v(xdut.xcore.tail) - v(xdut.xcore.sense_tail)
let vbe_core_qt1 = v(xdut.vb_tail) - v(xdut.xcore.sense_tail)
let vce_core_qt2 = v(xdut.xcore.tail) - v(xdut.xcore.sense_tail)
let vbe_core_qt2 = v(xdut.vb_tail) - v(xdut.xcore.sense_tail)
let vce_core_qt3 = v(xdut.xcore.tail) - v(xdut.xcore.sense_tail)
let vbe_core_qt3 = v(xdut.vb_tail) - v(xdut.xcore.sense_tail)
let vce_core_qt4 = v(xdut.xcore.tail) - v(xdut.xcore.sense_tail)
let vbe_core_qt4 = v(xdut.vb_tail) - v(xdut.xcore.sense_tail)
let vce_core_qq1 = v(xdut.mix_p) - v(xdut.xcore.qe_p)
let vbe_core_qq1 = v(xdut.lob_p) - v(xdut.xcore.qe_p)
let vce_core_qq2 = v(xdut.mix_n) - v(xdut.xcore.qe_p)
let vbe_core_qq2 = v(xdut.lob_n) - v(xdut.xcore.qe_p)
let vce_core_qq3 = v(xdut.mix_p) - v(xdut.xcore.qe_n)
let vbe_core_qq3 = v(xdut.lob_n) - v(xdut.xcore.qe_n)
let vce_core_qq4 = v(xdut.mix_n) - v(xdut.xcore.qe_n)
let vbe_core_qq4 = v(xdut.lob_p) - v(xdut.xcore.qe_n)
let vce_lo_qp1 = v(xdut.xlo.lc_n) - v(xdut.xlo.le)
let vbe_lo_qp1 = v(xdut.xlo.lb_p) - v(xdut.xlo.le)
let vce_lo_qp2 = v(xdut.xlo.lc_p) - v(xdut.xlo.le)
let vbe_lo_qp2 = v(xdut.xlo.lb_n) - v(xdut.xlo.le)
let vce_lo_qt1 = v(xdut.xlo.le) - v(xdut.xlo.lte)
let vbe_lo_qt1 = v(xdut.vb_tail) - v(xdut.xlo.lte)
let vce_lo_qt2 = v(xdut.xlo.le) - v(xdut.xlo.lte)
let vbe_lo_qt2 = v(xdut.vb_tail) - v(xdut.xlo.lte)
let vce_lo_qf1 = v(xdut.xlo.lvdd) - v(xdut.xlo.fo_p)
let vbe_lo_qf1 = v(xdut.xlo.lc_p) - v(xdut.xlo.fo_p)
let vce_lo_qf2 = v(xdut.xlo.lvdd) - v(xdut.xlo.fo_n)
let vbe_lo_qf2 = v(xdut.xlo.lc_n) - v(xdut.xlo.fo_n)
let vce_lo_qs1 = v(xdut.xlo.fo_p) - v(xdut.xlo.se1)
let vbe_lo_qs1 = v(xdut.vb_sink) - v(xdut.xlo.se1)
let vce_lo_qs2 = v(xdut.xlo.fo_n) - v(xdut.xlo.se2)
let vbe_lo_qs2 = v(xdut.vb_sink) - v(xdut.xlo.se2)
let vce_if_qf1 = v(vdd) - v(if_p)
let vbe_if_qf1 = v(xdut.mix_p) - v(if_p)
let vce_if_qf2 = v(vdd) - v(if_n)
let vbe_if_qf2 = v(xdut.mix_n) - v(if_n)
let vce_if_qs1 = v(if_p) - v(xdut.xif.se1)
let vbe_if_qs1 = v(xdut.vb_sink) - v(xdut.xif.se1)
let vce_if_qs2 = v(if_n) - v(xdut.xif.se2)
let vbe_if_qs2 = v(xdut.vb_sink) - v(xdut.xif.se2)
let vce_bias_qr = v(xdut.xbias.rc) - v(xdut.xbias.re1)
let vbe_bias_qr = v(xdut.vb_tail) - v(xdut.xbias.re1)
let vce_bias_qm1 = v(xdut.xbias.mc) - v(xdut.xbias.me1)
let vbe_bias_qm1 = v(xdut.vb_tail) - v(xdut.xbias.me1)
let vce_bias_qs = v(xdut.vb_sink) - v(xdut.xbias.se)
let vbe_bias_qs = v(xdut.vb_sink) - v(xdut.xbias.se)
let vce_bias_qb = v(xdut.vb_bleed) - v(xdut.xbias.be)
let vbe_bias_qb = v(xdut.vb_sink) - v(xdut.xbias.be)
let vce_bias_qd1 = v(xdut.xbias.rb)
let vbe_bias_qd1 = v(xdut.xbias.rb)
let vce_bias_qq = v(xdut.xbias.qc) - v(xdut.xbias.qe1)
let vbe_bias_qq = v(xdut.vb_tail) - v(xdut.xbias.qe1)
* quad pair currents, each the gm collector current less the bleed
let iq_p = @q.xdut.xcore.xqq1.qnpn13g2[ic] + @q.xdut.xcore.xqq2.qnpn13g2[ic]
let iq_n = @q.xdut.xcore.xqq3.qnpn13g2[ic] + @q.xdut.xcore.xqq4.qnpn13g2[ic]
wrdata large.dat vif vrf vce_core_qg1 vbe_core_qg1 vce_core_qg2 vbe_core_qg2 vce_core_qg3 vbe_core_qg3
+ vce_core_qg4 vbe_core_qg4 vce_core_qt1 vbe_core_qt1 vce_core_qt2 vbe_core_qt2 vce_core_qt3
+ vbe_core_qt3 vce_core_qt4 vbe_core_qt4 vce_core_qq1 vbe_core_qq1 vce_core_qq2 vbe_core_qq2
+ vce_core_qq3 vbe_core_qq3 vce_core_qq4 vbe_core_qq4 vce_lo_qp1 vbe_lo_qp1 vce_lo_qp2
+ vbe_lo_qp2 vce_lo_qt1 vbe_lo_qt1 vce_lo_qt2 vbe_lo_qt2 vce_lo_qf1 vbe_lo_qf1 vce_lo_qf2
+ vbe_lo_qf2 vce_lo_qs1 vbe_lo_qs1 vce_lo_qs2 vbe_lo_qs2 vce_if_qf1 vbe_if_qf1 vce_if_qf2
+ vbe_if_qf2 vce_if_qs1 vbe_if_qs1 vce_if_qs2 vbe_if_qs2 vce_bias_qr vbe_bias_qr vce_bias_qm1
+ vbe_bias_qm1 vce_bias_qs vbe_bias_qs vce_bias_qb vbe_bias_qb vce_bias_qd1 vbe_bias_qd1
+ vce_bias_qq vbe_bias_qq iq_p iq_n
.endc
.end
