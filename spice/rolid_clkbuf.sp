* rolid_clkbuf: 1.2 V clock in, 2.5 V clock out to the 42 drivers' ck inputs
*
* Ports: clk 1.2 V clock (0..vddd); ck 2.5 V clock (0..vdd); vdd 2.5 V, vddd 1.2 V, vss
*
* Chain: two lv inverters (vddd) -> cross-coupled level shifter (hv; a, b) -> one wide hv
* inverter on the ck net. hv gates are slow (a fan-out-of-4 inverter takes 0.17 to 0.2 ns
* at tt), so the cheap gain is taken on the 1.2 V side: the second lv inverter drives a
* 200 um level-shift pull-down, and node a, pulled down by it, is directly the gate of
* the output stage. The timed (rising) ck edge is: clk, two lv inverters, a falls, ck rises.
* The falling ck edge follows the slower rise of a; it only starts the drivers' precharge,
* which has the rest of the low half period.
* The ck net: 42 driver ck inputs (about 17 fF each) and the balanced tree's wire, in all
* about 1 pF with this stage's own drains. One buffer, at the tree's root.
* Devices wider than 5 um are split into fingers (ng): the gate resistance of a single
* 160 um finger delayed its turn-on by about 0.15 ns.
* No state: every node has one DC solution for a given clk.
*
.subckt rolid_clkbuf clk ck vdd vddd vss

* --- input, 1.2 V (lv) ---
* first inverter: 24u/12u (about 65 fF on clk) drives the second inverter and the b
* side; 16u/8u was about 20 ps slower from clk to ck at ss_hot
XI1P ckb0 clk  vddd vddd sg13_lv_pmos w=24u l=0.13u ng=4
XI1N ckb0 clk  vss  vss  sg13_lv_nmos w=12u l=0.13u ng=2
* second inverter drives the 200 um pull-down and its series PMOS (about 0.5 pF); its
* rise is the timed edge, so the PMOS is the wide side
XI2P ckd0 ckb0 vddd vddd sg13_lv_pmos w=60u l=0.13u ng=12
XI2N ckd0 ckb0 vss  vss  sg13_lv_nmos w=15u l=0.13u ng=3

* --- level shifter (hv): a falls as clk rises, b falls as clk falls ---
* XNA pulls node a (the output stage's gate and drains, about 0.4 pF) down with only
* vddd of gate drive (1.08 V at the slow corners): 200 um take about 0.17 ns at ss_hot
XNA  a  ckd0 vss vss sg13_hv_nmos w=200u l=0.45u ng=40
* XNB only pulls b (XPA's gate, about 70 fF) down for the untimed edge
XNB  b  ckb0 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
* pull-ups: the cross-coupled PMOS in series with a PMOS whose gate is the same 1.2 V
* signal as the opposite pull-down. With that signal high the series PMOS sees only
* vdd - vddd of gate drive (at sf_cold 1.67 V: about 30 % of its full current), which
* eases the fight on the falling side; with it low it is fully on for the rise.
* a's pull-up: 40 um pairs raise a from 10 to 90 % in about 0.4 ns at ss_cold (the
* untimed edge); wider ones fight XNA harder at sf_cold and slow the timed edge
XPA  a  b    pa  vdd sg13_hv_pmos w=40u l=0.4u ng=8
XPA2 pa ckd0 vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8
* b's pull-up: b only drives XPA's gate
XPB  b  a    pb  vdd sg13_hv_pmos w=4u l=0.4u
XPB2 pb ckb0 vdd vdd sg13_hv_pmos w=4u l=0.4u

* --- output stage: ck = not a ---
* PMOS: the timed rising edge (10 to 90 % in about 0.17 ns at tt, 0.26 ns at ss_hot).
* 120 um: 160 um gain only about 8 ps from clk at ss_hot and, loading a more, delay the
* falling edge, which shortens the drivers' precharge time
XB3P ck a  vdd vdd sg13_hv_pmos w=120u l=0.4u ng=24
* NMOS: only resets ck within the low half period; narrow to load a less
XB3N ck a  vss vss sg13_hv_nmos w=16u l=0.45u ng=4
.ends rolid_clkbuf
