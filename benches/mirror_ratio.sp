mirror_ratio, current ratio of the 1:4 mirror with OUT held at V(IN) and at VDD/2
.lib cornerMOShv.lib mos_tt
.include ../build/mirror/mirror.spice
.param vdd=3.3

* reference, 10 uA a unit
.param iref=10u ratio=4 step=0.1
.csparam iref={iref}
.csparam ratio={ratio}
.csparam step={step}
.csparam half={vdd/2}

vsupply vdd 0 {vdd}
iref vdd in {iref}
xdut in out 0 mirror

* OUT follows IN while select is 0 and sits at VDD/2 plus nudge while select is 1
vselect select 0 0
vnudge nudge 0 0
bhold hold 0 v = (1 - v(select))*v(in) + v(select)*({vdd/2} + v(nudge))
vsense hold out 0

.control
set num_threads=1

* OUT at V(IN)
op
let ratio_error_pct = 100*(i(vsense)/(ratio*iref) - 1)
let in_v = v(in)
set equal = $&ratio_error_pct
set level = $&in_v

* OUT at VDD/2
alter vselect dc = 1
op
let ratio_error_mid_pct = 100*(i(vsense)/(ratio*iref) - 1)
set mid = $&ratio_error_mid_pct

* output conductance of the four units about VDD/2
alter vnudge dc = {-step/2}
op
set below = $&i(vsense)
alter vnudge dc = {step/2}
op
let below = $below
let gds_out_ns = (i(vsense) - below)/step*1e9
let early_v = ratio*iref/(gds_out_ns*1e-9)
let in_v = $level
let clm_estimate_pct = 100*(half - in_v)/early_v

let ratio_error_pct = $equal
let ratio_error_mid_pct = $mid
print ratio_error_pct
print ratio_error_mid_pct
print in_v
print gds_out_ns
print early_v
print clm_estimate_pct
.endc

.end
