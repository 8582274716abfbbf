cell_write, tcam_cell written with CH low on its own segment stand-in, from every start state
.lib cornerMOShv.lib mos_tt
.include ../build/tcam_cell/tcam_cell.spice
.param vdd=3.3

* the reference step is VDD over 33 divider units, and the decision affords a tenth of it at CH rising
.param divider=33

* MG of the other three cells of the segment, their MS sources and wiring
.param mg_load=4f

* phase timing, CH low from 0 to 5 ns and from 9 to 13 ns
* The first phase starts 1 ns early so that a mismatching cell has charged MG and the precharge has
* restored ML before the write data arrive.
.param step=20p edge=100p stop=15n
.param ch_rise1=4.96n ch_fall=8.96n ch_rise2=12.96n
.param data1=1.16n word1=1.6n word1_end=3.6n key1=3.96n
.param data2=9.26n word2=9.6n word2_end=11.6n key2=11.96n
.csparam step={step}
.csparam stop={stop}
.csparam data1={data1}
.csparam data2={data2}
.csparam ch_rise1={ch_rise1}
.csparam ch_rise2={ch_rise2}
.csparam divider={divider}

* column driver, a plain buffer of kit devices
.subckt buffer in out vdd vss
xn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xp1 mid in vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
xn2 out mid vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xp2 out mid vdd vdd sg13_hv_pmos w=8u l=0.45u ng=4
.ends buffer

* one case: a cell with its column drivers, the rest of its column, ML and MG
* Column values are 0 for (SH, SL) = (0, 1) and 1 for (1, 0): the key before the run, then the write
* data and the next key of each phase. A word line takes 1 where it pulses in that phase.
.subckt harness sh sl wla wlb ml mg ch vdd vss previous=0 data_first=0 key_first=0 data_second=0 key_second=0
+ first_a=1 first_b=1 second_b=0
.param v0={vdd*previous} v1={vdd*data_first} v2={vdd*key_first} v3={vdd*data_second} v4={vdd*key_second}
vsh shin vss pwl(0 {v0} {data1} {v0} {data1+edge} {v1} {key1} {v1} {key1+edge} {v2}
+ {data2} {v2} {data2+edge} {v3} {key2} {v3} {key2+edge} {v4})
vsl slin vss pwl(0 {vdd-v0} {data1} {vdd-v0} {data1+edge} {vdd-v1} {key1} {vdd-v1} {key1+edge} {vdd-v2}
+ {data2} {vdd-v2} {data2+edge} {vdd-v3} {key2} {vdd-v3} {key2+edge} {vdd-v4})
vwla wla vss pwl(0 0 {word1} 0 {word1+edge} {vdd*first_a} {word1_end} {vdd*first_a} {word1_end+edge} 0)
vwlb wlb vss pwl(0 0 {word1} 0 {word1+edge} {vdd*first_b} {word1_end} {vdd*first_b} {word1_end+edge} 0
+ {word2} 0 {word2+edge} {vdd*second_b} {word2_end} {vdd*second_b} {word2_end+edge} 0)
xdsh shin sh vdd vss buffer
xdsl slin sl vdd vss buffer

* the other 15 rows: four drains of 0.3 um a cell on each line, and the line's Metal2
xlsh sh vss vss vss sg13_hv_nmos w=18u l=0.45u ng=15
xlsl sl vss vss vss sg13_hv_nmos w=18u l=0.45u ng=15
csh sh vss 10f
csl sl vss 10f

* ML and MG of a four-cell segment: precharge and footer as in the links, the other three cells as loads
xpre ml ch vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1
cml ml vss 10f
xfoot mg ch vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
cmg mg vss {mg_load}
.ends harness

vsupply vdd 0 {vdd}
vch ch 0 pwl(0 0 {ch_rise1} 0 {ch_rise1+edge} {vdd} {ch_fall} {vdd} {ch_fall+edge} 0
+ {ch_rise2} 0 {ch_rise2+edge} {vdd})

