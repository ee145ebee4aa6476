* BIPOLARS
* Every npn of the circuit as name, collector, base and emitter, probed from the top level.
* The benches that read device voltages loop over this list, so a changed device is edited here.
set bipolars = (
+ core_qg1 xdut.xcore.qe_p xdut.xcore.gp xdut.xcore.ge1
+ core_qg2 xdut.xcore.qe_p xdut.xcore.gp xdut.xcore.ge2
+ core_qg3 xdut.xcore.qe_n xdut.xcore.gn xdut.xcore.ge3
+ core_qg4 xdut.xcore.qe_n xdut.xcore.gn xdut.xcore.ge4
+ core_qt1 xdut.xcore.tail xdut.vb_tail xdut.xcore.sense_tail
+ core_qt2 xdut.xcore.tail xdut.vb_tail xdut.xcore.sense_tail
+ core_qt3 xdut.xcore.tail xdut.vb_tail xdut.xcore.sense_tail
+ core_qt4 xdut.xcore.tail xdut.vb_tail xdut.xcore.sense_tail
+ core_qq1 xdut.mix_p xdut.lob_p xdut.xcore.qe_p
+ core_qq2 xdut.mix_n xdut.lob_n xdut.xcore.qe_p
+ core_qq3 xdut.mix_p xdut.lob_n xdut.xcore.qe_n
+ core_qq4 xdut.mix_n xdut.lob_p xdut.xcore.qe_n
+ lo_qp1 xdut.xlo.lc_n xdut.xlo.lb_p xdut.xlo.le
+ lo_qp2 xdut.xlo.lc_p xdut.xlo.lb_n xdut.xlo.le
+ lo_qt1 xdut.xlo.le xdut.vb_tail xdut.xlo.lte
+ lo_qt2 xdut.xlo.le xdut.vb_tail xdut.xlo.lte
+ lo_qf1 xdut.xlo.lvdd xdut.xlo.lc_p xdut.xlo.fo_p
+ lo_qf2 xdut.xlo.lvdd xdut.xlo.lc_n xdut.xlo.fo_n
+ if_qf1 xdut.xif.ifvdd xdut.mix_p if_p
+ if_qf2 xdut.xif.ifvdd xdut.mix_n if_n
+ bias_qr xdut.xbias.qrc xdut.vb_tail xdut.xbias.re1
+ bias_qm1 xdut.xbias.mc xdut.vb_tail xdut.xbias.me1
+ bias_qmq xdut.xbias.qc xdut.vb_tail xdut.xbias.mq1
+ bias_qd1 xdut.xbias.rb xdut.xbias.rb vss
+ )
