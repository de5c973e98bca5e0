* rolid_clkbuf: 1.2 V clock in, a 2.5 V clock pulse out to the 42 drivers' ck inputs
.subckt rolid_clkbuf clk ck vdd vddd vss

* input, 1.2 V
* 28 um: ckb0 falls into 180 um of lv gates; its rise is untimed
XI0P ckb0 clk  vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4
XI0N ckb0 clk  vss  vss  sg13_lv_nmos w=28u l=0.13u ng=7
* 140 um: XNA barely conducts below 0.7 V, so ckd0 must reach vddd fast (60 um: 54 ps later)
XI2P ckd0 ckb0 vddd vddd sg13_lv_pmos w=140u l=0.13u ng=28
XI2N ckd0 ckb0 vss  vss  sg13_lv_nmos w=30u l=0.13u ng=6

* pulse start: a falls through XNA while k is high
* XNK cuts the pull-down as soon as k falls, so the pulse end never races the 1.2 V side, and
* only a 1 um keeper holds a between pulses. The first cut, with a 40 um pull-up there and a
* pulse end timed by the 1.2 V side, took 552 ps from clk to ck at ss_hot with vdd 2.75 V.
* 120 um, half of XNA: it has the full vdd of gate drive. Drawn as two halves of 12
* fingers, one at each end of XNA, on XNA's na plate.
XNK  a  k    na  vss sg13_hv_nmos w=120u l=0.45u ng=24
* 240 um: only vddd of gate drive; a at 50 % 0.18 ns after ckd0 at ss_hot
XNA  na ckd0 vss vss sg13_hv_nmos w=240u l=0.45u ng=48
* keeper while clk is low
XPA  a  b    vdd vdd sg13_hv_pmos w=1u l=0.4u

* pulse end: b rises once a is low, k falls, XNK lets go and XPK raises a
* 12 um: sets the pulse width, 0.65 to 0.85 ns at ss_hot
XPB  b  a    pb  vdd sg13_hv_pmos w=12u l=0.4u ng=3
XPB2 pb ckb0 vdd vdd sg13_hv_pmos w=12u l=0.4u ng=3
* 20 um: on the falling clk, k rises 0.6 ns after ckd0 has fallen (ss_hot)
XNB  b  ckb0 vss vss sg13_hv_nmos w=20u l=0.45u ng=4
* keeper while clk is high
XBK  b  k    vdd vdd sg13_hv_pmos w=1u l=0.4u
* 8 um: k drives 200 um of hv gates
XKP  k  b    vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2
XKN  k  b    vss vss sg13_hv_nmos w=8u l=0.45u ng=2
* 80 um: raises a (about 0.6 pF with the 240 um output PMOS) to end the pulse; 40 um made it
* 1.08 ns wide at ss_hot, and the drivers' restore and the step's settling came later
XPK  a  k    vdd vdd sg13_hv_pmos w=80u l=0.4u ng=16

* output stage, into 42 ck inputs and the tree (about 1.85 pF), centred on the core's axis
* 240 um: the 16 um tails of the drivers double their share of the load
XB3P ck a  vdd vdd sg13_hv_pmos w=240u l=0.4u ng=48
* 45 um: ends the pulse into the 16 um tails; wider loads a and slows the timed edge
XB3N ck a  vss vss sg13_hv_nmos w=45u l=0.45u ng=9
.ends rolid_clkbuf
