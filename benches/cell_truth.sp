cell_truth, one tcam_cell written through its own word lines and searched with every stored and searched value
.lib cornerMOShv.lib mos_tt
.include ../tests/cases/tcam_cell_hand.spice
.param vdd=3.3

* slot timing, each slot one write and one search
.param step=20p period=10n edge=100p
.param bits1=0.2n word1=0.5n word1_end=2.5n bits1_end=2.9n
.param bits2=3.2n word2=3.5n word2_end=5.5n bits2_end=5.9n
.param charge=6.2n charge_end=7.2n look=7.4n sample=9.4n look_end=9.6n
.csparam step={step}
.csparam period={period}
.csparam sample={sample}

* one slot of stimulus
* write and search take 0 or 1, 2 for X and -1 for none. Each slot's sources sit in
* series with the previous slot's, so the end of the chain carries every slot's pulses.
.subckt slot shin slin wlain wlbin sh sl wla wlb start=0 write=-1 search=-1
.param word={vdd*(write>=0)}
.param high1={vdd*(write==1)}
.param low1={vdd*(write==0 || write==2)}
.param clear={vdd*(write==2)}
.param seek1={vdd*(search==1)}
.param seek0={vdd*(search==0)}
vwla wla wlain pwl(0 0
+ {start+word1} 0 {start+word1+edge} {word} {start+word1_end} {word} {start+word1_end+edge} 0)
vwlb wlb wlbin pwl(0 0
+ {start+word1} 0 {start+word1+edge} {word} {start+word1_end} {word} {start+word1_end+edge} 0
+ {start+word2} 0 {start+word2+edge} {clear} {start+word2_end} {clear} {start+word2_end+edge} 0)
vsh sh shin pwl(0 0
+ {start+bits1} 0 {start+bits1+edge} {high1} {start+bits1_end} {high1} {start+bits1_end+edge} 0
+ {start+bits2} 0 {start+bits2+edge} {clear} {start+bits2_end} {clear} {start+bits2_end+edge} 0
+ {start+look} 0 {start+look+edge} {seek1} {start+look_end} {seek1} {start+look_end+edge} 0)
vsl sl slin pwl(0 0
+ {start+bits1} 0 {start+bits1+edge} {low1} {start+bits1_end} {low1} {start+bits1_end+edge} 0
+ {start+look} 0 {start+look+edge} {seek0} {start+look_end} {seek0} {start+look_end+edge} 0)
.ends slot

* stored 0, 1 and X against searched 0, 1 and X
xs0  0   0   0   0   sh0  sl0  wa0  wb0  slot start={0*period}  write=0 search=0
xs1  sh0 sl0 wa0 wb0 sh1  sl1  wa1  wb1  slot start={1*period}  write=0 search=1
xs2  sh1 sl1 wa1 wb1 sh2  sl2  wa2  wb2  slot start={2*period}  write=0 search=2
xs3  sh2 sl2 wa2 wb2 sh3  sl3  wa3  wb3  slot start={3*period}  write=1 search=0
xs4  sh3 sl3 wa3 wb3 sh4  sl4  wa4  wb4  slot start={4*period}  write=1 search=1
xs5  sh4 sl4 wa4 wb4 sh5  sl5  wa5  wb5  slot start={5*period}  write=1 search=2
xs6  sh5 sl5 wa5 wb5 sh6  sl6  wa6  wb6  slot start={6*period}  write=2 search=0
xs7  sh6 sl6 wa6 wb6 sh7  sl7  wa7  wb7  slot start={7*period}  write=2 search=1
xs8  sh7 sl7 wa7 wb7 sh8  sl8  wa8  wb8  slot start={8*period}  write=2 search=2

* hold stack, X written straight over 1 and over 0
xs9  sh8  sl8  wa8  wb8  sh9  sl9  wa9  wb9  slot start={9*period}  write=1  search=-1
xs10 sh9  sl9  wa9  wb9  sh10 sl10 wa10 wb10 slot start={10*period} write=2  search=0
xs11 sh10 sl10 wa10 wb10 sh11 sl11 wa11 wb11 slot start={11*period} write=-1 search=1
xs12 sh11 sl11 wa11 wb11 sh12 sl12 wa12 wb12 slot start={12*period} write=0  search=-1
xs13 sh12 sl12 wa12 wb12 sh13 sl13 wa13 wb13 slot start={13*period} write=2  search=0
xs14 sh13 sl13 wa13 wb13 sh   sl   wla  wlb  slot start={14*period} write=-1 search=1

* cell, precharge, footer and the rest of the segment
vsupply vdd 0 {vdd}
vch ch 0 pulse({vdd} 0 {charge} {edge} {edge} {charge_end-charge-edge} {period})
xpre ml ch vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
cml ml 0 5f
* the row's match ground MG, switched to VSS while CH is high, as the links' footers do
xfoot mg ch 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xdut sh sl wla wlb ml mg vdd 0 tcam_cell

* power-up in the forbidden state QA = QB = 1, which the first write must clear
.ic v(xdut.qa)={vdd} v(xdut.qab)=0 v(xdut.qb)={vdd} v(xdut.qbb)=0

.tran {step} {15*period} 0 {step}

.control
set num_threads=1
run
linearize v(ml) v(xdut.co) v(vdd)

* judged searches, 2 stands for X
compose slot     values 0 1 2 3 4 5 6 7 8 10 11 13 14
compose stored   values 0 0 0 1 1 1 2 2 2 2  2  2  2
compose searched values 0 1 2 0 1 2 0 1 2 0  1  0  1

let expected = (stored eq 2) | (searched eq 2) | (stored eq searched)
let point = floor((slot*period + sample)/step + 0.5)
let wrong = 0
let ml_margin_v = v(vdd)[0]
let co_match_worst_v = -v(vdd)[0]
let case = 0
while case < length(slot)
  let index = point[case]
  let half = v(vdd)[index]/2
  let level = v(ml)[index]
  let matched = level gt half
  if matched ne expected[case]
    let wrong = wrong + 1
  end
  let margin = level - half
  if expected[case] eq 0
    let margin = half - level
  end
  if margin < ml_margin_v
    let ml_margin_v = margin
  end
  if expected[case] eq 1
    if v(xdut.co)[index] > co_match_worst_v
      let co_match_worst_v = v(xdut.co)[index]
    end
  end
  let case = case + 1
end

* compare node in stored 0 searched 0, stored 0 searched 1, stored X searched 1
let co_match_v = v(xdut.co)[point[0]]
let co_mismatch_v = v(xdut.co)[point[1]]
let co_x_v = v(xdut.co)[point[7]]

print wrong
print co_match_v
print co_mismatch_v
print co_x_v
print co_match_worst_v
print ml_margin_v
.endc

.end
