* static: DC transfer of rolid_core over all 256 codes, randomization off
* (the specification, Terms: I_FS, LSB, static INL and offset; the architecture, Cell selection).
* Pass 1: sub-DAC A holds the code, B is in the zero state (r_z = z = 0); pass 2: the roles swap.
* Gates sit at the drivers' static levels: on = vdd, off = vss. Loads: 25 ohm from each output
* to vdd through a 0 V ammeter, 0.5 pF pad on each output. iref: ideal 125.5 uA from vdd.
* Writes static_a.txt and static_b.txt (code, I_p, I_n, core vdd pin current, b4 and
* reference margins) for benches/static.py, which prints the figures.

.include spice/rolid_core.sp

vdd vdd 0 {vdd}
* core vdd pin through an ammeter (the core draws its signal current through the loads)
vcore vdd vddc 0
iref vdd iref 125.5u
rlp vdd np 25
vip np outp 0
cpp outp 0 0.5p
rln vdd nn 25
vin nn outn 0
cpn outn 0 0.5p

* code (swept 0..255) and mode (0: A holds and B zeroes; 1: B holds and A zeroes)
vcode code 0 0
vmode mode 0 0

* P = code + 8; hold: unary i on iff P >> 4 > i; b0 = P[0], b1 (spare) to outn, b2..b4 = P[1..3]
bp p 0 v = floor(v(code) + 0.5) + 8
bh0 h0 0 v = v(p) > 15.5 ? 1 : 0
bh1 h1 0 v = v(p) > 31.5 ? 1 : 0
bh2 h2 0 v = v(p) > 47.5 ? 1 : 0
bh3 h3 0 v = v(p) > 63.5 ? 1 : 0
bh4 h4 0 v = v(p) > 79.5 ? 1 : 0
bh5 h5 0 v = v(p) > 95.5 ? 1 : 0
bh6 h6 0 v = v(p) > 111.5 ? 1 : 0
bh7 h7 0 v = v(p) > 127.5 ? 1 : 0
bh8 h8 0 v = v(p) > 143.5 ? 1 : 0
bh9 h9 0 v = v(p) > 159.5 ? 1 : 0
bh10 h10 0 v = v(p) > 175.5 ? 1 : 0
bh11 h11 0 v = v(p) > 191.5 ? 1 : 0
bh12 h12 0 v = v(p) > 207.5 ? 1 : 0
bh13 h13 0 v = v(p) > 223.5 ? 1 : 0
bh14 h14 0 v = v(p) > 239.5 ? 1 : 0
bh15 h15 0 v = v(p) > 255.5 ? 1 : 0
bh16 h16 0 v = floor(v(p) + 0.01) - 2*floor(v(p)/2 + 0.01)
bh17 h17 0 v = 0
bh18 h18 0 v = floor(v(p)/2 + 0.01) - 2*floor(v(p)/4 + 0.01)
bh19 h19 0 v = floor(v(p)/4 + 0.01) - 2*floor(v(p)/8 + 0.01)
bh20 h20 0 v = floor(v(p)/8 + 0.01) - 2*floor(v(p)/16 + 0.01)

