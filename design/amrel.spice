* AMREL top level

.subckt amrel vdd vss rf_p rf_n lo_p lo_n if_p if_n iref
xcore vdd vss rf_p rf_n lob_p lob_n mix_p mix_n vb_tail vb_rf vb_quad vb_bleed amrel_core
xlo vdd vss lo_p lo_n lob_p lob_n vb_tail vb_lo amrel_lo_buffer
xif vdd vss mix_p mix_n if_p if_n amrel_if_buffer
xbias vdd vss iref vb_tail vb_rf vb_quad vb_lo vb_bleed amrel_bias

* ESTIMATED WIRE LOADS
* about 50 um of Metal5 from the LO buffer's coupling caps to the core's LO tracks
xwlp lob_p vss cparasitic C=6f
xwln lob_n vss cparasitic C=6f
.ends
