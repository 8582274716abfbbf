mlsa_sensitivity, input-referred offset of the extracted sense amplifier for a small change of one device of each matched pair
.lib cornerMOShv.lib mos_tt
.include ../build/mlsa/mlsa.spice
.param vdd=3.3

* Written by benches/sensitivity_deck.py from the extracted default build; its device names are the
* extracted fingers of the line side of the input pair, the latch NMOS and the latch PMOS.
.param step={vdd/33} middle={vdd-step/2} d=0
vsupply vdd 0 {vdd}
vvref vref 0 {middle-d/2}
vline line 0 {middle+d/2}
vch ch 0 pwl(0 0 1n 0 1.05n {vdd})
vse se 0 pwl(0 0 1.5n 0 1.55n {vdd})
xpre ml ch line vdd sg13_hv_pmos w=2u l=0.45u ng=2
xseg 0 ml 0 0 sg13_hv_nmos w=2.11u l=2u ng=2
xdut ml vref ch se match vdd 0 mlsa
.ic v(xdut.qb)={vdd/2}

.control
set num_threads=1

* sizes of the altered fingers, printed so that a stale deck shows
let pair_l_0 = @n.xdut.x19.nsg13_hv_nmos[l]
let pair_w_0 = @n.xdut.x19.nsg13_hv_nmos[w]
let pair_l_1 = @n.xdut.x38.nsg13_hv_nmos[l]
let pair_w_1 = @n.xdut.x38.nsg13_hv_nmos[w]
let pair_l_2 = @n.xdut.x41.nsg13_hv_nmos[l]
let pair_w_2 = @n.xdut.x41.nsg13_hv_nmos[w]
let pair_l_3 = @n.xdut.x52.nsg13_hv_nmos[l]
let pair_w_3 = @n.xdut.x52.nsg13_hv_nmos[w]
let latch_l_0 = @n.xdut.x27.nsg13_hv_nmos[l]
let latch_w_0 = @n.xdut.x27.nsg13_hv_nmos[w]
let latch_l_1 = @n.xdut.x44.nsg13_hv_nmos[l]
let latch_w_1 = @n.xdut.x44.nsg13_hv_nmos[w]
let latch_l_2 = @n.xdut.x45.nsg13_hv_nmos[l]
let latch_w_2 = @n.xdut.x45.nsg13_hv_nmos[w]
let latch_l_3 = @n.xdut.x55.nsg13_hv_nmos[l]
let latch_w_3 = @n.xdut.x55.nsg13_hv_nmos[w]
let latchp_l_0 = @n.xdut.x32.nsg13_hv_pmos[l]
let latchp_w_0 = @n.xdut.x32.nsg13_hv_pmos[w]
let latchp_l_1 = @n.xdut.x35.nsg13_hv_pmos[l]
let latchp_w_1 = @n.xdut.x35.nsg13_hv_pmos[w]

