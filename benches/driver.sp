rolid driver bench: clock buffer, two switch drivers with switch-pair replicas, ck load of 42
*
* What it shows (architecture, Benches "driver"; design review DR9):
*  - rolid_clkbuf drives the ck net of all 42 drivers: two drivers under test (xda, xdb),
*    one instance with m=40 standing for the other 40 (the same ck-input devices, so the
*    same charge per edge; one shared mismatch draw is irrelevant for a load), and the
*    tree wire, lumped as cckw per driver. ck is a pulse of about 0.5 to 1 ns that starts
*    at the rising clk (rolid_clkbuf's header).
*  - xda takes 0 -> 1 while xdb takes 1 -> 0 on the same edge, then the reverse, every
*    clock (both data edges, both directions, toggling every clock for the power figure).
*  - Each driver drives a replica of its switch pair: two hv NMOS switches (W = wsw,
*    L = lsw) plus cwire on each gate, common source ("tail") fed by 16 I_u (251 uA) with
*    ctail, drains to 25 ohm loads to vdd with 0.5 pF.
*  - The transient (10.5 clocks) is repeated with vddd at its other extreme(s), 1.08 V or
*    1.32 V (both, besides 1.2 V, at tt), by alterparam + reset + tran; benches/driver.py
*    measures every run and prints the worst of all.
*  - The first clock edge takes the data already stored: the gates must not move
*    (hold_glitch_v). After each falling clk the data changes while the gates hold the old
*    state until the next rising clk: they must not move then either (pending_glitch_v),
*    and the ck pulse must be over before the data changes (ck_hold_ps).
*  - The driver's state is its output pair gp/gn (rolid_driver's header): .ic sets it for
*    each transient, .nodeset sets it and the nodes that follow from it for the plain .op;
*    the post script checks that the operating point and each transient's start have the
*    gates, and the operating point the set inputs sb/rb, at the rail they were set to
*    (op_clean), i.e. no mid-rail latch.
*  - The switch's turn-on level (1 % of the cell current, source at the tail's static
*    level) comes from a .dc sweep of one more replica switch.
* Supplies are split only for measurement: the drivers under test (vdd_dut, vddd_dut),
* the clock buffer (vdd_cb, vddd_cb), and everything else (vdd_aux, vddd_aux).

