pair_balance, capacitance of each drain and gate of the example pair at its bias, taken from the AC current
.lib cornerMOShv.lib mos_tt
.include ../build/pair/pair.spice
.param vdd=3.3

* bias as in pair_offset: gates at VDD/2, drains at VDD - 0.8 V, 10 uA a side from the common source
.param vcm={vdd/2} vdrain={vdd-0.8} itail=20u freq=1meg
.csparam freq={freq}

vsupply vdd 0 {vdd}

* four copies of the pair, each with one port driven by 1 V of AC and the others held
vda1 da1 0 dc {vdrain} ac 1
vdb1 db1 0 dc {vdrain}
vga1 ga1 0 dc {vcm}
vgb1 gb1 0 dc {vcm}
itail1 s1 0 {itail}
x1 da1 ga1 db1 gb1 s1 0 pair

vda2 da2 0 dc {vdrain}
vdb2 db2 0 dc {vdrain} ac 1
vga2 ga2 0 dc {vcm}
vgb2 gb2 0 dc {vcm}
itail2 s2 0 {itail}
x2 da2 ga2 db2 gb2 s2 0 pair

vda3 da3 0 dc {vdrain}
vdb3 db3 0 dc {vdrain}
vga3 ga3 0 dc {vcm} ac 1
vgb3 gb3 0 dc {vcm}
itail3 s3 0 {itail}
x3 da3 ga3 db3 gb3 s3 0 pair

vda4 da4 0 dc {vdrain}
vdb4 db4 0 dc {vdrain}
vga4 ga4 0 dc {vcm}
vgb4 gb4 0 dc {vcm} ac 1
itail4 s4 0 {itail}
x4 da4 ga4 db4 gb4 s4 0 pair

.ac lin 1 {freq} {freq}

.control
set num_threads=1
run

* a driven node's capacitance is the imaginary part of its source current over 2 pi f
let scale = -1e15/(2*pi*freq)
let c_da_ff = imag(i(vda1))*scale
let c_db_ff = imag(i(vdb2))*scale
let c_ga_ff = imag(i(vga3))*scale
let c_gb_ff = imag(i(vgb4))*scale
let drain_mismatch_pct = 200*abs(c_da_ff - c_db_ff)/(c_da_ff + c_db_ff)
let gate_mismatch_pct = 200*abs(c_ga_ff - c_gb_ff)/(c_ga_ff + c_gb_ff)
print c_da_ff c_db_ff c_ga_ff c_gb_ff
print drain_mismatch_pct gate_mismatch_pct
.endc

.end
