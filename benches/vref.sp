vref, step below VDD, wake-up from standby, supply current and recovery of the VREF generator under 16 word references
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/vref/vref.spice
.param vdd=3.3

* Two runs. The first starts in standby (EN and CH low, VREF discharged) and raises EN after 2 ns.
* The second starts settled with EN high, gives the word references one kick that leaves them 100 mV
* below VREF, precharges them for 2 ns, and then runs 60 search cycles of 8 ns with a kick of the
* same charge in each. kick_from is 1 s in the first run, which keeps CH low and every kick out of it.
.param step=20p edge=100p wake_step=0.2n wake_stop=2u
.param en_start=0 en_at=2n
.param kick_from=1 kick_base=1n period=8n precharge=2n cycles=60
.param kick_mv=100 cref=20f units=33
.csparam supply={vdd}
.csparam units={units}
.csparam step={step}
.csparam wake_step={wake_step}
.csparam wake_stop={wake_stop}
.csparam en_mid={en_at+edge/2}
.csparam kick_base={kick_base}
.csparam settle_at={kick_base+3n+edge/2+precharge}
.csparam droop_at={kick_base+(cycles+1)*period+edge/2}
.csparam stop={kick_base+(cycles+1)*period+1n}

vsupply vdd 0 {vdd}
ven en 0 pwl(0 {en_start*vdd} {en_at} {en_start*vdd} {en_at+edge} {vdd})
xdut en vref vdd 0 vref

* CH of the word references: low, then one isolated phase from kick_from+1n to kick_from+3n, then
* from kick_from+period on, 6 ns of evaluation and 2 ns of precharge in every cycle
vchsingle ch chcycles pwl(0 0 {kick_from+1n} 0 {kick_from+1n+edge} {vdd} {kick_from+3n} {vdd} {kick_from+3n+edge} 0)
vchcycles chcycles 0 pulse(0 {vdd} {kick_from+period} {edge} {edge} {period-precharge-edge} {period} {cycles})

* The single kick is made by ideal switches that set every isolated reference to 100 mV below VREF.
* That also throws away the charge its PMOS switch put on it when CH rose, so settle_mv holds one CH
* edge of feedthrough besides the kick. In the cycles each reference instead loses the kick's charge
* (20 fF times 100 mV) while it is isolated, and the feedthrough stays on it as it would in the word.
vkick kick 0 pwl(0 0 {kick_from+1.5n} 0 {kick_from+1.5n+edge} {vdd} {kick_from+2.5n} {vdd} {kick_from+2.5n+edge} 0)
blow low 0 v = v(vref) - {kick_mv/1000}
.model kickswitch sw vt={vdd/2} vh=0.1 ron=100 roff=1e12

* one word reference: the precharge-type PMOS switch and the last segment's 20 fF
.subckt word_reference ref ch vref vdd low kick
xswitch ref ch vref vdd sg13_hv_pmos w=2u l=0.45u ng=2
cref ref 0 {cref}
skick ref low kick 0 kickswitch
ikick ref 0 pulse(0 {cref*kick_mv/1000/1n} {kick_from+period+1n} {edge} {edge} {1n-edge} {period} {cycles})
.ends word_reference

xref0 ref0 ch vref vdd low kick word_reference
xref1 ref1 ch vref vdd low kick word_reference
xref2 ref2 ch vref vdd low kick word_reference
xref3 ref3 ch vref vdd low kick word_reference
xref4 ref4 ch vref vdd low kick word_reference
xref5 ref5 ch vref vdd low kick word_reference
xref6 ref6 ch vref vdd low kick word_reference
xref7 ref7 ch vref vdd low kick word_reference
xref8 ref8 ch vref vdd low kick word_reference
xref9 ref9 ch vref vdd low kick word_reference
xref10 ref10 ch vref vdd low kick word_reference
xref11 ref11 ch vref vdd low kick word_reference
xref12 ref12 ch vref vdd low kick word_reference
xref13 ref13 ch vref vdd low kick word_reference
xref14 ref14 ch vref vdd low kick word_reference
xref15 ref15 ch vref vdd low kick word_reference

.control
set num_threads=1

* standby
op
let standby_na = -i(vsupply)*1e9
set standby = $&standby_na

* settled with EN high
alterparam en_start=1
alterparam kick_from=$&kick_base
reset
op
let final_v = v(vref)
let on_ua = -i(vsupply)*1e6
let step_mv = (supply - final_v)*1000
set final = $&final_v
set on = $&on_ua
set level = $&step_mv

* one kick and 2 ns of precharge from CH at 50%, then the cycles
tran $&step $&stop 0 $&step
meas tran settle_v find v(vref) at=$&settle_at
meas tran settle_ref_v find v(ref0) at=$&settle_at
meas tran droop_v find v(vref) at=$&droop_at
meas tran droop_ref_v find v(ref0) at=$&droop_at
let final_v = $final
let settle_mv = (final_v - settle_v)*1000
let settle_ref_mv = (final_v - settle_ref_v)*1000
let droop_mv = (final_v - droop_v)*1000
let droop_ref_mv = (final_v - droop_ref_v)*1000
set settle = $&settle_mv
set settle_ref = $&settle_ref_mv
set droop = $&droop_mv
set droop_ref = $&droop_ref_mv

* wake-up from EN at 50% to VREF within 5 mV of its settled level
alterparam en_start=0
alterparam kick_from=1
reset
tran $&wake_step $&wake_stop 0 $&wake_step
let final_v = $final
let threshold = final_v - 5e-3
meas tran wake_at when v(vref)=$&threshold rise=1
meas tran wake_peak_v max v(vref)
meas tran wake_end_v find v(vref) at=$&wake_stop
let wake_ns = (wake_at - en_mid)*1e9
let wake_overshoot_mv = (wake_peak_v - final_v)*1000
let wake_left_mv = (final_v - wake_end_v)*1000

let step_mv = $level
let step_error_pct = 100*(step_mv/(1000*supply/units) - 1)
let on_ua = $on
let standby_na = $standby
let settle_mv = $settle
let settle_ref_mv = $settle_ref
let droop_mv = $droop
let droop_ref_mv = $droop_ref
print step_mv
print step_error_pct
print wake_ns
print wake_overshoot_mv
print wake_left_mv
print on_ua
print standby_na
print settle_mv
print settle_ref_mv
print droop_mv
print droop_ref_mv
.endc

.end
