pair_offset, input-referred offset of the example pair with its drain currents balanced by a testbench loop
.lib cornerMOShv.lib mos_tt
.include ../build/pair/pair.spice
.param vdd=3.3

* bias, 10 uA a side
.param itail=20u vcm={vdd/2} vdrain={vdd-0.8}
.param gain=1e8 swing=0.5 probe=0.2u
.csparam itail={itail}
.csparam probe={probe}

* pair with both drains held at one level
vsupply vdd 0 {vdd}
vdrain drain 0 {vdrain}
vsensea drain da 0
vsenseb drain db 0
vga ga 0 {vcm}
itail s 0 {itail}
xdut da ga db gb s 0 pair

* Gate B is set by an ideal loop of 1e8 ohm, so a 10 mV offset leaves 100 pA of imbalance, which
* moves the offset by under 1 uV. The swing is bounded to 0.5 V about vcm because the unbounded loop
* converged to a false point near 1.8 kV at ff_cold. The control voltage shift adds a known current
* to the balance (1 V stands for 1 uA), which gives gm without naming a device.
vshift shift 0 0
bloop gb 0 v = {vcm} + {swing}*tanh({gain/swing}*(i(vsensea) - i(vsenseb) - 1e-6*v(shift)))

.control
set num_threads=1

* balanced
op
let offset_mv = (v(gb) - v(ga))*1000
let balance_pa = (i(vsensea) - i(vsenseb))*1e12
let vgs_v = v(ga) - v(s)
let side_ua = i(vsensea)*1e6
set offset = $&offset_mv
set balance = $&balance_pa
set vgs = $&vgs_v
set side = $&side_ua

* gm from a balance moved by a known current either way
alter vshift dc = {probe*1e6}
op
set raised = $&v(gb)
alter vshift dc = {-probe*1e6}
op
let lowered = v(gb)
let raised = $raised

* gm and gm/Id of one side
let gm_us = 2*probe/(lowered - raised)*1e6
let gm_id_per_v = gm_us*1e-6/(itail/2)

* square-law overdrive 2 Id/gm, which the mobility term of the offset uses
let overdrive_mv = 2000/gm_id_per_v

let offset_mv = $offset
let balance_pa = $balance
let vgs_v = $vgs
let side_ua = $side
print offset_mv
print balance_pa
print side_ua
print vgs_v
print gm_us
print gm_id_per_v
print overdrive_mv
.endc

.end
