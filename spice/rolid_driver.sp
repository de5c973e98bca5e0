* rolid_driver: latched switch driver with a built-in 1.2 V -> 2.5 V level shift
*
* Ports: d    data, 1.2 V logic (0..vddd); changes after the falling clk
*        ck   2.5 V clock from rolid_clkbuf; the driver takes d on its rising edge
*        gp   gate of the switch whose drain is outp: vdd for a stored 1, vss for a 0
*        gn   gate of the switch whose drain is outn: vss for a stored 1, vdd for a 0
*        vdd  2.5 V, vddd 1.2 V, vss ground
*
* Chain: lv input buffer (vddd) -> static level shifter (hv; l, lb) -> sense-amplifier
* flip-flop front end (hv StrongARM: sb, rb precharged to vdd while ck is low; on the
* rising ck the side whose input is high falls) -> cross-coupled NAND latch, whose two
* outputs are the switch gates. The level shifter sits on the data path: it has from the
* data change (after the falling clk) to the rising ck, about 2.3 ns, to settle, so the ck-to-gate path
* is only the StrongARM and one NAND.
*
* Crossing HIGH (design review DR9): gp = NAND(sb, gn), gn = NAND(rb, gp). The output that
* rises is pulled up at once by a wide PMOS from sb or rb. The output that falls must wait
* for the rising one to turn its 1 um feedback PMOS off, and then falls through a narrow
* stack of two 1 um NMOS. So during every transition both gates stay above the switches'
* turn-on level, and one switch of the pair always conducts.
*
* Static levels are exactly the rails: every node is driven by complementary devices.
*
* Every device is hv (sg13_hv, on vdd) except the input buffer (sg13_lv on vddd), which is
* the only part with 1.32 V or less across it. Devices wider than 5 um are split into
* fingers (ng) of at most 5 um, since a long finger's gate resistance delays its turn-on.
*
* State, to set before any operating point:
*   The stored bit lives on the output latch, whose nodes are the ports gp and gn:
*     stored 1:  gp = vdd, gn = 0          stored 0:  gp = 0, gn = vdd
*   A parent sets them on the nets it connects (for xda3 in rolid_top, v(gap3), v(gan3)).
*   With ck low the other nodes have one solution each, but give them too, so that the
*   Newton iteration converges at once (ngspice drops .nodeset values once it falls back
*   to gmin stepping, and the latch then lands in either state):
*     sb = vdd, rb = vdd (precharged);  d = 1: l = vdd, lb = 0;  d = 0: l = 0, lb = vdd
*   ngspice honours .ic only in a transient's initial point; for .op and .noise write
*   the same values as .nodeset. Example for a stored 1 with d = 1, instance xdut.xda3:
*     .nodeset v(xdut.gap3)={vdd} v(xdut.gan3)=0 v(xdut.xda3.sb)={vdd}
*     +        v(xdut.xda3.rb)={vdd} v(xdut.xda3.l)={vdd} v(xdut.xda3.lb)=0
*
.subckt rolid_driver d ck gp gn vdd vddd vss

* --- input buffer, 1.2 V (lv): two inverters give both polarities with equal edges ---
* a small load on the decoder's flop (about 6 fF); 2u/1u drive the level shifter's 8 um
* hv gate and 2 um series PMOS gate (about 20 fF)
XI1P db d   vddd vddd sg13_lv_pmos w=2u l=0.13u
XI1N db d   vss  vss  sg13_lv_nmos w=1u l=0.13u
XI2P dd db  vddd vddd sg13_lv_pmos w=2u l=0.13u
XI2N dd db  vss  vss  sg13_lv_nmos w=1u l=0.13u