* single writes, each from a state that the previous key mismatches where the state allows it,
* and searched with a key that matches the written value
xw_0_to_1 sh_0_to_1 sl_0_to_1 wla_0_to_1 wlb_0_to_1 ml_0_to_1 mg_0_to_1 ch vdd 0 harness previous=1 data_first=1 key_first=1 data_second=1 key_second=1
xc_0_to_1 sh_0_to_1 sl_0_to_1 wla_0_to_1 wlb_0_to_1 ml_0_to_1 mg_0_to_1 vdd 0 tcam_cell
xw_1_to_0 sh_1_to_0 sl_1_to_0 wla_1_to_0 wlb_1_to_0 ml_1_to_0 mg_1_to_0 ch vdd 0 harness previous=0 data_first=0 key_first=0 data_second=0 key_second=0
xc_1_to_0 sh_1_to_0 sl_1_to_0 wla_1_to_0 wlb_1_to_0 ml_1_to_0 mg_1_to_0 vdd 0 tcam_cell
xw_x_to_1 sh_x_to_1 sl_x_to_1 wla_x_to_1 wlb_x_to_1 ml_x_to_1 mg_x_to_1 ch vdd 0 harness previous=0 data_first=1 key_first=1 data_second=1 key_second=1
xc_x_to_1 sh_x_to_1 sl_x_to_1 wla_x_to_1 wlb_x_to_1 ml_x_to_1 mg_x_to_1 vdd 0 tcam_cell
xw_x_to_0 sh_x_to_0 sl_x_to_0 wla_x_to_0 wlb_x_to_0 ml_x_to_0 mg_x_to_0 ch vdd 0 harness previous=1 data_first=0 key_first=0 data_second=0 key_second=0
xc_x_to_0 sh_x_to_0 sl_x_to_0 wla_x_to_0 wlb_x_to_0 ml_x_to_0 mg_x_to_0 vdd 0 tcam_cell

* words holding X, two pulses in two CH-low phases with a matching search of the half-written 0 between
xw_1_to_x sh_1_to_x sl_1_to_x wla_1_to_x wlb_1_to_x ml_1_to_x mg_1_to_x ch vdd 0 harness previous=0 data_first=0 key_first=0 data_second=1 key_second=0
+ second_b=1
xc_1_to_x sh_1_to_x sl_1_to_x wla_1_to_x wlb_1_to_x ml_1_to_x mg_1_to_x vdd 0 tcam_cell
xw_0_to_x sh_0_to_x sl_0_to_x wla_0_to_x wlb_0_to_x ml_0_to_x mg_0_to_x ch vdd 0 harness previous=1 data_first=0 key_first=0 data_second=1 key_second=0
+ second_b=1
xc_0_to_x sh_0_to_x sl_0_to_x wla_0_to_x wlb_0_to_x ml_0_to_x mg_0_to_x vdd 0 tcam_cell
xw_11_to_x sh_11_to_x sl_11_to_x wla_11_to_x wlb_11_to_x ml_11_to_x mg_11_to_x ch vdd 0 harness previous=1 data_first=0 key_first=0 data_second=1 key_second=0
+ second_b=1
xc_11_to_x sh_11_to_x sl_11_to_x wla_11_to_x wlb_11_to_x ml_11_to_x mg_11_to_x vdd 0 tcam_cell

* cells of another word on the same columns, which the write data mismatch and the next key matches
xw_held_0 sh_held_0 sl_held_0 wla_held_0 wlb_held_0 ml_held_0 mg_held_0 ch vdd 0 harness previous=0 data_first=1 key_first=0 data_second=0 key_second=0
+ first_a=0 first_b=0
xc_held_0 sh_held_0 sl_held_0 wla_held_0 wlb_held_0 ml_held_0 mg_held_0 vdd 0 tcam_cell
xw_held_1 sh_held_1 sl_held_1 wla_held_1 wlb_held_1 ml_held_1 mg_held_1 ch vdd 0 harness previous=1 data_first=0 key_first=1 data_second=1 key_second=1
+ first_a=0 first_b=0
xc_held_1 sh_held_1 sl_held_1 wla_held_1 wlb_held_1 ml_held_1 mg_held_1 vdd 0 tcam_cell