* ---- parameters (the array helper may change the switch; keep them here) ----
.param wsw=20u lsw=0.45u      $ one unary switch: sg13_hv_nmos W/L
.param ngsw=4                 $ its fingers (5 um each; one 20 um finger adds gate RC)
.param cwire=10f              $ wire on each gate line, driver to switch
.param itail=251u             $ 16 I_u, one unary cell
.param ctail=60f              $ cascode drain junction, its Cgd and wiring at the tail
.param cckw=5f                $ ck tree wire per driver: about 1 mm of tree at 0.2 fF/um over 42
.param tper=4n                $ 250 MS/s
.param tedge=50p              $ clk and d edges (0-100 %)
.param tcq=100p               $ d changes this long after the falling clk (decoder's retime flop)

* ---- supplies ----
vdd_dut   vdd_dut  0 {vdd}
vddd_dut  vddd_dut 0 {vddd}
vdd_cb    vdd_cb   0 {vdd}
vddd_cb   vddd_cb  0 {vddd}
vdd_aux   vdd_aux  0 {vdd}
vddd_aux  vddd_aux 0 {vddd}

* ---- stimulus: clk rises at 2 ns + k tper; d changes tcq after each falling clk ----
vclk clk 0 pulse(0 {vddd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
* xda: d = 0 until the first fall, then toggles every clock; xdb is its complement
vda da 0 pulse(0 {vddd} {tper+tcq} {tedge} {tedge} {tper-tedge} {2*tper})
vdb db 0 pulse({vddd} 0 {tper+tcq} {tedge} {tedge} {tper-tedge} {2*tper})
vdl dl 0 0

* ---- clock buffer and the ck net ----
xcb clk ck vdd_cb vddd_cb 0 rolid_clkbuf
cck ck 0 {42*cckw}

* ---- drivers under test ----
xda da ck gpa gna vdd_dut vddd_dut 0 rolid_driver
xdb db ck gpb gnb vdd_dut vddd_dut 0 rolid_driver
* the other 40 drivers' ck inputs; their outputs hold (d static) and carry their wire
xdl dl ck gpl gnl vdd_aux vddd_aux 0 rolid_driver m=40
cgpl gpl 0 {40*cwire}
cgnl gnl 0 {40*cwire}

* ---- switch-pair replicas (body at vss, as in the array) ----
cgpa gpa 0 {cwire}
cgna gna 0 {cwire}
xspa opa gpa taila 0 sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
xsna ona gna taila 0 sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
ita taila 0 {itail}
cta taila 0 {ctail}
rlpa vdd_aux opa 25
rlna vdd_aux ona 25
clpa opa 0 0.5p
clna ona 0 0.5p

cgpb gpb 0 {cwire}
cgnb gnb 0 {cwire}
xspb opb gpb tailb 0 sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
xsnb onb gnb tailb 0 sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
itb tailb 0 {itail}
ctb tailb 0 {ctail}
rlpb vdd_aux opb 25
rlnb vdd_aux onb 25
clpb opb 0 0.5p
clnb onb 0 0.5p

* ---- turn-on test switch: the replica switch alone, source held at the static tail ----
* (vts is set to the tail's operating point below; vgt is swept)
xst odt gt st 0 sg13_hv_nmos w={wsw} l={lsw} ng={ngsw}
vdt odt 0 {vdd}
vgt gt 0 0
vts st 0 0

* ---- states (rolid_driver's header): xda stores 0 (d = 0), xdb stores 1 (d = 1), the
* loads store 0 (d = 0). .ic sets the transient's initial point (the state only, as the
* whole-DAC vectors do), .nodeset the .op ----
.ic v(gpa)=0 v(gna)={vdd} v(gpb)={vdd} v(gnb)=0 v(gpl)=0 v(gnl)={vdd}
.nodeset v(gpa)=0 v(gna)={vdd} v(gpb)={vdd} v(gnb)=0 v(gpl)=0 v(gnl)={vdd}
* the nodes that follow from the state and d (rolid_driver's header): not state, a start
* for Newton, so that the .op converges directly (ngspice otherwise falls back to gmin
* stepping, which drops every .nodeset)
.nodeset v(xda.sb)={vdd} v(xda.rb)={vdd} v(xda.ap)={vdd} v(xda.an)=0 v(xda.t)={vdd}
+        v(xda.l)=0 v(xda.lb)={vdd} v(xda.db)={vddd}
.nodeset v(xdb.sb)={vdd} v(xdb.rb)={vdd} v(xdb.ap)=0 v(xdb.an)={vdd} v(xdb.t)={vdd}
+        v(xdb.l)={vdd} v(xdb.lb)=0 v(xdb.db)=0
.nodeset v(xdl.sb)={vdd} v(xdl.rb)={vdd} v(xdl.ap)={vdd} v(xdl.an)=0 v(xdl.t)={vdd}
+        v(xdl.l)=0 v(xdl.lb)={vdd} v(xdl.db)={vddd}
* clock buffer with clk low (rolid_clkbuf's header)
.nodeset v(ck)=0 v(xcb.a)={vdd} v(xcb.b)=0 v(xcb.k)={vdd} v(xcb.ckb0)={vddd}
+        v(xcb.ckp)={vddd} v(xcb.ckd0)=0 v(xcb.cdb)={vddd}
.nodeset v(taila)={vdd/2} v(tailb)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* 1) operating point (clk low, states from .nodeset): the gates and set inputs must sit at a rail
op
let vsup = v(vdd_dut)
let vddd0 = v(vddd_dut)
set vddd0 = $&vddd0
let tail0 = v(taila)
wrdata driver_op.txt v(vdd_dut) v(vddd_dut) v(gpa) v(gna) v(gpb) v(gnb) v(gpl) v(gnl) v(ck) v(taila) v(tailb) v(opa) v(ona)
+ v(xda.sb) v(xda.rb) v(xdb.sb) v(xdb.rb)
* 2) turn-on level of one switch: source at the static tail, drain at vdd, gate swept
alter vts dc = $&tail0
dc vgt 0 $&vsup 2m
wrdata driver_ton.txt i(vdt)
* 3) transient at the corner's vddd
tran 5p 42n
wrdata driver_tran0.txt v(clk) v(ck) v(da) v(gpa) v(gna) v(gpb) v(gnb) v(taila) v(tailb) i(vdd_dut) i(vddd_dut) i(vdd_cb) i(vddd_cb) v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb)
* 4) the same with vddd at its other extreme(s): 1.08 V <-> 1.32 V; nominal 1.2 V runs both
if $vddd0 < 1.14
  alterparam vddd = 1.32
  reset
  tran 5p 42n
  wrdata driver_tran1.txt v(clk) v(ck) v(da) v(gpa) v(gna) v(gpb) v(gnb) v(taila) v(tailb) i(vdd_dut) i(vddd_dut) i(vdd_cb) i(vddd_cb) v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb)
end
if $vddd0 > 1.26
  alterparam vddd = 1.08
  reset
  tran 5p 42n
  wrdata driver_tran1.txt v(clk) v(ck) v(da) v(gpa) v(gna) v(gpb) v(gnb) v(taila) v(tailb) i(vdd_dut) i(vddd_dut) i(vdd_cb) i(vddd_cb) v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb)
end
if $vddd0 >= 1.14
  if $vddd0 <= 1.26
    alterparam vddd = 1.08
    reset
    tran 5p 42n
    wrdata driver_tran1.txt v(clk) v(ck) v(da) v(gpa) v(gna) v(gpb) v(gnb) v(taila) v(tailb) i(vdd_dut) i(vddd_dut) i(vdd_cb) i(vddd_cb) v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb)
    alterparam vddd = 1.32
    reset
    tran 5p 42n
    wrdata driver_tran2.txt v(clk) v(ck) v(da) v(gpa) v(gna) v(gpb) v(gnb) v(taila) v(tailb) i(vdd_dut) i(vddd_dut) i(vdd_cb) i(vddd_cb) v(vdd_dut) v(vddd_dut) v(vdd_cb) v(vddd_cb)
  end
end
.endc
.end
