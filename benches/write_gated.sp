write_gated, one tcam_cell pulsed on both word lines while the column drivers hold SH and SL low
.lib cornerMOShv.lib mos_tt
.include ../tests/cases/tcam_cell_hand.spice
.param vdd=3.3

* Drivers gated by CH give SH = SL = 0 to a write made with CH low. Both nodes of each latch are
* then pulled to the same low level, so the stored bit is lost, and the latch resolves from its own
* asymmetry when the word lines fall. Here that is the small load difference between the nodes, and
* in silicon it is mismatch, so the levels after the pulse are not a result to rely on.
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
xdut sh sl wla wlb ml vdd 0 tcam_cell

* power-up in the forbidden state QA = QB = 1
.ic v(xdut.qa)={vdd} v(xdut.qab)=0 v(xdut.qb)={vdd} v(xdut.qbb)=0

.tran {step} {4*period} 0 {step}

.control
set num_threads=1
run
linearize v(xdut.qa) v(xdut.qab) v(xdut.qb) v(xdut.qbb) v(ml) i(vprecharge)

let qa = v(xdut.qa)
let qab = v(xdut.qab)
let qb = v(xdut.qb)
let qbb = v(xdut.qbb)

* forbidden state QA = QB = 1
let first = floor(before/step + 0.5)
let middle = floor(during/step + 0.5)
let last = floor(after/step + 0.5)
let forbidden_qa_before_v = qa[first]
let forbidden_qb_before_v = qb[first]
let forbidden_qa_during_v = qa[middle]
let forbidden_qab_during_v = qab[middle]
let forbidden_qb_during_v = qb[middle]
let forbidden_qbb_during_v = qbb[middle]
let forbidden_qa_after_v = qa[last]
let forbidden_qb_after_v = qb[last]

* stored 1
let first = floor((period + before)/step + 0.5)
let middle = floor((period + during)/step + 0.5)
let last = floor((period + after)/step + 0.5)
let qa_before_v = qa[first]
let qb_before_v = qb[first]
let qa_during_v = qa[middle]
let qab_during_v = qab[middle]
let qb_during_v = qb[middle]
let qbb_during_v = qbb[middle]
let qa_after_v = qa[last]
let qb_after_v = qb[last]

* stored 0
let first = floor((2*period + before)/step + 0.5)
let middle = floor((2*period + during)/step + 0.5)
let last = floor((2*period + after)/step + 0.5)
let zero_qa_before_v = qa[first]
let zero_qb_before_v = qb[first]
let zero_qa_during_v = qa[middle]
let zero_qab_during_v = qab[middle]
let zero_qb_during_v = qb[middle]
let zero_qbb_during_v = qbb[middle]
let zero_qa_after_v = qa[last]
let zero_qb_after_v = qb[last]

* control, stored 0 written to 1 by driven lines
let first = floor((3*period + before)/step + 0.5)
let last = floor((3*period + after)/step + 0.5)
let start = floor((3*period + drive)/step + 0.5)
let stop = floor((3*period + drive_end)/step + 0.5)
let driven_qa_before_v = qa[first]
let driven_qb_before_v = qb[first]
let driven_qa_after_v = qa[last]
let driven_qb_after_v = qb[last]

* MS against the precharge device while the driven lines search the old value
let window = v(ml)[start,stop]
let driven_ml_min_v = vecmin(window)
let window = i(vprecharge)[start,stop]
let driven_precharge_max_ua = vecmax(window)*1e6

print forbidden_qa_before_v forbidden_qb_before_v
print forbidden_qa_during_v forbidden_qab_during_v forbidden_qb_during_v forbidden_qbb_during_v
print forbidden_qa_after_v forbidden_qb_after_v
print qa_before_v qb_before_v
print qa_during_v qab_during_v qb_during_v qbb_during_v
print qa_after_v qb_after_v
print zero_qa_before_v zero_qb_before_v
print zero_qa_during_v zero_qab_during_v zero_qb_during_v zero_qbb_during_v
print zero_qa_after_v zero_qb_after_v
print driven_qa_before_v driven_qb_before_v
print driven_qa_after_v driven_qb_after_v
print driven_ml_min_v driven_precharge_max_ua
.endc

.end