* initial state, every node set
* The run starts from the operating point that these values hold, not with uic. With uic the kit's
* internal device nodes start at 0 V, and a latch set to X came out as 1 before its write at tt.
* Every MG starts at VSS, where the footers left it. In QA = QB = 1 the cell joins SH to SL through
* NA and NB, so CO starts between them.
.ic v(xc_0_to_1.qa)=0 v(xc_0_to_1.qab)={vdd} v(xc_0_to_1.qb)={vdd} v(xc_0_to_1.qbb)=0 v(xc_0_to_1.co)={vdd} v(xc_0_to_1.nh)={vdd-1}
.ic v(sh_0_to_1)={vdd} v(sl_0_to_1)=0 v(xw_0_to_1.xdsh.mid)=0 v(xw_0_to_1.xdsl.mid)={vdd} v(ml_0_to_1)={vdd} v(mg_0_to_1)=0
.ic v(xc_1_to_0.qa)={vdd} v(xc_1_to_0.qab)=0 v(xc_1_to_0.qb)=0 v(xc_1_to_0.qbb)={vdd} v(xc_1_to_0.co)={vdd} v(xc_1_to_0.nh)=0
.ic v(sh_1_to_0)=0 v(sl_1_to_0)={vdd} v(xw_1_to_0.xdsh.mid)={vdd} v(xw_1_to_0.xdsl.mid)=0 v(ml_1_to_0)={vdd} v(mg_1_to_0)=0
.ic v(xc_x_to_1.qa)=0 v(xc_x_to_1.qab)={vdd} v(xc_x_to_1.qb)=0 v(xc_x_to_1.qbb)={vdd} v(xc_x_to_1.co)=0 v(xc_x_to_1.nh)=0
.ic v(sh_x_to_1)=0 v(sl_x_to_1)={vdd} v(xw_x_to_1.xdsh.mid)={vdd} v(xw_x_to_1.xdsl.mid)=0 v(ml_x_to_1)={vdd} v(mg_x_to_1)=0
.ic v(xc_x_to_0.qa)=0 v(xc_x_to_0.qab)={vdd} v(xc_x_to_0.qb)=0 v(xc_x_to_0.qbb)={vdd} v(xc_x_to_0.co)=0 v(xc_x_to_0.nh)=0
.ic v(sh_x_to_0)={vdd} v(sl_x_to_0)=0 v(xw_x_to_0.xdsh.mid)=0 v(xw_x_to_0.xdsl.mid)={vdd} v(ml_x_to_0)={vdd} v(mg_x_to_0)=0
.ic v(xc_1_to_x.qa)={vdd} v(xc_1_to_x.qab)=0 v(xc_1_to_x.qb)=0 v(xc_1_to_x.qbb)={vdd} v(xc_1_to_x.co)={vdd} v(xc_1_to_x.nh)=0
.ic v(sh_1_to_x)=0 v(sl_1_to_x)={vdd} v(xw_1_to_x.xdsh.mid)={vdd} v(xw_1_to_x.xdsl.mid)=0 v(ml_1_to_x)={vdd} v(mg_1_to_x)=0
.ic v(xc_0_to_x.qa)=0 v(xc_0_to_x.qab)={vdd} v(xc_0_to_x.qb)={vdd} v(xc_0_to_x.qbb)=0 v(xc_0_to_x.co)={vdd} v(xc_0_to_x.nh)={vdd-1}
.ic v(sh_0_to_x)={vdd} v(sl_0_to_x)=0 v(xw_0_to_x.xdsh.mid)=0 v(xw_0_to_x.xdsl.mid)={vdd} v(ml_0_to_x)={vdd} v(mg_0_to_x)=0
.ic v(xc_11_to_x.qa)={vdd} v(xc_11_to_x.qab)=0 v(xc_11_to_x.qb)={vdd} v(xc_11_to_x.qbb)=0 v(xc_11_to_x.co)={vdd/2} v(xc_11_to_x.nh)=0
.ic v(sh_11_to_x)={vdd} v(sl_11_to_x)=0 v(xw_11_to_x.xdsh.mid)=0 v(xw_11_to_x.xdsl.mid)={vdd} v(ml_11_to_x)={vdd} v(mg_11_to_x)=0
.ic v(xc_held_0.qa)=0 v(xc_held_0.qab)={vdd} v(xc_held_0.qb)={vdd} v(xc_held_0.qbb)=0 v(xc_held_0.co)=0 v(xc_held_0.nh)=0
.ic v(sh_held_0)=0 v(sl_held_0)={vdd} v(xw_held_0.xdsh.mid)={vdd} v(xw_held_0.xdsl.mid)=0 v(ml_held_0)={vdd} v(mg_held_0)=0
.ic v(xc_held_1.qa)={vdd} v(xc_held_1.qab)=0 v(xc_held_1.qb)=0 v(xc_held_1.qbb)={vdd} v(xc_held_1.co)=0 v(xc_held_1.nh)=0
.ic v(sh_held_1)={vdd} v(sl_held_1)=0 v(xw_held_1.xdsh.mid)=0 v(xw_held_1.xdsl.mid)={vdd} v(ml_held_1)={vdd} v(mg_held_1)=0

