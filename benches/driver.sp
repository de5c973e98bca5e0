rolid driver bench: clock buffer and two switch drivers on their unary cells, ck load of 42

.param tper=4n
.param tedge=50p
* The first data change comes early, the fast library's clock-to-output of the decoder's
* retiming register, so that the ck pulse's end is judged against it. Every later change
* comes as late as the routed decoder's sel at the library of this vddd (flow bench), the
* same delay that d_cosim gives in the whole-DAC benches, plus the clock cell's delay.
.param tcq=150p
.param tsel={(vddd < 1.14 ? 915p : vddd > 1.26 ? 345p : 555p) + 60p}
.param icell=251u
* other 40 drivers: one switch gate and its gp/gn line each
.param cgate=60f

* supplies, split for measurement
vdd_dut   vdd_dut  0 {vdd}
vddd_dut  vddd_dut 0 {vddd}
vdd_cb    vdd_cb   0 {vdd}
vddd_cb   vddd_cb  0 {vddd}
vdd_aux   vdd_aux  0 {vdd}
vddd_aux  vddd_aux 0 {vddd}
vddd_src  vddd_src 0 {vddd}

* decoder's output stage on vddd: clock buffer and one buffer per data bit
vclk clk0 0 pulse(0 {vddd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
xbclk clk clk0 vddd_src 0 sg13g2_buf_16
* data 0,1,1,0,0,1,0,1 for xda and its complement for xdb: holds after both flips
vda da0 0 pwl(0 0 {1*tper+tcq} 0 {1*tper+tcq+tedge} {vddd}
+ {3*tper+tsel} {vddd} {3*tper+tsel+tedge} 0
+ {5*tper+tsel} 0 {5*tper+tsel+tedge} {vddd}
+ {6*tper+tsel} {vddd} {6*tper+tsel+tedge} 0
+ {7*tper+tsel} 0 {7*tper+tsel+tedge} {vddd})
vdb db0 0 pwl(0 {vddd} {1*tper+tcq} {vddd} {1*tper+tcq+tedge} 0
+ {3*tper+tsel} 0 {3*tper+tsel+tedge} {vddd}
+ {5*tper+tsel} {vddd} {5*tper+tsel+tedge} 0
+ {6*tper+tsel} 0 {6*tper+tsel+tedge} {vddd}
+ {7*tper+tsel} {vddd} {7*tper+tsel+tedge} 0)
xbda da da0 vddd_src 0 sg13g2_buf_4
xbdb db db0 vddd_src 0 sg13g2_buf_4
xbdl dl 0 vddd_src 0 sg13g2_buf_4
* sel lines, as in rolid_top
csa da 0 50f
csb db 0 50f

* clock buffer; ck tree wire as in rolid_top
xcb clk ck vdd_cb vddd_cb 0 rolid_clkbuf
cck ck 0 210f

* drivers under test, and the other 40 drivers' ck inputs
xda da ck gpa gna vdd_dut vddd_dut 0 rolid_driver
xdb db ck gpb gnb vdd_dut vddd_dut 0 rolid_driver
xdl dl ck gpl gnl vdd_aux vddd_aux 0 rolid_driver m=40
cgpl gpl 0 {40*cgate}
cgnl gnl 0 {40*cgate}
* gp/gn lines to the switch pairs, as in rolid_top
cgpa gpa 0 8f
cgna gna 0 8f
cgpb gpb 0 8f
cgnb gnb 0 8f

* unary array: xda on cell 0, xdb on cell 1, seven cells to each output
iref vdd_aux iref 125.5u
xbias iref vbn vbc vdd_aux 0 rolid_bias
xu outp outn gpa gpb vdd_aux vdd_aux vdd_aux vdd_aux vdd_aux vdd_aux vdd_aux 0 0 0 0 0 0 0
+ gna gnb 0 0 0 0 0 0 0 vdd_aux vdd_aux vdd_aux vdd_aux vdd_aux vdd_aux vdd_aux
+ vbn vbc 0 rolid_unary
rlp vdd_aux outp 25
rln vdd_aux outn 25
cpp outp 0 0.5p
cpn outn 0 0.5p

* turn-on level: a test switch sharing an on-switch's tail
xsr vdd_aux vdd_aux sr 0 sg13_hv_nmos w=20u l=0.45u ng=2
isr sr 0 {icell}
xst odt gt sr 0 sg13_hv_nmos w=20u l=0.45u ng=2
vdt odt 0 {vdd}
vgt gt 0 0

* latch states
.ic v(gpa)=0 v(gna)={vdd} v(gpb)={vdd} v(gnb)=0 v(gpl)=0 v(gnl)={vdd}
.nodeset v(gpa)=0 v(gna)={vdd} v(gpb)={vdd} v(gnb)=0 v(gpl)=0 v(gnl)={vdd}
* A start for the .op's Newton iteration: ngspice drops every .nodeset, the latch states
* too, once it falls back to gmin stepping.
.nodeset v(xda.sb)={vdd} v(xda.rb)={vdd} v(xda.ap)={vdd} v(xda.an)=0 v(xda.t)={vdd}
+        v(xda.l)=0 v(xda.lb)={vdd}
.nodeset v(xdb.sb)={vdd} v(xdb.rb)={vdd} v(xdb.ap)=0 v(xdb.an)={vdd} v(xdb.t)={vdd}
+        v(xdb.l)={vdd} v(xdb.lb)=0
.nodeset v(xdl.sb)={vdd} v(xdl.rb)={vdd} v(xdl.ap)={vdd} v(xdl.an)=0 v(xdl.t)={vdd}
+        v(xdl.l)=0 v(xdl.lb)={vdd}
.nodeset v(xda.db)={vddd} v(xdb.db)=0 v(xdl.db)={vddd}
.nodeset v(ck)=0 v(xcb.a)={vdd} v(xcb.b)=0 v(xcb.k)={vdd} v(xcb.ckb0)={vddd} v(xcb.ckd0)=0
.nodeset v(clk)=0 v(da)=0 v(db)={vddd} v(dl)=0
.nodeset v(vbn)=1.1 v(vbc)=1.65 v(iref)=1.65 v(outp)={vdd-0.05} v(outn)={vdd-0.05} v(sr)=1
+        v(xcb.na)={vdd-0.5} v(xcb.pb)={vdd}

.control
option klu
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb) v(clk) v(ck) v(da) v(db)
+ v(gpa) v(gna) v(gpb) v(gnb) v(gpl) v(gnl) v(outp) v(outn) v(sr)
+ v(xda.sb) v(xda.rb) v(xdb.sb) v(xdb.rb)
+ i(vdd_dut) i(vddd_dut) i(vdd_cb) i(vddd_cb) i(vdt)

op
let vdd0 = v(vdd_dut)
let vddd0 = v(vddd_dut)
set vdd0 = $&vdd0
set vddd0 = $&vddd0
wrdata driver_op.txt v(vdd_dut) v(vddd_dut) v(gpa) v(gna) v(gpb) v(gnb) v(gpl) v(gnl)
+ v(ck) v(outp) v(outn) v(sr) v(xda.sb) v(xda.rb) v(xdb.sb) v(xdb.rb)

* each run: the turn-on sweep, then the transient; the corner's own supplies first, then
* each supply at its other extreme (at tt 2.75 V and 1.08 V)
* turn-on: a 20 mV sweep finds where the test switch passes 2.5 uA (1 % of a cell), and the
* 2 mV sweep that is measured spans 0.2 V around it, on the same grid as a whole sweep
dc vgt 0 2.75 20m
let above = abs(i(vdt)) ge 2.5u
let lo = 2m*floor(10*length(above)*(1 - mean(above)) - 50)
let hi = lo + 0.2
dc vgt $&lo $&hi 2m
wrdata driver_ton0.txt i(vdt)
* 50 ps maximum step: every delay within 0.1 ps and every voltage within 0.2 mV of a 20 ps
* step at the five corners, which lay within 0.2 ps and 2 mV of a 5 ps step (ss_hot)
tran 5p 34n 0 50p
wrdata driver_tran0.txt v(clk) v(ck) v(da) v(gpa) v(gna) v(gpb) v(gnb) i(vdd_dut) i(vddd_dut)
+ i(vdd_cb) i(vddd_cb) v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb)

