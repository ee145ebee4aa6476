* AMREL top level

* BLEED FRACTION
* b = I_bleed / I_tail, 0 to 0.25. The tail stays the mirror of the reference and only the MB
* diode's share of the QM1 current moves. Below 0.25 the diode MBD beside MB takes 1 - 4b of that
* current, and the core's sources copy MB five to one. At 0 the bleed line is strapped to vdd,
* which turns the sources off, and QM1 draws its current from vdd through its cascode.
.param b=0.25

.subckt amrel vdd vss rf_p rf_n lo_p lo_n if_p if_n iref
.if (b != 0)
xcore vdd vss rf_p rf_n lob_p lob_n mix_p mix_n vb_tail vb_rf vb_quad vb_bleed amrel_core
.endif
xlo vdd vss lo_p lo_n lob_p lob_n vb_tail vb_lo amrel_lo_buffer
xif vdd vss mix_p mix_n if_p if_n amrel_if_buffer
.if (b != 0)
xbias vdd vss iref vb_tail vb_rf vb_quad vb_lo vb_bleed amrel_bias
.endif

* ESTIMATED WIRE LOADS
* about 50 um of Metal5 from the LO buffer's coupling caps to the core's LO tracks
xwlp lob_p vss cparasitic C=6f
xwln lob_n vss cparasitic C=6f

* BLEED SHARE AND STRAP
* ngspice draws mismatch for the lines of a branch that is not taken, so these branches come
* last to keep the draws of the circuit at b = 0.25 in their order.
.if ((b > 0) && (b < 0.25))
xmbd vb_bleed vb_bleed vdd vdd sg13_hv_pmos w={5u/b - 20u} l=1u ng={max(1, nint(1/b - 4))} m=1
.endif
.if (b == 0)
xcore vdd vss rf_p rf_n lob_p lob_n mix_p mix_n vb_tail vb_rf vb_quad vdd amrel_core
xbias vdd vss iref vb_tail vb_rf vb_quad vb_lo vdd amrel_bias
.endif

* RANGE CHECK
* A b outside 0 to 0.25 would give the circuit at 0.25 without a word, so this line names a
* model that does not exist and the run stops.
.if ((b < 0) || (b > 0.25))
qrange vss vss vss bleed_fraction_outside_0_to_0.25
.endif
.ends
