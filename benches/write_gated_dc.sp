write_gated_dc, the gated write of write_gated as a DC operating point: both word lines high, SH = SL = 0
.lib cornerMOShv.lib mos_tt
.include ../tests/cases/tcam_cell_hand.spice
.param vdd=3.3
vdd vdd 0 {vdd}
vwa wla 0 {vdd}
vwb wlb 0 {vdd}
vsh sh 0 0
vsl sl 0 0
vml ml 0 {vdd}
xdut sh sl wla wlb ml vdd 0 tcam_cell
.control
op
echo qa_v = $&v(xdut.qa)
echo qab_v = $&v(xdut.qab)
echo qb_v = $&v(xdut.qb)
echo qbb_v = $&v(xdut.qbb)
.endc
.end