* zero with r_z = z = 0: unary 0..7 on, 8..15 off; b0..b3 on, b4 off (136 I_u each side)
* gates of A (gap/gan) and B (gbp/gbn): the holding sub-DAC takes h, the other the zero
bgap0 gap0 0 v = {vdd}*((1 - v(mode))*v(h0) + v(mode)*1)
bgan0 gan0 0 v = {vdd} - v(gap0)
bgbp0 gbp0 0 v = {vdd}*(v(mode)*v(h0) + (1 - v(mode))*1)
bgbn0 gbn0 0 v = {vdd} - v(gbp0)
bgap1 gap1 0 v = {vdd}*((1 - v(mode))*v(h1) + v(mode)*1)
bgan1 gan1 0 v = {vdd} - v(gap1)
bgbp1 gbp1 0 v = {vdd}*(v(mode)*v(h1) + (1 - v(mode))*1)
bgbn1 gbn1 0 v = {vdd} - v(gbp1)
bgap2 gap2 0 v = {vdd}*((1 - v(mode))*v(h2) + v(mode)*1)
bgan2 gan2 0 v = {vdd} - v(gap2)
bgbp2 gbp2 0 v = {vdd}*(v(mode)*v(h2) + (1 - v(mode))*1)
bgbn2 gbn2 0 v = {vdd} - v(gbp2)
bgap3 gap3 0 v = {vdd}*((1 - v(mode))*v(h3) + v(mode)*1)
bgan3 gan3 0 v = {vdd} - v(gap3)
bgbp3 gbp3 0 v = {vdd}*(v(mode)*v(h3) + (1 - v(mode))*1)
bgbn3 gbn3 0 v = {vdd} - v(gbp3)
bgap4 gap4 0 v = {vdd}*((1 - v(mode))*v(h4) + v(mode)*1)
bgan4 gan4 0 v = {vdd} - v(gap4)
bgbp4 gbp4 0 v = {vdd}*(v(mode)*v(h4) + (1 - v(mode))*1)
bgbn4 gbn4 0 v = {vdd} - v(gbp4)
bgap5 gap5 0 v = {vdd}*((1 - v(mode))*v(h5) + v(mode)*1)
bgan5 gan5 0 v = {vdd} - v(gap5)
bgbp5 gbp5 0 v = {vdd}*(v(mode)*v(h5) + (1 - v(mode))*1)
bgbn5 gbn5 0 v = {vdd} - v(gbp5)
bgap6 gap6 0 v = {vdd}*((1 - v(mode))*v(h6) + v(mode)*1)
bgan6 gan6 0 v = {vdd} - v(gap6)
bgbp6 gbp6 0 v = {vdd}*(v(mode)*v(h6) + (1 - v(mode))*1)
bgbn6 gbn6 0 v = {vdd} - v(gbp6)
bgap7 gap7 0 v = {vdd}*((1 - v(mode))*v(h7) + v(mode)*1)
bgan7 gan7 0 v = {vdd} - v(gap7)
bgbp7 gbp7 0 v = {vdd}*(v(mode)*v(h7) + (1 - v(mode))*1)
bgbn7 gbn7 0 v = {vdd} - v(gbp7)
bgap8 gap8 0 v = {vdd}*((1 - v(mode))*v(h8) + v(mode)*0)
bgan8 gan8 0 v = {vdd} - v(gap8)
bgbp8 gbp8 0 v = {vdd}*(v(mode)*v(h8) + (1 - v(mode))*0)
bgbn8 gbn8 0 v = {vdd} - v(gbp8)
bgap9 gap9 0 v = {vdd}*((1 - v(mode))*v(h9) + v(mode)*0)
bgan9 gan9 0 v = {vdd} - v(gap9)
bgbp9 gbp9 0 v = {vdd}*(v(mode)*v(h9) + (1 - v(mode))*0)
bgbn9 gbn9 0 v = {vdd} - v(gbp9)
bgap10 gap10 0 v = {vdd}*((1 - v(mode))*v(h10) + v(mode)*0)
bgan10 gan10 0 v = {vdd} - v(gap10)
bgbp10 gbp10 0 v = {vdd}*(v(mode)*v(h10) + (1 - v(mode))*0)
bgbn10 gbn10 0 v = {vdd} - v(gbp10)
bgap11 gap11 0 v = {vdd}*((1 - v(mode))*v(h11) + v(mode)*0)
bgan11 gan11 0 v = {vdd} - v(gap11)
bgbp11 gbp11 0 v = {vdd}*(v(mode)*v(h11) + (1 - v(mode))*0)
bgbn11 gbn11 0 v = {vdd} - v(gbp11)
bgap12 gap12 0 v = {vdd}*((1 - v(mode))*v(h12) + v(mode)*0)
bgan12 gan12 0 v = {vdd} - v(gap12)
bgbp12 gbp12 0 v = {vdd}*(v(mode)*v(h12) + (1 - v(mode))*0)
bgbn12 gbn12 0 v = {vdd} - v(gbp12)
bgap13 gap13 0 v = {vdd}*((1 - v(mode))*v(h13) + v(mode)*0)
bgan13 gan13 0 v = {vdd} - v(gap13)
bgbp13 gbp13 0 v = {vdd}*(v(mode)*v(h13) + (1 - v(mode))*0)
bgbn13 gbn13 0 v = {vdd} - v(gbp13)
bgap14 gap14 0 v = {vdd}*((1 - v(mode))*v(h14) + v(mode)*0)
bgan14 gan14 0 v = {vdd} - v(gap14)
bgbp14 gbp14 0 v = {vdd}*(v(mode)*v(h14) + (1 - v(mode))*0)
bgbn14 gbn14 0 v = {vdd} - v(gbp14)
bgap15 gap15 0 v = {vdd}*((1 - v(mode))*v(h15) + v(mode)*0)
bgan15 gan15 0 v = {vdd} - v(gap15)
bgbp15 gbp15 0 v = {vdd}*(v(mode)*v(h15) + (1 - v(mode))*0)
bgbn15 gbn15 0 v = {vdd} - v(gbp15)
bgap16 gap16 0 v = {vdd}*((1 - v(mode))*v(h16) + v(mode)*1)
bgan16 gan16 0 v = {vdd} - v(gap16)
bgbp16 gbp16 0 v = {vdd}*(v(mode)*v(h16) + (1 - v(mode))*1)
bgbn16 gbn16 0 v = {vdd} - v(gbp16)
bgap17 gap17 0 v = {vdd}*((1 - v(mode))*v(h17) + v(mode)*1)
bgan17 gan17 0 v = {vdd} - v(gap17)
bgbp17 gbp17 0 v = {vdd}*(v(mode)*v(h17) + (1 - v(mode))*1)
bgbn17 gbn17 0 v = {vdd} - v(gbp17)
bgap18 gap18 0 v = {vdd}*((1 - v(mode))*v(h18) + v(mode)*1)
bgan18 gan18 0 v = {vdd} - v(gap18)
bgbp18 gbp18 0 v = {vdd}*(v(mode)*v(h18) + (1 - v(mode))*1)
bgbn18 gbn18 0 v = {vdd} - v(gbp18)
bgap19 gap19 0 v = {vdd}*((1 - v(mode))*v(h19) + v(mode)*1)
bgan19 gan19 0 v = {vdd} - v(gap19)
bgbp19 gbp19 0 v = {vdd}*(v(mode)*v(h19) + (1 - v(mode))*1)
bgbn19 gbn19 0 v = {vdd} - v(gbp19)
bgap20 gap20 0 v = {vdd}*((1 - v(mode))*v(h20) + v(mode)*0)
bgan20 gan20 0 v = {vdd} - v(gap20)
bgbp20 gbp20 0 v = {vdd}*(v(mode)*v(h20) + (1 - v(mode))*0)
bgbn20 gbn20 0 v = {vdd} - v(gbp20)

