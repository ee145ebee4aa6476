* BIPOLARS OF THE PAIR
* Every npn of the quadrature pair as name, collector, base and emitter, probed from the top level.
set bipolars = (
+ corei_qg1 xdut.xcorei.qe_p xdut.xcorei.gp xdut.xcorei.ge1
+ corei_qg2 xdut.xcorei.qe_p xdut.xcorei.gp xdut.xcorei.ge2
+ corei_qg3 xdut.xcorei.qe_n xdut.xcorei.gn xdut.xcorei.ge3
+ corei_qg4 xdut.xcorei.qe_n xdut.xcorei.gn xdut.xcorei.ge4
+ corei_qt1 xdut.xcorei.tail xdut.vb_tail xdut.xcorei.sense_tail
+ corei_qt2 xdut.xcorei.tail xdut.vb_tail xdut.xcorei.sense_tail
+ corei_qt3 xdut.xcorei.tail xdut.vb_tail xdut.xcorei.sense_tail
+ corei_qt4 xdut.xcorei.tail xdut.vb_tail xdut.xcorei.sense_tail
+ corei_qq1 xdut.mixi_p xdut.lobi_p xdut.xcorei.qe_p
+ corei_qq2 xdut.mixi_n xdut.lobi_n xdut.xcorei.qe_p
+ corei_qq3 xdut.mixi_p xdut.lobi_n xdut.xcorei.qe_n
+ corei_qq4 xdut.mixi_n xdut.lobi_p xdut.xcorei.qe_n
+ coreq_qg1 xdut.xcoreq.qe_p xdut.xcoreq.gp xdut.xcoreq.ge1
+ coreq_qg2 xdut.xcoreq.qe_p xdut.xcoreq.gp xdut.xcoreq.ge2
+ coreq_qg3 xdut.xcoreq.qe_n xdut.xcoreq.gn xdut.xcoreq.ge3
+ coreq_qg4 xdut.xcoreq.qe_n xdut.xcoreq.gn xdut.xcoreq.ge4
+ coreq_qt1 xdut.xcoreq.tail xdut.vb_tail xdut.xcoreq.sense_tail
+ coreq_qt2 xdut.xcoreq.tail xdut.vb_tail xdut.xcoreq.sense_tail
+ coreq_qt3 xdut.xcoreq.tail xdut.vb_tail xdut.xcoreq.sense_tail
+ coreq_qt4 xdut.xcoreq.tail xdut.vb_tail xdut.xcoreq.sense_tail
+ coreq_qq1 xdut.mixq_p xdut.lobq_p xdut.xcoreq.qe_p
+ coreq_qq2 xdut.mixq_n xdut.lobq_n xdut.xcoreq.qe_p
+ coreq_qq3 xdut.mixq_p xdut.lobq_n xdut.xcoreq.qe_n
+ coreq_qq4 xdut.mixq_n xdut.lobq_p xdut.xcoreq.qe_n
+ ifi_qf1 xdut.xifi.ifvdd xdut.mixi_p ifi_p
+ ifi_qf2 xdut.xifi.ifvdd xdut.mixi_n ifi_n
+ ifq_qf1 xdut.xifq.ifvdd xdut.mixq_p ifq_p
+ ifq_qf2 xdut.xifq.ifvdd xdut.mixq_n ifq_n
+ limi_qp1 xdut.xlimi.lc_n xdut.lini_p xdut.xlimi.le
+ limi_qp2 xdut.xlimi.lc_p xdut.lini_n xdut.xlimi.le
+ limi_qt1 xdut.xlimi.le xdut.vb_tail xdut.xlimi.lte
+ limi_qt2 xdut.xlimi.le xdut.vb_tail xdut.xlimi.lte
+ limi_qf1 xdut.xlimi.lvdd xdut.xlimi.lc_p xdut.xlimi.fo_p
+ limi_qf2 xdut.xlimi.lvdd xdut.xlimi.lc_n xdut.xlimi.fo_n
+ limq_qp1 xdut.xlimq.lc_n xdut.linq_p xdut.xlimq.le
+ limq_qp2 xdut.xlimq.lc_p xdut.linq_n xdut.xlimq.le
+ limq_qt1 xdut.xlimq.le xdut.vb_tail xdut.xlimq.lte
+ limq_qt2 xdut.xlimq.le xdut.vb_tail xdut.xlimq.lte
+ limq_qf1 xdut.xlimq.lvdd xdut.xlimq.lc_p xdut.xlimq.fo_p
+ limq_qf2 xdut.xlimq.lvdd xdut.xlimq.lc_n xdut.xlimq.fo_n
+ bias_qr xdut.xbias.qrc xdut.vb_tail xdut.xbias.re1
+ bias_qm1 xdut.xbias.mc xdut.vb_tail xdut.xbias.me1
+ bias_qmq xdut.xbias.qc xdut.vb_tail xdut.xbias.mq1
+ bias_qd1 xdut.xbias.rb xdut.xbias.rb vss
+ )
