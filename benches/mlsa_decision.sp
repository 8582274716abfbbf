mlsa_decision, the comparator's answer for a matching line left low by the precharge residue and for a single-mismatch line at SE
.lib cornerMOShv.lib mos_tt
.include ../build/mlsa/mlsa.spice
.param vdd=3.3

* Line levels by hand until the word exists: VREF one step of VDD/33 below VDD (the generator's divider),
* a matching line left a tenth of the step low by the precharge, and a single-mismatch line two steps low at SE.
.param step={vdd/33} vref={vdd-step} vmatch={vdd-0.1*step} vmiss={vdd-2*step}
vsupply vdd 0 {vdd}
vvref vref 0 {vref}

* the mismatching search first, then the matching one
vline line 0 pwl(0 {vmiss} 7.9n {vmiss} 8n {vmatch})
vch ch 0 pwl(0 0 2n 0 2.05n {vdd} 8n {vdd} 8.05n 0 10n 0 10.05n {vdd})
vse se 0 pwl(0 0 2.5n 0 2.55n {vdd} 7.5n {vdd} 7.55n 0 10.5n 0 10.55n {vdd})

* line precharge, the same switch as the block's reference switch, and a last-segment stand-in of
* gate capacitance like the block's reference capacitor
xpre ml ch line vdd sg13_hv_pmos w=2u l=0.45u ng=2
xseg 0 ml 0 0 sg13_hv_nmos w=2.11u l=2u ng=2
xdut ml vref ch se match vdd 0 mlsa

* MATCH starts high, opposite to the first answer
.ic v(xdut.qb)=0

.control
set num_threads=1
tran 10p 15.5n
let half = v(vdd)[0]/2
set half = $&half

* answers at the end of each search
meas tran miss_v find v(match) at=7.45n
meas tran match_v find v(match) at=15.45n
let wrong_outputs = (miss_v gt $half) + (match_v lt $half)

* input difference just before SE, and the excursions that SE causes
meas tran ml_miss find v(ml) at=2.45n
meas tran ref_miss find v(xdut.ref) at=2.45n
meas tran ml_before find v(ml) at=10.45n
meas tran ref_before find v(xdut.ref) at=10.45n
meas tran ml_after find v(ml) at=10.75n
meas tran ref_after find v(xdut.ref) at=10.75n
let miss_margin_mv = (ref_miss - ml_miss)*1000
let match_margin_mv = (ml_before - ref_before)*1000
let ml_kick_mv = (ml_after - ml_before)*1000
let ref_kick_mv = (ref_after - ref_before)*1000

* REF below VREF at the end of the first search, just before CH reconnects it
meas tran ref_left find v(xdut.ref) at=7.95n
let ref_left_mv = (v(vref)[0] - ref_left)*1000

* SE to MATCH for the matching line, the smaller difference; 1 us stands for no edge at all
let resolve = 1e-6
meas tran resolve trig v(se) val=$half rise=2 targ v(match) val=$half rise=1
let resolve_ns = resolve*1e9

print wrong_outputs miss_margin_mv match_margin_mv ml_kick_mv ref_kick_mv ref_left_mv
print resolve_ns
.endc

.end
