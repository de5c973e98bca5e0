* driver_load: capacitance that one drawn driver puts on gp and on gn, in both latch states
* Each output is held at its state's level by a source with 1 V ac on one of them, the other
* output and the supplies at ac ground; C = Im(I) / (2 pi f) at 10 and 100 MHz. Four drivers:
* gp high and low, gn high and low. Writes load.txt and load_dc.txt for benches/driver_load.py.

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vck ck 0 0
vhi dhi 0 {vddd}
vlo dlo 0 0

* stored 1 (gp high, gn low), ac on gp, then on gn
vgp1 gp1 0 dc {vdd} ac 1
vgn1 gn1 0 dc 0
x1 dhi ck gp1 gn1 vdd vddd 0 rolid_driver
vgp2 gp2 0 dc {vdd}
vgn2 gn2 0 dc 0 ac 1
x2 dhi ck gp2 gn2 vdd vddd 0 rolid_driver

* stored 0 (gp low, gn high), ac on gp, then on gn
vgp3 gp3 0 dc 0 ac 1
vgn3 gn3 0 dc {vdd}
x3 dlo ck gp3 gn3 vdd vddd 0 rolid_driver
vgp4 gp4 0 dc 0
vgn4 gn4 0 dc {vdd} ac 1
x4 dlo ck gp4 gn4 vdd vddd 0 rolid_driver

.control
save i(vgp1) i(vgn2) i(vgp3) i(vgn4)
op
wrdata load_dc.txt i(vgp1) i(vgn2) i(vgp3) i(vgn4)
ac lin 10 10e6 100e6
let gp_high = -i(vgp1)
let gn_high = -i(vgn4)
let gp_low = -i(vgp3)
let gn_low = -i(vgn2)
wrdata load.txt gp_high gn_high gp_low gn_low
.endc
.end
