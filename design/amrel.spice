* AMREL top level

* BLEED FRACTION
* b = I_bleed / I_tail, from 0 to 0.25. The core's bleed sources copy the PMOS diode MB in
* amrel_bias, which carries the QM1 current and is sized here, 5u/b wide in fingers near 5u (20u
* by 4 at 0.25), so the bleed follows b while the tail stays the mirror of the reference. At 0
* the bleed line is strapped to vdd, which turns the sources off, and QM1 draws its current from
* vdd through its cascode. amrel_bias reads bleed_diode_w and bleed_diode_ng, so a deck that
* places it must include this file.
.param b=0.25
.param bleed_diode_w={20u*0.25/max(b, 0.001)} bleed_diode_ng={nint(1/max(b, 0.001))}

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

* STRAP AT b = 0
* ngspice expands a branch that is not taken too, which moves the mismatch draws of every
* later device, so these copies come last.
.if (b == 0)
xcore vdd vss rf_p rf_n lob_p lob_n mix_p mix_n vb_tail vb_rf vb_quad vdd amrel_core
xbias vdd vss iref vb_tail vb_rf vb_quad vb_lo vdd amrel_bias
.endif

* RANGE CHECK
* A b outside 0 to 0.25 would run without a word, so this line names a model that does not
* exist and the run stops.
.if ((b < 0) || (b > 0.25))
qrange vss vss vss bleed_fraction_outside_0_to_0.25
.endif
.ends
