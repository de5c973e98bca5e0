static: rolid_core over all 256 codes, randomization off, A holding then B holding

.include spice/rolid_core.sp

vdd vdd 0 {vdd}
vcore vdd vddc 0
iref vdd iref 125.5u
rlp vdd np 25
vip np outp 0
cpp outp 0 0.5p
rln vdd nn 25
vin nn outn 0
cpn outn 0 0.5p

* selection, P = code + 8
* The sweep steps a quarter of a code and moves the changing gates linearly between two
* codes; only whole codes are measured. Newton takes about 8 iterations a quarter step but
* over 100 a whole-code step, and thirds and halves fell back to gmin stepping more often.
vcode code 0 0
vmode mode 0 0
bn n 0 v = floor(v(code) + 1e-6) + 8
bf f 0 v = v(code) - floor(v(code) + 1e-6)

* unary i on from P = 16 (i + 1)
bh0 h0 0 v = min(1, max(0, v(code) + 8 - 15))
bh1 h1 0 v = min(1, max(0, v(code) + 8 - 31))
bh2 h2 0 v = min(1, max(0, v(code) + 8 - 47))
bh3 h3 0 v = min(1, max(0, v(code) + 8 - 63))
bh4 h4 0 v = min(1, max(0, v(code) + 8 - 79))
bh5 h5 0 v = min(1, max(0, v(code) + 8 - 95))
bh6 h6 0 v = min(1, max(0, v(code) + 8 - 111))
bh7 h7 0 v = min(1, max(0, v(code) + 8 - 127))
bh8 h8 0 v = min(1, max(0, v(code) + 8 - 143))
bh9 h9 0 v = min(1, max(0, v(code) + 8 - 159))
bh10 h10 0 v = min(1, max(0, v(code) + 8 - 175))
bh11 h11 0 v = min(1, max(0, v(code) + 8 - 191))
bh12 h12 0 v = min(1, max(0, v(code) + 8 - 207))
bh13 h13 0 v = min(1, max(0, v(code) + 8 - 223))
bh14 h14 0 v = min(1, max(0, v(code) + 8 - 239))
bh15 h15 0 v = min(1, max(0, v(code) + 8 - 255))

* b0 = P[0], b1 spare to outn, b2..b4 = P[1..3]
bh16 h16 0 v = (1 - v(f))*(floor(v(n) + 0.01) - 2*floor(v(n)/2 + 0.01))
+ + v(f)*(floor((v(n) + 1) + 0.01) - 2*floor((v(n) + 1)/2 + 0.01))
bh17 h17 0 v = 0
bh18 h18 0 v = (1 - v(f))*(floor(v(n)/2 + 0.01) - 2*floor(v(n)/4 + 0.01))
+ + v(f)*(floor((v(n) + 1)/2 + 0.01) - 2*floor((v(n) + 1)/4 + 0.01))
bh19 h19 0 v = (1 - v(f))*(floor(v(n)/4 + 0.01) - 2*floor(v(n)/8 + 0.01))
+ + v(f)*(floor((v(n) + 1)/4 + 0.01) - 2*floor((v(n) + 1)/8 + 0.01))
bh20 h20 0 v = (1 - v(f))*(floor(v(n)/8 + 0.01) - 2*floor(v(n)/16 + 0.01))
+ + v(f)*(floor((v(n) + 1)/8 + 0.01) - 2*floor((v(n) + 1)/16 + 0.01))

* gates: the holding sub-DAC takes h, the other the zero (r_z = z = 0)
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

* headroom probes on A's b4, whose devices run at a unary cell's current density
.control
* 1 Tohm from every node: without it Newton met singular matrices at inner nodes and fell
* back to gmin stepping (4 minutes at sf_cold). It moves I_d by 4 nA (1e-4 LSB).
option rshunt=1e12
save i(vip) i(vin) i(vcore) v(gap20) v(xcore.xba.t4) v(xcore.xba.x4)
+ @n.xcore.xba.xs4.nsg13_hv_nmos[vsat] @n.xcore.xba.xc4.nsg13_hv_nmos[vsat]
+ @n.xcore.xba.xp4.nsg13_hv_nmos[vsat] @n.xcore.xba.xn4.nsg13_hv_nmos[vsat]
+ @n.xcore.xbias.xcr.nsg13_hv_nmos[vsat] @n.xcore.xbias.xsr.nsg13_hv_nmos[vsat]
dc vcode 0 255.01 0.25
wrdata static_a.txt i(vip) i(vin) i(vcore) v(gap20) v(xcore.xba.t4) v(xcore.xba.x4)
+ @n.xcore.xba.xs4.nsg13_hv_nmos[vsat] @n.xcore.xba.xc4.nsg13_hv_nmos[vsat]
+ @n.xcore.xba.xp4.nsg13_hv_nmos[vsat] @n.xcore.xba.xn4.nsg13_hv_nmos[vsat]
+ @n.xcore.xbias.xcr.nsg13_hv_nmos[vsat] @n.xcore.xbias.xsr.nsg13_hv_nmos[vsat]
alter vmode dc=1
dc vcode 0 255.01 0.25
wrdata static_b.txt i(vip) i(vin) i(vcore) v(gap20) v(xcore.xba.t4) v(xcore.xba.x4)
+ @n.xcore.xba.xs4.nsg13_hv_nmos[vsat] @n.xcore.xba.xc4.nsg13_hv_nmos[vsat]
+ @n.xcore.xba.xp4.nsg13_hv_nmos[vsat] @n.xcore.xba.xn4.nsg13_hv_nmos[vsat]
+ @n.xcore.xbias.xcr.nsg13_hv_nmos[vsat] @n.xcore.xbias.xsr.nsg13_hv_nmos[vsat]
.endc
.end
