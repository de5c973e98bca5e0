* rolid_driver: switch driver with a built-in 1.2 V -> 2.5 V level shift, quiet on clock
* edges that bring no new data
*
* Ports: d    data, 1.2 V logic (0..vddd); changes after the falling clk
*        ck   2.5 V clock pulse from rolid_clkbuf (0.5 to 1 ns wide, starting at the
*             rising clk, over before d changes); the driver takes d while ck is high
*        gp   gate of the switch whose drain is outp: vdd for a stored 1, vss for a 0
*        gn   gate of the switch whose drain is outn: vss for a stored 1, vdd for a 0
*        vdd  2.5 V, vddd 1.2 V, vss ground
*
* Chain: lv inverter (vddd) -> static level shifter (hv; l, lb) -> conditional set stage
* (hv): while ck is high, the set input sb falls only if d = 1 and a 0 is stored, rb only
* if d = 0 and a 1 is stored -> cross-coupled NAND pair, whose two outputs are the switch
* gates: gp = NAND(sb, gn), gn = NAND(rb, gp).
* Why conditional: the first cut fired a sense amplifier on every edge; sb/rb fell and rose
* every cycle and coupled through the 12 um set PMOS into the gate of the conducting switch
* (0.11 to 0.14 V), which moved the switch's tail and I_d by +-3 to 4.5 LSB on every edge.
* Here an edge that brings no new data moves no node next to gp or gn: the data device or
* the arming device of each set path is off, and the set inputs stay at vdd.
* "Armed": ap = not gp and an = not gn (small inverters) enable the set path that can change
* the state; a path whose output is already set is disabled. The inverters take gp/gn
* through 13 kohm (rhigh): the tail's swing kicks ap/an through the arming devices'
* gate-source capacitance, and without the resistor that kick reached the switch gate
* through the inverter's gate-drain capacitance (4 mV on the conducting gate).
* Edge-triggered by the pulse: the set stage is transparent while ck is high, and the
* pulse ends before d changes (ck_hold_ps in the driver bench).
*
* Crossing HIGH (design review DR9): the output that rises is pulled up at once by a wide
* PMOS from sb or rb. The output that falls waits until the rising one has turned its
* feedback PMOS (XOPF/XOPG, 3 um) off, and then falls through a narrow stack of two 1.5 um
* NMOS, so during every transition both gates stay above the switches' turn-on level. Its
* own set input (rb for gn) stays near vdd, so nothing else holds it up.
* After a transition the fired set input is restored by a PMOS gated by the output that
* fell (XSK1: sb is restored once gn is low, so the NAND cannot pull gp back), and the
* new on-gate is then held by its feedback PMOS.
*
* Static levels are exactly the rails: gp, gn, ap, an, l, lb are driven by complementary
* devices, sb, rb and t by a PMOS to vdd while their pull-down path is open; only the
* inner nodes of series stacks (qs, qr, ns, nr) float while both their devices are off.
*
* Every device is hv (sg13_hv, on vdd) except the input inverter (sg13_lv on vddd), the only
* part with 1.32 V or less across it. Devices wider than 5 um are split into fingers (ng).
*
* State, to set before any operating point: the output pair, as before.
*     stored 1:  gp = vdd, gn = 0          stored 0:  gp = 0, gn = vdd
*   A parent sets them on the nets it connects (for xda3 in rolid_top, v(gap3), v(gan3)).
*   Every other node follows from gp/gn and d (ck low: the tail t is precharged and both
*   set inputs are high), but give them too, so that the Newton iteration converges at
*   once (ngspice drops .nodeset values once it falls back to gmin stepping):
*     sb = vdd, rb = vdd, t = vdd;  stored 1: ap = 0, an = vdd;  stored 0: ap = vdd, an = 0;
*     d = 1: l = vdd, lb = 0, db = 0;  d = 0: l = 0, lb = vdd, db = vddd
*   ngspice honours .ic only in a transient's initial point; for .op and .noise write
*   the same values as .nodeset. Example for a stored 1 with d = 1, instance xdut.xda3:
*     .nodeset v(xdut.gap3)={vdd} v(xdut.gan3)=0 v(xdut.xda3.sb)={vdd}
*     +        v(xdut.xda3.rb)={vdd} v(xdut.xda3.t)={vdd} v(xdut.xda3.ap)=0
*     +        v(xdut.xda3.an)={vdd} v(xdut.xda3.l)={vdd} v(xdut.xda3.lb)=0
*
.subckt rolid_driver d ck gp gn vdd vddd vss

* --- input inverter, 1.2 V (lv): db = not d ---
* 2u/1u drive XLB (8 um hv gate, about 16 fF); d drives XLA and this inverter (about 20 fF)
XI1P db d   vddd vddd sg13_lv_pmos w=2u l=0.13u
XI1N db d   vss  vss  sg13_lv_nmos w=1u l=0.13u

* --- level shifter, 2.5 V (hv): lb falls when d = 1, l falls when d = 0 ---
* pull-downs: gate at only 1.08 V at sf_cold (slow n, -40 C) against fast PMOS at 2.75 V;
* 8 um (as in the first cut): the driver still flips at sf_cold with 3 um, not with 2 um
XLA  lb d   vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XLB  l  db  vss vss sg13_hv_nmos w=8u l=0.45u ng=2
* pull-ups: cross-coupled, weak (1u/0.8u) instead of the first cut's series-gated pair, so
* that the pull-down wins at sf_cold without a series PMOS; the rising node has from the
* data change to the next rising clk (1.9 ns) to get there: it reaches 90 % of vdd
* 0.86 ns (tt) to 1.33 ns (ss_hot) after d
XLPA lb l   vdd vdd sg13_hv_pmos w=1u l=0.8u
XLPB l  lb  vdd vdd sg13_hv_pmos w=1u l=0.8u

