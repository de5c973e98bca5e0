* rolid_clkbuf: 1.2 V clock in, a 2.5 V clock pulse out to the 42 drivers' ck inputs
*
* Ports: clk 1.2 V clock (0..vddd); ck 2.5 V clock (0..vdd); vdd 2.5 V, vddd 1.2 V, vss
*
* ck rises on the rising clk (the timed edge, as in the first cut) and falls again on its
* own: a pulse 0.53 ns (sf_cold) to 0.95 ns (ss_hot) wide at 50 % of vdd, below 10 % of
* vdd at least 0.52 ns (ss_hot) before the data changes (tcq after the falling clk; driver
* bench, ck_width_ps and ck_hold_ps). The drivers' set stage is transparent while ck is
* high (rolid_driver's header); the pulse is what makes it edge-triggered, and a pulse
* made here, once, costs no device in the 42 drivers.
*
* Chain of the timed edge: a lv NAND (clk and a delayed inverted clk) and a wide lv
* inverter -> the 200 um level-shift pull-down (node a falls) -> one wide hv inverter on
* the ck net. hv gates are slow (a fan-out-of-4 inverter takes 0.17 to 0.2 ns at tt), so
* the gain is taken on the 1.2 V side, and node a, pulled down directly, is the gate of
* the output stage.
* End of the pulse: the 1.2 V pulse at ckd0 ends first (0.42 ns after clk at ff_hot to
* 0.71 ns at ss_hot), which lets go of a; then the level shifter's node b, which rose
* once a had fallen, makes k = not b fall 0.04 to 0.14 ns later, and k pulls a back up
* through XPK, which turns the output stage over. On the falling clk, b falls (XNB), k
* rises and XPK lets go; a is then held high by the level shifter's own pull-up (XPA,
* XPA2) until the next edge.
* The ck net: 42 driver ck inputs (about 16 fF each) and the balanced tree's wire, about
* 1 pF with this stage's own drains. One buffer, at the tree's root.
* Devices wider than 5 um are split into fingers (ng): the gate resistance of a single
* 160 um finger delayed its turn-on by about 0.15 ns.
* No state: with clk low every node has one DC solution (a = vdd, b = 0, k = vdd, ck = 0;
* ckb0 = vddd, ckp = vddd, ckd0 = 0, cdb = vddd).
*
.subckt rolid_clkbuf clk ck vdd vddd vss

* --- input, 1.2 V (lv) ---
* ckb0 = not clk, plain: drives only XNB and XPB2 (about 70 fF), the untimed b side
XI0P ckb0 clk  vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2
XI0N ckb0 clk  vss  vss  sg13_lv_nmos w=4u l=0.13u
* delay: cdb = not clk, 0.22 ns (tt) to 0.30 ns (ss_hot) after clk, from one slow
* inverter (1u/0.5u at 0.3 um length). It sets the 1.2 V pulse (ckd0 high, until 0.42 to
* 0.71 ns after clk), which must outlast a's fall (a below 10 % of vdd 0.18 to 0.44 ns
* after clk) and end before k falls (below). The first try, three such inverters, made
* it end after k: XPK then fought XNA for about 0.15 ns, which cost 0.25 mW at tt
XC1P cdb  clk  vddd vddd sg13_lv_pmos w=1u l=0.3u
XC1N cdb  clk  vss  vss  sg13_lv_nmos w=0.5u l=0.3u
* ckp = nand(clk, cdb): low from the rising clk until cdb falls. Its pull-down is on the
* timed edge: two 24 um in series act as the 12 um of the first cut's single inverter
XI1P ckp  clk  vddd vddd sg13_lv_pmos w=24u l=0.13u ng=5
XI1Q ckp  cdb  vddd vddd sg13_lv_pmos w=24u l=0.13u ng=5
XI1N ckp  clk  n1   vss  sg13_lv_nmos w=24u l=0.13u ng=5
XI1M n1   cdb  vss  vss  sg13_lv_nmos w=24u l=0.13u ng=5
* ckd0 = not ckp drives the 200 um pull-down and its series PMOS (about 0.5 pF); its rise
* is the timed edge, so the PMOS is the wide side; its fall ends the 1.2 V pulse, and
* 30 um (the first cut's 15 um served an untimed edge) bring it down before k falls
XI2P ckd0 ckp  vddd vddd sg13_lv_pmos w=60u l=0.13u ng=12
XI2N ckd0 ckp  vss  vss  sg13_lv_nmos w=30u l=0.13u ng=6

* --- level shifter (hv): a falls as the pulse starts, b falls as clk falls ---
* XNA pulls node a (the output stage's gate and drains, about 0.4 pF) down with only
* vddd of gate drive (1.08 V at the slow corners): with 200 um, a is at 50 % 0.16 ns (tt)
* to 0.28 ns (ss_hot) after clk
XNA  a  ckd0 vss vss sg13_hv_nmos w=200u l=0.45u ng=40
* XNB only pulls b (the gates of XPA and of the k inverter, about 100 fF) down on the
* falling clk
XNB  b  ckb0 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
* a's pull-up: the cross-coupled PMOS in series with a PMOS whose gate is the same 1.2 V
* signal as the opposite pull-down; with that signal high the series PMOS sees only
* vdd - vddd of gate drive, which eases the fight on the timed edge. It holds a high
* between the pulses (k is high then)
XPA  a  b    pa  vdd sg13_hv_pmos w=40u l=0.4u ng=8
XPA2 pa ckd0 vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8
* b's pull-up: b rises once a is low and times the end of the pulse; 12 um bring b from
* 10 to 90 % in 0.26 ns at tt (0.36 ns at ss_hot)
XPB  b  a    pb  vdd sg13_hv_pmos w=12u l=0.4u ng=3
XPB2 pb ckb0 vdd vdd sg13_hv_pmos w=12u l=0.4u ng=3

* --- end of the pulse: k = not b pulls a back up ---
* the k inverter drives XPK's gate (about 80 fF); 6u/3u: k at 50 % 0.14 ns (tt) to
* 0.21 ns (ss_hot) after b
XKP  k  b    vdd vdd sg13_hv_pmos w=6u l=0.4u ng=2
XKN  k  b    vss vss sg13_hv_nmos w=3u l=0.45u
* XPK raises a (about 0.4 pF) from 10 to 90 % in 0.23 ns at tt (0.32 ns at ss_hot); k
* falls only after ckd0 has, so XPK and XNA do not fight
XPK  a  k    vdd vdd sg13_hv_pmos w=40u l=0.4u ng=8

* --- output stage: ck = not a ---
* PMOS: the timed rising edge (10 to 90 % in 0.22 ns at tt, 0.33 ns at ss_hot, into the
* ck net and the pulse stage's extra load on a)
XB3P ck a  vdd vdd sg13_hv_pmos w=120u l=0.4u ng=24
* NMOS: ends the pulse; 30 um bring ck from 90 to 10 % in 0.25 ns at tt (0.35 ns at
* ss_hot), which keeps the pulse's end well clear of the data change; wider loads a and
* slows the timed edge
XB3N ck a  vss vss sg13_hv_nmos w=30u l=0.45u ng=6
.ends rolid_clkbuf
