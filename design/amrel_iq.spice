* AMREL quadrature pair top level

* amrel_bias sizes its bleed diode from b, which amrel.spice sets
.include amrel.spice

* FLOOR PLAN
* The RF pads sit on the left edge between the two cores, I above and Q below, and the LO pads
* on the right edge. The splitter sits beside the LO pads with a limiter above and below it.
*   RF pads to each core's Gm bases     70 um a leg
*   splitter outputs to limiter inputs  30 um a leg
*   limiter coupling caps to quad bases 100 um a leg
*   I and Q lines are drawn to the same lengths, and both LO paths cross the same nets.
* A line is 0.5 pH and 0.1 fF per um, half its capacitance at each end.

.subckt amrel_line a b vss length=100
.param inductance={0.5p*length} capacitance={0.05f*length}
xca a vss cparasitic C={capacitance}
la a b {inductance}
xcb b vss cparasitic C={capacitance}
.ends

.subckt amrel_iq vdd vss rf_p rf_n lo_p lo_n ifi_p ifi_n ifq_p ifq_n iref

* RF SPLIT
xrfip rf_p rfi_p vss amrel_line length=70
xrfin rf_n rfi_n vss amrel_line length=70
xrfqp rf_p rfq_p vss amrel_line length=70
xrfqn rf_n rfq_n vss amrel_line length=70

* SUPPLY METERS
* Each block draws through a 0 V source of its own, so that a bench can read its current.
vmcorei vdd vdd_corei dc 0
vmcoreq vdd vdd_coreq dc 0
vmifi vdd vdd_ifi dc 0
vmifq vdd vdd_ifq dc 0
vmlimi vdd vdd_limi dc 0
vmlimq vdd vdd_limq dc 0
vmbias vdd vdd_bias dc 0

* CORES
xcorei vdd_corei vss rfi_p rfi_n lobi_p lobi_n mixi_p mixi_n vb_tail vb_rf vb_quad vb_bleed amrel_core
xcoreq vdd_coreq vss rfq_p rfq_n lobq_p lobq_n mixq_p mixq_n vb_tail vb_rf vb_quad vb_bleed amrel_core
xifi vdd_ifi vss mixi_p mixi_n ifi_p ifi_n amrel_if_buffer
xifq vdd_ifq vss mixq_p mixq_n ifq_p ifq_n amrel_if_buffer

* LO CHAIN
xsplit lo_p lo_n lq_ip lq_in lq_qp lq_qn vb_lo vss amrel_lo_quadrature
xlinip lq_ip lini_p vss amrel_line length=30
xlinin lq_in lini_n vss amrel_line length=30
xlinqp lq_qp linq_p vss amrel_line length=30
xlinqn lq_qn linq_n vss amrel_line length=30
xlimi vdd_limi vss lini_p lini_n loi_p loi_n vb_tail amrel_lo_limiter
xlimq vdd_limq vss linq_p linq_n loq_p loq_n vb_tail amrel_lo_limiter
xloip loi_p lobi_p vss amrel_line length=100
xloin loi_n lobi_n vss amrel_line length=100
xloqp loq_p lobq_p vss amrel_line length=100
xloqn loq_n lobq_n vss amrel_line length=100

* BIAS
* one block for both cores and both limiters
xbias vdd_bias vss iref vb_tail vb_rf vb_quad vb_lo vb_bleed amrel_bias
.ends