* case 0 is the comparator as drawn; each other case moves every finger of one device
let cases = 13
let offsets = vector(cases)
let case = 0
while case lt cases
  let low = -0.1
  let high = 0.1
  let count = 0
  while count lt 14
    let middle = (low + high)/2
    set value = $&middle
    alterparam d = $value
    reset
    if case eq 1
      alter @n.xdut.x19.nsg13_hv_nmos[delvto] = 0.01
      alter @n.xdut.x38.nsg13_hv_nmos[delvto] = 0.01
      alter @n.xdut.x41.nsg13_hv_nmos[delvto] = 0.01
      alter @n.xdut.x52.nsg13_hv_nmos[delvto] = 0.01
    end
    if case eq 2
      alter @n.xdut.x19.nsg13_hv_nmos[factuo] = 1.01
      alter @n.xdut.x38.nsg13_hv_nmos[factuo] = 1.01
      alter @n.xdut.x41.nsg13_hv_nmos[factuo] = 1.01
      alter @n.xdut.x52.nsg13_hv_nmos[factuo] = 1.01
    end
    if case eq 3
      alter @n.xdut.x19.nsg13_hv_nmos[l] = pair_l_0*0.99
      alter @n.xdut.x38.nsg13_hv_nmos[l] = pair_l_1*0.99
      alter @n.xdut.x41.nsg13_hv_nmos[l] = pair_l_2*0.99
      alter @n.xdut.x52.nsg13_hv_nmos[l] = pair_l_3*0.99
    end
    if case eq 4
      alter @n.xdut.x19.nsg13_hv_nmos[w] = pair_w_0*1.01
      alter @n.xdut.x38.nsg13_hv_nmos[w] = pair_w_1*1.01
      alter @n.xdut.x41.nsg13_hv_nmos[w] = pair_w_2*1.01
      alter @n.xdut.x52.nsg13_hv_nmos[w] = pair_w_3*1.01
    end
    if case eq 5
      alter @n.xdut.x27.nsg13_hv_nmos[delvto] = 0.01
      alter @n.xdut.x44.nsg13_hv_nmos[delvto] = 0.01
      alter @n.xdut.x45.nsg13_hv_nmos[delvto] = 0.01
      alter @n.xdut.x55.nsg13_hv_nmos[delvto] = 0.01
    end
    if case eq 6
      alter @n.xdut.x27.nsg13_hv_nmos[factuo] = 1.01
      alter @n.xdut.x44.nsg13_hv_nmos[factuo] = 1.01
      alter @n.xdut.x45.nsg13_hv_nmos[factuo] = 1.01
      alter @n.xdut.x55.nsg13_hv_nmos[factuo] = 1.01
    end
    if case eq 7
      alter @n.xdut.x27.nsg13_hv_nmos[l] = latch_l_0*0.99
      alter @n.xdut.x44.nsg13_hv_nmos[l] = latch_l_1*0.99
      alter @n.xdut.x45.nsg13_hv_nmos[l] = latch_l_2*0.99
      alter @n.xdut.x55.nsg13_hv_nmos[l] = latch_l_3*0.99
    end
    if case eq 8
      alter @n.xdut.x27.nsg13_hv_nmos[w] = latch_w_0*1.01
      alter @n.xdut.x44.nsg13_hv_nmos[w] = latch_w_1*1.01
      alter @n.xdut.x45.nsg13_hv_nmos[w] = latch_w_2*1.01
      alter @n.xdut.x55.nsg13_hv_nmos[w] = latch_w_3*1.01
    end
    if case eq 9
      alter @n.xdut.x32.nsg13_hv_pmos[delvto] = 0.01
      alter @n.xdut.x35.nsg13_hv_pmos[delvto] = 0.01
    end
    if case eq 10
      alter @n.xdut.x32.nsg13_hv_pmos[factuo] = 1.01
      alter @n.xdut.x35.nsg13_hv_pmos[factuo] = 1.01
    end
    if case eq 11
      alter @n.xdut.x32.nsg13_hv_pmos[l] = latchp_l_0*0.99
      alter @n.xdut.x35.nsg13_hv_pmos[l] = latchp_l_1*0.99
    end
    if case eq 12
      alter @n.xdut.x32.nsg13_hv_pmos[w] = latchp_w_0*1.01
      alter @n.xdut.x35.nsg13_hv_pmos[w] = latchp_w_1*1.01
    end
    tran 10p 5n
    let answer = v(match)[length(v(match)) - 1]
    if answer gt v(vdd)[0]/2
      let high = middle
    else
      let low = middle
    end
    let count = count + 1
  end
  let offsets[case] = (low + high)/2*1000
  let case = case + 1
end

* offset moved per mV of threshold, and per % more current factor, length and width
let pair_threshold = (offsets[1] - offsets[0])/10
let pair_factor = (offsets[2] - offsets[0])/1
let pair_length = (offsets[3] - offsets[0])/-1
let pair_width = (offsets[4] - offsets[0])/1
let latch_threshold = (offsets[5] - offsets[0])/10
let latch_factor = (offsets[6] - offsets[0])/1
let latch_length = (offsets[7] - offsets[0])/-1
let latch_width = (offsets[8] - offsets[0])/1
let latchp_threshold = (offsets[9] - offsets[0])/10
let latchp_factor = (offsets[10] - offsets[0])/1
let latchp_length = (offsets[11] - offsets[0])/-1
let latchp_width = (offsets[12] - offsets[0])/1
let pair_finger_l_um = pair_l_0*1e6
let pair_finger_w_um = pair_w_0*1e6
let latch_finger_l_um = latch_l_0*1e6
let latch_finger_w_um = latch_w_0*1e6
let latchp_finger_l_um = latchp_l_0*1e6
let latchp_finger_w_um = latchp_w_0*1e6
let base_offset_mv = offsets[0]
print base_offset_mv pair_threshold pair_factor pair_length pair_width latch_threshold latch_factor latch_length latch_width latchp_threshold latchp_factor latchp_length latchp_width
print pair_finger_l_um pair_finger_w_um latch_finger_l_um latch_finger_w_um latchp_finger_l_um latchp_finger_w_um
.endc

.end