.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
linearize

let vdd_v = v(vdd)[0]
let half = vdd_v/2
let band = vdd_v/10
let ml_allowed_mv = vdd_v/divider/10*1000

* QA and QB of each start state and after pulse 1, and the pulses of each case (none for a neighbour)
compose start_a values 0 1 0 0 1 0 1 0 1
compose start_b values 1 0 0 0 0 1 1 1 0
compose first_a values 1 0 1 0 0 0 0 0 1
compose first_b values 0 1 0 1 1 1 1 1 0
compose pulses values 1 1 1 1 2 2 2 0 0

let settle_ns = 0
let disturbed = 0
let ml_droop_mv = -1e6
let ml_peak_mv = -1e6
let k = 0
foreach case 0_to_1 1_to_0 x_to_1 x_to_0 1_to_x 0_to_x 11_to_x held_0 held_1
  let qa = v(xc_{$case}.qa)
  let qab = v(xc_{$case}.qab)
  let qb = v(xc_{$case}.qb)
  let qbb = v(xc_{$case}.qbb)
  let droop_mv = -1e6
  let peak_mv = -1e6

  * a neighbour keeps its value through the write data and the next key
  if pulses[k] eq 0
    let aim_a = start_a[k]*vdd_v
    let aim_b = start_b[k]*vdd_v
    let outside = (abs(qa - aim_a) gt band) + (abs(qab - (vdd_v - aim_a)) gt band)
    let outside = outside + (abs(qb - aim_b) gt band) + (abs(qbb - (vdd_v - aim_b)) gt band)
    let before = floor(data1/step)
    let part = (outside gt 0)[before, length(time) - 1]
    let kept_{$case} = vecmax(part) eq 0
    print kept_{$case}
    let disturbed = disturbed + (vecmax(part) gt 0)
    let line = v(ml_{$case})
    let droop_mv = (vdd_v - line[floor(ch_rise1/step + 0.5)])*1000
    let peak_mv = (vdd_v - vecmin(line[before, floor(ch_rise1/step + 0.5)]))*1000
  end

  foreach pulse 1 2
    if pulses[k] ge $pulse
      let from_a = first_a[k]*vdd_v
      let from_b = first_b[k]*vdd_v
      let aim_a = 0
      let aim_b = 0
      let window_end = stop
      let data = data2
      let ch_edge = ch_rise2
      if $pulse eq 1
        let from_a = start_a[k]*vdd_v
        let from_b = start_b[k]*vdd_v
        let aim_a = first_a[k]*vdd_v
        let aim_b = first_b[k]*vdd_v
        let window_end = data2
        let data = data1
        let ch_edge = ch_rise1
      end

      * word-line edge, the first 50% crossing after the write data
      let before = floor(data/step)
      let final = floor(window_end/step) - 1
      let above = (v(wlb_{$case}) ge half)[before, final]
      let rank = length(above) - vector(length(above))
      let rise = before + length(above) - vecmax(above*rank)
      let wl = v(wlb_{$case})
      let word_edge = time[rise - 1] + (half - wl[rise - 1])/(wl[rise] - wl[rise - 1])*step

      * settling, word-line edge to the first sample after which all four nodes stay in band
      let outside = (abs(qa - aim_a) gt band) + (abs(qab - (vdd_v - aim_a)) gt band)
      let outside = outside + (abs(qb - aim_b) gt band) + (abs(qbb - (vdd_v - aim_b)) gt band)
      let flagged = outside gt 0
      let first = ceil(word_edge/step)
      let part = flagged[first, final]
      let position = vector(length(part)) + 1
      let stuck = vecmax(part*position)
      let moved = (abs(qa[before] - from_a) gt band) + (abs(qab[before] - (vdd_v - from_a)) gt band)
      let moved = moved + (abs(qb[before] - from_b) gt band) + (abs(qbb[before] - (vdd_v - from_b)) gt band)
      * A latch that has left its start state before the write data arrive, or is still out of band
      * at the end of its window, reads 100 ns, which fails the row. So does a word line that never rose.
      let settle = 100
      if stuck lt length(part) and moved eq 0 and vecmax(above) gt 0
        let settle = (time[first + stuck] - word_edge)*1e9
      end

      * ML from the write data to the start of CH rising
      * ML is taken before the CH edge, because the edge kicks it up through the precharge device's
      * overlap within 10 ps, and the reference segment sees the same kick.
      let line = v(ml_{$case})
      let lowest = vecmin(line[before, floor(ch_edge/step + 0.5)])
      let at_rise = line[floor(ch_edge/step + 0.5)]
      let drop_mv = (vdd_v - at_rise)*1000
      let dip_mv = (vdd_v - lowest)*1000
      if drop_mv gt droop_mv
        let droop_mv = drop_mv
      end
      if dip_mv gt peak_mv
        let peak_mv = dip_mv
      end

      if pulses[k] eq 1
        let settle_{$case}_ns = settle
        print settle_{$case}_ns
      else
        if $pulse eq 1
          let settle_{$case}_first_ns = settle
          print settle_{$case}_first_ns
        else
          let settle_{$case}_second_ns = settle
          print settle_{$case}_second_ns
        end
      end
      if settle gt settle_ns
        let settle_ns = settle
      end
    end
  end

  let ml_droop_{$case}_mv = droop_mv
  let ml_peak_{$case}_mv = peak_mv
  print ml_droop_{$case}_mv ml_peak_{$case}_mv
  if droop_mv gt ml_droop_mv
    let ml_droop_mv = droop_mv
  end
  if peak_mv gt ml_peak_mv
    let ml_peak_mv = peak_mv
  end
  let k = k + 1
end

* ML above VDD at CH rising is no droop, so the share is held at zero there
let ml_droop_share = ml_droop_mv/ml_allowed_mv
if ml_droop_mv lt 0
  let ml_droop_share = 0
end

print settle_ns disturbed
print ml_allowed_mv ml_droop_mv ml_peak_mv ml_droop_share
.endc

.end