xcore outp outn gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 gap8 gap9 gap10 gap11 gap12 gap13
+ gap14 gap15 gap16 gap17 gap18 gap19 gap20 gan0 gan1 gan2 gan3 gan4 gan5 gan6 gan7 gan8
+ gan9 gan10 gan11 gan12 gan13 gan14 gan15 gan16 gan17 gan18 gan19 gan20 gbp0 gbp1 gbp2 gbp3
+ gbp4 gbp5 gbp6 gbp7 gbp8 gbp9 gbp10 gbp11 gbp12 gbp13 gbp14 gbp15 gbp16 gbp17 gbp18 gbp19
+ gbp20 gbn0 gbn1 gbn2 gbn3 gbn4 gbn5 gbn6 gbn7 gbn8 gbn9 gbn10 gbn11 gbn12 gbn13 gbn14
+ gbn15 gbn16 gbn17 gbn18 gbn19 gbn20 iref vddc 0 rolid_core

* Saturation margins (vds - vdsat) of A's b4 cell: same current density in every device as a
* unary cell (8 unit fingers, 10u switch), so the same margins; b4 is not in the drawn array,
* so the probe survives the unary layout. Also the bias reference's cascode and source.
.control
save i(vip) i(vin) i(vcore) v(gap20) v(xcore.xba.t4) v(xcore.xba.x4)
+ @n.xcore.xba.xs4.nsg13_hv_nmos[vsat] @n.xcore.xba.xc4.nsg13_hv_nmos[vsat]
+ @n.xcore.xba.xp4.nsg13_hv_nmos[vsat] @n.xcore.xba.xn4.nsg13_hv_nmos[vsat]
+ @n.xcore.xbias.xcr.nsg13_hv_nmos[vsat] @n.xcore.xbias.xsr.nsg13_hv_nmos[vsat]
dc vcode 0 255 1
wrdata static_a.txt i(vip) i(vin) i(vcore) v(gap20) v(xcore.xba.t4) v(xcore.xba.x4)
+ @n.xcore.xba.xs4.nsg13_hv_nmos[vsat] @n.xcore.xba.xc4.nsg13_hv_nmos[vsat]
+ @n.xcore.xba.xp4.nsg13_hv_nmos[vsat] @n.xcore.xba.xn4.nsg13_hv_nmos[vsat]
+ @n.xcore.xbias.xcr.nsg13_hv_nmos[vsat] @n.xcore.xbias.xsr.nsg13_hv_nmos[vsat]
alter vmode dc=1
dc vcode 0 255 1
wrdata static_b.txt i(vip) i(vin) i(vcore) v(gap20) v(xcore.xba.t4) v(xcore.xba.x4)
+ @n.xcore.xba.xs4.nsg13_hv_nmos[vsat] @n.xcore.xba.xc4.nsg13_hv_nmos[vsat]
+ @n.xcore.xba.xp4.nsg13_hv_nmos[vsat] @n.xcore.xba.xn4.nsg13_hv_nmos[vsat]
+ @n.xcore.xbias.xcr.nsg13_hv_nmos[vsat] @n.xcore.xbias.xsr.nsg13_hv_nmos[vsat]
.endc
.end
