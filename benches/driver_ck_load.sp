driver_ck_load: the charge that one drawn rolid_driver's ck input takes, tt
* Sets the ck load of benches/clkbuf_delay.sp (make driver-ck-load, outside signoff, so the
* models are named here). ck ramps 0 to vdd in 100 ps with d = 1 and a stored 0 (a flip), and
* the charge from the ramp's source over 0.7 ns, divided by vdd, is the input's capacitance.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include build/extracted/rolid_driver.fingers.spice
.temp 27
.param vdd=2.5 vddd=1.2

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vd d 0 {vddd}
vck ck 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0)
xd d ck gp gn vdd vddd 0 rolid_driver
* switch gate and its line
cgp gp 0 60f
cgn gn 0 60f
.ic v(gp)=0 v(gn)={vdd}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
tran 1p 5n 0 5p
let q = -i(vck)
meas tran q_rise integ q from=0.9n to=1.6n
meas tran q_fall integ q from=2.9n to=3.6n
let ck_rise_ff = q_rise / 2.5 * 1e15
let ck_fall_ff = -q_fall / 2.5 * 1e15
print ck_rise_ff ck_fall_ff
.endc
.end
