* rolid_driver: latched switch driver, 1.2 V data in, switch gates at 2.5 V
* latch state: gp/gn (stored 1: gp = vdd, gn = 0) by .ic; for .op and .noise also as .nodeset,
* with sb = rb = t = vdd, ap = not gp, an = not gn, l = d, lb = not d, db = not d
.subckt rolid_driver d ck gp gn vdd vddd vss

* input inverter, 1.2 V
* 2u/1u: drives XLB, about 16 fF
XI1P db d   vddd vddd sg13_lv_pmos w=2u l=0.13u
XI1N db d   vss  vss  sg13_lv_nmos w=1u l=0.13u

* level shifter
* 8 um: wins with 1.08 V of gate drive against fast PMOS at 2.75 V (sf_cold); 4 um do not
XLA  lb d   vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XLB  l  db  vss vss sg13_hv_nmos w=8u l=0.45u ng=2
* 1u/0.4u: weak enough that the pull-down wins at sf_cold. With the drawn wiring on l and lb,
* 1u/0.8u left l rising too late for the next ck at ss_hot (ck to crossing 589 ps, no flip).
XLPA lb l   vdd vdd sg13_hv_pmos w=1u l=0.4u
XLPB l  lb  vdd vdd sg13_hv_pmos w=1u l=0.4u

* arming: ap = not gp, an = not gn
* The inverters see gp/gn through 13 kohm of rhigh. The tail's swing kicks ap/an through the
* arming devices, and without the resistor the kick reached the on-gate (4 mV).
XRAP gp  gpr vss rhigh w=0.5u l=4u
XRAN gn  gnr vss rhigh w=0.5u l=4u
* 1.7 um NMOS, the widest finger beside the half's spine, and 1.4 um PMOS, whose thick oxide
* then reaches the cell's edge: they hold ap/an against the tail's kick, which the drawn ap
* line passes on to the on-gate (1 um: 10.4 mV at tt)
XAPP ap  gpr vdd vdd sg13_hv_pmos w=1.4u l=0.4u
XAPN ap  gpr vss vss sg13_hv_nmos w=1.7u l=0.45u
XANP an  gnr vdd vdd sg13_hv_pmos w=1.4u l=0.4u
XANN an  gnr vss vss sg13_hv_nmos w=1.7u l=0.45u

* set stage: sb falls only if d = 1 and a 0 is stored, rb only if d = 0 and a 1 is stored
* 16 um tail, the only NMOS on ck: sb at 50 % 0.22 ns after ck at ss_hot against 0.25 ns with
* 8 um, which the gp/gn wire needed; about 30 fF of ck load with XTP
XST  t   ck  vss vss sg13_hv_nmos w=16u l=0.45u ng=4
* The tail is precharged while ck is low. Left floating, it was kicked below ground by the
* data device and pulled the set input down when d changed (14 mV on the on-gate at tt).
* 0.5 um: t at 90 % of vdd 1.1 to 1.5 ns after ck falls
XTP  t   ck  vdd vdd sg13_hv_pmos w=0.5u l=0.4u
* 7 um: sb at 50 % 0.15 ns (tt) to 0.24 ns (ss_hot) after ck; 8 um were no faster.
* Drawn as four fingers of 1.75 um each, interleaved in one stack, to fit the half pitch.
XSA  sb  ap  qs  vss sg13_hv_nmos w=7u l=0.45u ng=4
XSI1 qs  l   t   vss sg13_hv_nmos w=7u l=0.45u ng=4
XSB  rb  an  qr  vss sg13_hv_nmos w=7u l=0.45u ng=4
XSI2 qr  lb  t   vss sg13_hv_nmos w=7u l=0.45u ng=4
* restore, gated by the output that fell; 3 um: sb back at 90 % 1.2 to 1.9 ns after ck.
* Drawn as two fingers of 1.5 um, in one stack with the feedback device.
XSK1 sb  gn  vdd vdd sg13_hv_pmos w=3u l=0.4u ng=2
XSK2 rb  gp  vdd vdd sg13_hv_pmos w=3u l=0.4u ng=2
* hold while armed: minimum size, it fights the fire
XSH1 sb  gp  vdd vdd sg13_hv_pmos w=0.35u l=0.4u
XSH2 rb  gn  vdd vdd sg13_hv_pmos w=0.35u l=0.4u

* output latch: gp = NAND(sb, gn), gn = NAND(rb, gp)
* 16 um: the switch gate 10-90 % in 0.11 ns at tt, high before the other one falls.
* Drawn as ten fingers of 1.6 um, which fit the half pitch beside the supply spine.
XOPS gp  sb  vdd vdd sg13_hv_pmos w=16u l=0.4u ng=10
XOPR gn  rb  vdd vdd sg13_hv_pmos w=16u l=0.4u ng=10
* 3 um feedback: the falling gate waits for the rising one; 2 um gained 10 ps of ck_cross
* but held the on-gate less firmly at the restore, and the step settled 60 ps later (ss_hot)
XOPF gp  gn  vdd vdd sg13_hv_pmos w=3u l=0.4u ng=2
XOPG gn  gp  vdd vdd sg13_hv_pmos w=3u l=0.4u ng=2
* 1.5 um stacks: the falling gate falls late and slowly, so the gates cross high
XONS gp  sb  ns  vss sg13_hv_nmos w=1.5u l=0.45u
XONF ns  gn  vss vss sg13_hv_nmos w=1.5u l=0.45u
XONR gn  rb  nr  vss sg13_hv_nmos w=1.5u l=0.45u
XONG nr  gp  vss vss sg13_hv_nmos w=1.5u l=0.45u
* late stacks, on once ap/an has turned, after the crossing. Without them the falling gate
* was still 14 mV above vss when the data changed 2.2 ns after a flip (ss_hot).
* 1.5 um: they fight the opposite edge until its set input falls; 3 um cost 28 ps at ss_hot
XOLS gp  sb  nh  vss sg13_hv_nmos w=1.5u l=0.45u
XOLA nh  ap  vss vss sg13_hv_nmos w=1.5u l=0.45u
XOLR gn  rb  nk  vss sg13_hv_nmos w=1.5u l=0.45u
XOLN nk  an  vss vss sg13_hv_nmos w=1.5u l=0.45u
.ends rolid_driver