if $vdd0 < 2.6
  alterparam vdd = 2.75
else
  alterparam vdd = 2.25
end
reset
dc vgt 0 2.75 20m
let above = abs(i(vdt)) ge 2.5u
let lo = 2m*floor(10*length(above)*(1 - mean(above)) - 50)
let hi = lo + 0.2
dc vgt $&lo $&hi 2m
wrdata driver_ton1.txt i(vdt)
tran 5p 34n 0 50p
wrdata driver_tran1.txt v(clk) v(ck) v(da) v(gpa) v(gna) v(gpb) v(gnb) i(vdd_dut) i(vddd_dut)
+ i(vdd_cb) i(vddd_cb) v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb)
alterparam vdd = $vdd0

if $vddd0 < 1.14
  alterparam vddd = 1.32
else
  alterparam vddd = 1.08
end
reset
dc vgt 0 2.75 20m
let above = abs(i(vdt)) ge 2.5u
let lo = 2m*floor(10*length(above)*(1 - mean(above)) - 50)
let hi = lo + 0.2
dc vgt $&lo $&hi 2m
wrdata driver_ton2.txt i(vdt)
tran 5p 34n 0 50p
wrdata driver_tran2.txt v(clk) v(ck) v(da) v(gpa) v(gna) v(gpb) v(gnb) i(vdd_dut) i(vddd_dut)
+ i(vdd_cb) i(vddd_cb) v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb)
.endc
.end
