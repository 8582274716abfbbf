mlsa_offset_20m, the 20 mV build of 2 um input fingers: the comparator's input-referred offset by a trim search on the input difference
.lib cornerMOShv.lib mos_tt
.include ../build/mlsa_20m/mlsa_20m.spice
.param vdd=3.3

* The line and VREF sit either side of the middle of the decision range, d apart, and are precharged
* through the same kind of switch onto the same kind of capacitance.
.param step={vdd/33} middle={vdd-step/2} d=0
vsupply vdd 0 {vdd}
vvref vref 0 {middle-d/2}
vline line 0 {middle+d/2}
vch ch 0 pwl(0 0 1n 0 1.05n {vdd})
vse se 0 pwl(0 0 1.5n 0 1.55n {vdd})
xpre ml ch line vdd sg13_hv_pmos w=2u l=0.45u ng=2
xseg 0 ml 0 0 sg13_hv_nmos w=2.11u l=2u ng=2
xdut ml vref ch se match vdd 0 mlsa_20m
.ic v(xdut.qb)={vdd/2}

.control
set num_threads=1

* 14 halvings of +-100 mV leave 12 uV; MATCH high means the line was read as the higher input
let low = -0.1
let high = 0.1
let count = 0
while count lt 14
  let middle = (low + high)/2
  set value = $&middle
  alterparam d = $value
  reset
  tran 10p 5n
  let answer = v(match)[length(v(match)) - 1]
  if answer gt v(vdd)[0]/2
    let high = middle
  else
    let low = middle
  end
  let count = count + 1
end
let offset_mv = (low + high)/2*1000
print offset_mv
.endc

.end
