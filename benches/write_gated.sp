write_gated, one tcam_cell pulsed on both word lines while the column drivers hold SH and SL low
.lib cornerMOShv.lib mos_tt
.include ../tests/cases/tcam_cell_hand.spice
.param vdd=3.3

* Drivers gated by CH give SH = SL = 0 to a write made with CH low. Both nodes of each latch are
* then pulled to the same low level, so the stored bit is lost, and the latch resolves from its own
* asymmetry when the word lines fall. Without mismatch that is the small load difference between
* the nodes, so only the mismatch samples say anything about the outcome.
* The last slot drives (1, 0) with CH low as a control, which writes but searches the old bit
* against the precharge device.

* slot timing, a proper write and then the pulse under test
.param step=10p period=10n edge=100p
.param bits=0.2n word=0.5n word_end=2.5n bits_end=2.9n
.param before=4n drive=4.2n pulse=4.5n pulse_end=6.5n drive_end=6.9n
.param during=6.4n after=9.5n
.csparam step={step}
.csparam period={period}
.csparam before={before}
.csparam drive={drive}
.csparam drive_end={drive_end}
.csparam during={during}
.csparam after={after}

* slot 0 forbidden state from .ic, gated pulse
* slot 1 write 1, gated pulse
* slot 2 write 0, gated pulse
* slot 3 write 0, pulse with (SH, SL) = (1, 0) driven
vwla wla 0 pwl(0 0
+ {pulse} 0 {pulse+edge} {vdd} {pulse_end} {vdd} {pulse_end+edge} 0
+ {period+word} 0 {period+word+edge} {vdd} {period+word_end} {vdd} {period+word_end+edge} 0
+ {period+pulse} 0 {period+pulse+edge} {vdd} {period+pulse_end} {vdd} {period+pulse_end+edge} 0
+ {2*period+word} 0 {2*period+word+edge} {vdd} {2*period+word_end} {vdd} {2*period+word_end+edge} 0
+ {2*period+pulse} 0 {2*period+pulse+edge} {vdd} {2*period+pulse_end} {vdd} {2*period+pulse_end+edge} 0
+ {3*period+word} 0 {3*period+word+edge} {vdd} {3*period+word_end} {vdd} {3*period+word_end+edge} 0
+ {3*period+pulse} 0 {3*period+pulse+edge} {vdd} {3*period+pulse_end} {vdd} {3*period+pulse_end+edge} 0)
vwlb wlb wla 0
vsh sh 0 pwl(0 0
+ {period+bits} 0 {period+bits+edge} {vdd} {period+bits_end} {vdd} {period+bits_end+edge} 0
+ {3*period+drive} 0 {3*period+drive+edge} {vdd} {3*period+drive_end} {vdd} {3*period+drive_end+edge} 0)
vsl sl 0 pwl(0 0
+ {2*period+bits} 0 {2*period+bits+edge} {vdd} {2*period+bits_end} {vdd} {2*period+bits_end+edge} 0
+ {3*period+bits} 0 {3*period+bits+edge} {vdd} {3*period+bits_end} {vdd} {3*period+bits_end+edge} 0)

* cell with CH parked low, precharge on throughout
vsupply vdd 0 {vdd}
vch ch 0 0
vprecharge vdd pre 0
xpre ml ch pre vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
cml ml 0 5f
* the row's match ground MG, switched to VSS while CH is high, as the links' footers do; off here
xfoot mg ch 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xdut sh sl wla wlb ml mg vdd 0 tcam_cell

* a second cell held in the gated write for the DC operating point, which checks the transient level
xdc 0 0 vdd vdd vdd 0 vdd 0 tcam_cell

* power-up in the forbidden state QA = QB = 1
.ic v(xdut.qa)={vdd} v(xdut.qab)=0 v(xdut.qb)={vdd} v(xdut.qbb)=0

.tran {step} {4*period} 0 {step}

.control
set num_threads=1

* DC level of the held cell, the mean of its four latch nodes
op
let level_dc_v = (v(xdc.qa) + v(xdc.qab) + v(xdc.qb) + v(xdc.qbb))/4
set level_dc = $&level_dc_v

run
linearize v(xdut.qa) v(xdut.qab) v(xdut.qb) v(xdut.qbb) v(ml) i(vprecharge) v(vdd)
let qa = v(xdut.qa)
let qab = v(xdut.qab)
let qb = v(xdut.qb)
let qbb = v(xdut.qbb)
let half = v(vdd)[0]/2

* the larger difference across either latch in the middle of each gated pulse, and what it kept
let spread_mv = 0
let forbidden = 0
let slot = 0
while slot < 3
  let middle = floor((slot*period + during)/step + 0.5)
  let last = floor((slot*period + after)/step + 0.5)
  let across_a = abs(qa[middle] - qab[middle])*1000
  let across_b = abs(qb[middle] - qbb[middle])*1000
  if across_a gt spread_mv
    let spread_mv = across_a
  end
  if across_b gt spread_mv
    let spread_mv = across_b
  end
  if qa[last] gt half and qb[last] gt half
    let forbidden = 1
  end
  let slot = slot + 1
end

* stored 1 before the gated pulse
let first = floor((period + before)/step + 0.5)
let middle = floor((period + during)/step + 0.5)
let last = floor((period + after)/step + 0.5)
let level_v = (qa[middle] + qab[middle] + qb[middle] + qbb[middle])/4
let level_dc_v = $level_dc
let level_gap_mv = abs(level_v - level_dc_v)*1000
let written_one = qa[first] gt half and qb[first] lt half
let kept_one = qa[last] gt half and qb[last] lt half

* control, stored 0 written to 1 by driven lines against the precharge device
let first = floor((3*period + before)/step + 0.5)
let last = floor((3*period + after)/step + 0.5)
let start = floor((3*period + drive)/step + 0.5)
let stop = floor((3*period + drive_end)/step + 0.5)
let control_written = qa[first] lt half and qb[first] gt half and qa[last] gt half and qb[last] lt half
let window = v(ml)[start,stop]
let control_ml_min_v = vecmin(window)
let window = i(vprecharge)[start,stop]
let control_precharge_ua = vecmax(window)*1e6

print level_dc_v
print written_one kept_one forbidden
print spread_mv level_v level_gap_mv
print control_written control_ml_min_v control_precharge_ua
.endc

.end