* --- arming: ap = not gp (enables sb's path), an = not gn (enables rb's path) ---
* 0.5 um x 4 um rhigh (8 squares, 13 kohm) into about 4 fF: 0.05 ns, and the kick on
* ap/an no longer reaches gp/gn. The 1 um inverters switch 0.10 to 0.16 ns after the
* output passes half of vdd, after the fire is over
XRAP gp  gpr vss rhigh w=0.5u l=4u
XRAN gn  gnr vss rhigh w=0.5u l=4u
XAPP ap  gpr vdd vdd sg13_hv_pmos w=1u l=0.4u
XAPN ap  gpr vss vss sg13_hv_nmos w=1u l=0.45u
XANP an  gnr vdd vdd sg13_hv_pmos w=1u l=0.4u
XANN an  gnr vss vss sg13_hv_nmos w=1u l=0.45u

* --- conditional set stage, 2.5 V (hv) ---
* tail: the only NMOS on ck; 8 um (about 17 fF on the ck net with XTP, like the first
* cut's tail and precharge PMOS)
XST  t   ck  vss vss sg13_hv_nmos w=8u l=0.45u ng=2
* t precharged to vdd while ck is low: with t floating, the data device's gate swing
* kicked t below ground, the disarmed set path turned on, and charge sharing pulled the
* set input down when d changed (14 mV on the conducting gate at tt). 0.5 um bring t to
* 90 % of vdd 1.1 ns (tt) to 1.5 ns (ss_hot) after ck falls; what it has not restored
* when d changes moves the gates by under 1 mV (pending_glitch_v, driver bench)
XTP  t   ck  vdd vdd sg13_hv_pmos w=0.5u l=0.4u
* set paths: arming device next to sb/rb (its gate moves only after a transition), data
* device below, tail. 7 um each bring sb to 50 % 0.15 ns (tt) to 0.24 ns (ss_hot) after
* ck; 8 um, with their larger precharged nodes, were no faster
XSA  sb  ap  qs  vss sg13_hv_nmos w=7u l=0.45u ng=2
XSI1 qs  l   t   vss sg13_hv_nmos w=7u l=0.45u ng=2
XSB  rb  an  qr  vss sg13_hv_nmos w=7u l=0.45u ng=2
XSI2 qr  lb  t   vss sg13_hv_nmos w=7u l=0.45u ng=2
* restore after a transition, gated by the output that fell: sb comes back up once gn is
* low (then the NAND cannot pull gp back). 3 um: sb is back at 90 % of vdd 1.2 ns (tt) to
* 1.9 ns (ss_hot) after the clock edge, and the small kick this hand-over gives the new
* on-gate ends within the step's own settling (2.07 ns at ss_hot); with 2 um it came
* later and the step settled in 2.2 ns there. Also holds sb high while a 1 is stored
XSK1 sb  gn  vdd vdd sg13_hv_pmos w=3u l=0.4u
XSK2 rb  gp  vdd vdd sg13_hv_pmos w=3u l=0.4u
* hold while the path is armed (sb while a 0 is stored): minimum size, since it fights
* the fire
XSH1 sb  gp  vdd vdd sg13_hv_pmos w=0.35u l=0.4u
XSH2 rb  gn  vdd vdd sg13_hv_pmos w=0.35u l=0.4u

* --- output latch: gp = NAND(sb, gn), gn = NAND(rb, gp); each drives one switch gate ---
* set pull-ups: 16 um raise the switch gate (20u/0.45u switch and wire, about 55 fF)
* from 10 to 90 % in 0.11 ns at tt (0.15 ns at ss_hot), so the rising gate is high before
* the other one falls; with 12 um the crossing came about 0.5 ns after ck at ss_hot, at
* the budget's edge, and about 0.03 V lower at sf_cold
XOPS gp  sb  vdd vdd sg13_hv_pmos w=16u l=0.4u ng=4
XOPR gn  rb  vdd vdd sg13_hv_pmos w=16u l=0.4u ng=4
* feedback pull-ups: hold the on-gate once the set input is restored; 3 um keep the
* restore's kick on it small, and make the falling output wait until the rising one is
* within about |Vtp| of vdd
XOPF gp  gn  vdd vdd sg13_hv_pmos w=3u l=0.4u
XOPG gn  gp  vdd vdd sg13_hv_pmos w=3u l=0.4u
* pull-down stacks: 1.5 um, so the falling gate falls late and slowly (the high crossing,
* 0.14 V above the switch's turn-on level at sf_cold); 1 um left it above 5 % of vdd 2 ns
* after the edge at ss_hot, 2 um lowered the crossing at sf_cold to 0.10 V above it
XONS gp  sb  ns  vss sg13_hv_nmos w=1.5u l=0.45u
XONF ns  gn  vss vss sg13_hv_nmos w=1.5u l=0.45u
XONR gn  rb  nr  vss sg13_hv_nmos w=1.5u l=0.45u
XONG nr  gp  vss vss sg13_hv_nmos w=1.5u l=0.45u
.ends rolid_driver