* --- level shifter, 2.5 V (hv): lb falls when d = 1, l falls when d = 0 ---
* pull-downs: gate at only 1.08 V at sf_cold (slow n, -40 C) against fast PMOS at 2.75 V.
* Near 2.5 um the shifter no longer flips within the half period at sf_cold; 8 um gives
* about 3x margin and falls to 50 % in about 0.35 ns there
XLA  lb dd vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XLB  l  db vss vss sg13_hv_nmos w=8u l=0.45u ng=2
* pull-ups: cross-coupled PMOS in series with a PMOS on the same 1.2 V input as the
* opposite pull-down. While that input is high the series PMOS has only vdd - vddd of
* gate drive, which eases the fight; once it is low the rise is fast. 2 um each brings
* the rising node to 90 % in about 1.3 ns at ss_hot, inside the about 2.3 ns from the data
* change to the rising ck
XLPA lb l  la  vdd sg13_hv_pmos w=2u l=0.4u
XLPA2 la dd vdd vdd sg13_hv_pmos w=2u l=0.4u
XLPB l  lb lq  vdd sg13_hv_pmos w=2u l=0.4u
XLPB2 lq db vdd vdd sg13_hv_pmos w=2u l=0.4u

* --- sense-amplifier flip-flop front end (StrongARM), 2.5 V (hv) ---
* ck low: sb, rb precharged to vdd (the NAND latch holds). ck rising: the side whose
* input (l or lb) is high discharges, the cross-coupled pair regenerates and holds while
* ck is high. A later change of l/lb cannot disturb it: the high side's discharge path
* runs through an NMOS whose gate is the low side. The inputs are at full 2.5 V levels,
* so the decision needs no offset budget; the widths are for speed.
* tail: the only NMOS on ck; 4 um, since each um costs 2 fF on the ck net (x 42).
* The ck input is about 17 fF in all (tail and the two precharge PMOS)
XST  t   ck  vss vss sg13_hv_nmos w=4u l=0.45u
* inputs and cross-coupled NMOS: 5 um each discharge sb/rb (about 40 fF) through the
* three-high stack in about 0.17 ns (ck to sb at 50 %) at ss_hot
XSI1 p1  l   t   vss sg13_hv_nmos w=5u l=0.45u
XSI2 p2  lb  t   vss sg13_hv_nmos w=5u l=0.45u
XSN1 sb  rb  p1  vss sg13_hv_nmos w=5u l=0.45u
XSN2 rb  sb  p2  vss sg13_hv_nmos w=5u l=0.45u
* cross-coupled PMOS: hold the losing side at vdd while ck is high; small
XSP1 sb  rb  vdd vdd sg13_hv_pmos w=1u l=0.4u
XSP2 rb  sb  vdd vdd sg13_hv_pmos w=1u l=0.4u
* precharge on ck low: 2 um restore sb/rb (about 40 fF) to 90 % in about 0.9 ns at
* ss_hot, inside the shortest ck-low time (about 1.25 ns, ss_hot); 1.5 um took 1.06 ns
XSC1 sb  ck  vdd vdd sg13_hv_pmos w=2u l=0.4u
XSC2 rb  ck  vdd vdd sg13_hv_pmos w=2u l=0.4u

* --- output latch: gp = NAND(sb, gn), gn = NAND(rb, gp); each drives one switch gate ---
* set pull-ups: 12 um raise the switch gate (20u/0.45u switch and wire, about 55 fF)
* from 10 to 90 % in about 0.11 ns at tt (0.15 ns at ss_hot), so the rising gate is
* high before the other one falls
XOPS gp  sb  vdd vdd sg13_hv_pmos w=12u l=0.4u ng=3
XOPR gn  rb  vdd vdd sg13_hv_pmos w=12u l=0.4u ng=3
* feedback pull-ups: hold the high output; about as strong as the 1 um stack below, so the
* falling output waits until the rising one is within about |Vtp| of vdd
XOPF gp  gn  vdd vdd sg13_hv_pmos w=1u l=0.4u
XOPG gn  gp  vdd vdd sg13_hv_pmos w=1u l=0.4u
* pull-down stacks: 1 um, so the falling gate falls late and slowly (the high crossing:
* about 0.17 V above the switch's turn-on level at sf_cold); with 2 um that margin is
* about 0.09 V. The slow fall costs little: 99 % of the cell current has moved once the
* falling gate is about 0.3 V below vdd
XONS gp  sb  ns  vss sg13_hv_nmos w=1u l=0.45u
XONF ns  gn  vss vss sg13_hv_nmos w=1u l=0.45u
XONR gn  rb  nr  vss sg13_hv_nmos w=1u l=0.45u
XONG nr  gp  vss vss sg13_hv_nmos w=1u l=0.45u
.ends rolid_driver
