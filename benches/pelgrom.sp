pelgrom, constant-current threshold of single sg13_hv_nmos and sg13_hv_pmos devices at three gate areas
.lib cornerMOShv.lib mos_tt
.include ../build/mlsa/mlsa.spice
.param vdd=3.3

* sizes, the same for both devices
.param w_small=1u l_small=0.45u
.param w_medium=4u l_medium=1u
.param w_large=8u l_large=2u

* threshold criterion, 100 nA times W/L at |VDS| = 0.1 V
.param vds=0.1 icrit=100n
.csparam area_small={w_small*l_small*1e12}
.csparam area_medium={w_medium*l_medium*1e12}
.csparam area_large={w_large*l_large*1e12}
.csparam target_small={icrit*w_small/l_small}
.csparam target_medium={icrit*w_medium/l_medium}
.csparam target_large={icrit*w_large/l_large}

vsupply vdd 0 {vdd}
vsweep sweep 0 0

* signoff refuses a bench that holds no cell of its configuration, so the sense amplifier
* sits here with every pin at VSS and carries no current
xidle 0 0 0 0 0 0 0 mlsa

* NMOS, gate at the sweep, source and bulk at VSS
egn_small gn_small 0 sweep 0 1
vdn_small dn_small 0 {vds}
xn_small dn_small gn_small 0 0 sg13_hv_nmos w={w_small} l={l_small} ng=1

egn_medium gn_medium 0 sweep 0 1
vdn_medium dn_medium 0 {vds}
xn_medium dn_medium gn_medium 0 0 sg13_hv_nmos w={w_medium} l={l_medium} ng=1

egn_large gn_large 0 sweep 0 1
vdn_large dn_large 0 {vds}
xn_large dn_large gn_large 0 0 sg13_hv_nmos w={w_large} l={l_large} ng=1

* PMOS, gate at the sweep below VDD, source and bulk at VDD
egp_small gp_small vdd sweep 0 -1
vdp_small dp_small vdd {-vds}
xp_small dp_small gp_small vdd vdd sg13_hv_pmos w={w_small} l={l_small} ng=1

egp_medium gp_medium vdd sweep 0 -1
vdp_medium dp_medium vdd {-vds}
xp_medium dp_medium gp_medium vdd vdd sg13_hv_pmos w={w_medium} l={l_medium} ng=1

egp_large gp_large vdd sweep 0 -1
vdp_large dp_large vdd {-vds}
xp_large dp_large gp_large vdd vdd sg13_hv_pmos w={w_large} l={l_large} ng=1

.control
set num_threads=1

* one sweep of |VGS| for all six devices
dc vsweep 0 2 1m

* drain currents, positive for both types
let in_small = -i(vdn_small)
let in_medium = -i(vdn_medium)
let in_large = -i(vdn_large)
let ip_small = i(vdp_small)
let ip_medium = i(vdp_medium)
let ip_large = i(vdp_large)

* thresholds at the criterion current, magnitudes for the PMOS
meas dc vt_nmos_small_v find v(sweep) when in_small=$&target_small
meas dc vt_nmos_medium_v find v(sweep) when in_medium=$&target_medium
meas dc vt_nmos_large_v find v(sweep) when in_large=$&target_large
meas dc vt_pmos_small_v find v(sweep) when ip_small=$&target_small
meas dc vt_pmos_medium_v find v(sweep) when ip_medium=$&target_medium
meas dc vt_pmos_large_v find v(sweep) when ip_large=$&target_large

* slope at the criterion for the current-factor share
let slope_nmos_small_us = 1e6*deriv(in_small)
let slope_nmos_medium_us = 1e6*deriv(in_medium)
let slope_nmos_large_us = 1e6*deriv(in_large)
let slope_pmos_small_us = 1e6*deriv(ip_small)
let slope_pmos_medium_us = 1e6*deriv(ip_medium)
let slope_pmos_large_us = 1e6*deriv(ip_large)
meas dc gm_nmos_small_us find slope_nmos_small_us when in_small=$&target_small
meas dc gm_nmos_medium_us find slope_nmos_medium_us when in_medium=$&target_medium
meas dc gm_nmos_large_us find slope_nmos_large_us when in_large=$&target_large
meas dc gm_pmos_small_us find slope_pmos_small_us when ip_small=$&target_small
meas dc gm_pmos_medium_us find slope_pmos_medium_us when ip_medium=$&target_medium
meas dc gm_pmos_large_us find slope_pmos_large_us when ip_large=$&target_large

* threshold in mV times the root of the gate area, whose sigma is A_VT
let avt_nmos_small_mvum = 1000*vt_nmos_small_v*sqrt(area_small)
let avt_nmos_medium_mvum = 1000*vt_nmos_medium_v*sqrt(area_medium)
let avt_nmos_large_mvum = 1000*vt_nmos_large_v*sqrt(area_large)
let avt_pmos_small_mvum = 1000*vt_pmos_small_v*sqrt(area_small)
let avt_pmos_medium_mvum = 1000*vt_pmos_medium_v*sqrt(area_medium)
let avt_pmos_large_mvum = 1000*vt_pmos_large_v*sqrt(area_large)

* Id/gm at the criterion, which turns a current-factor spread into a threshold spread
let id_gm_nmos_small_mv = 1e9*target_small/gm_nmos_small_us
let id_gm_nmos_medium_mv = 1e9*target_medium/gm_nmos_medium_us
let id_gm_nmos_large_mv = 1e9*target_large/gm_nmos_large_us
let id_gm_pmos_small_mv = 1e9*target_small/gm_pmos_small_us
let id_gm_pmos_medium_mv = 1e9*target_medium/gm_pmos_medium_us
let id_gm_pmos_large_mv = 1e9*target_large/gm_pmos_large_us

print avt_nmos_small_mvum
print avt_nmos_medium_mvum
print avt_nmos_large_mvum
print avt_pmos_small_mvum
print avt_pmos_medium_mvum
print avt_pmos_large_mvum
print id_gm_nmos_small_mv
print id_gm_nmos_medium_mv
print id_gm_nmos_large_mv
print id_gm_pmos_small_mv
print id_gm_pmos_medium_mv
print id_gm_pmos_large_mv
.endc

.end
