* rolid_top
* benches set the drivers' latch states on the nets g<a|b><p|n><i>, which must keep their names
.subckt rolid_top outp outn clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20
+ iref vdd vddd vss

* clock buffer
xck clk ck vdd vddd vss rolid_clkbuf

* Estimated wires until the core is drawn, at 0.2 fF/um on Metal2 and Metal3 over the
* floorplan of the README: the ck tree from the axis along both driver rows (about 1 mm),
* each sel line from the decoder's edge to its driver (at most 250 um), and each gp/gn line
* from a driver to the switch pair above it (about 40 um).
cck ck vss 210f

* drivers of sub-DAC A
xda0 sa0 ck gap0 gan0 vdd vddd vss rolid_driver
csa0 sa0 vss 50f
cgap0 gap0 vss 8f
cgan0 gan0 vss 8f
xda1 sa1 ck gap1 gan1 vdd vddd vss rolid_driver
csa1 sa1 vss 50f
cgap1 gap1 vss 8f
cgan1 gan1 vss 8f
xda2 sa2 ck gap2 gan2 vdd vddd vss rolid_driver
csa2 sa2 vss 50f
cgap2 gap2 vss 8f
cgan2 gan2 vss 8f
xda3 sa3 ck gap3 gan3 vdd vddd vss rolid_driver
csa3 sa3 vss 50f
cgap3 gap3 vss 8f
cgan3 gan3 vss 8f
xda4 sa4 ck gap4 gan4 vdd vddd vss rolid_driver
csa4 sa4 vss 50f
cgap4 gap4 vss 8f
cgan4 gan4 vss 8f
xda5 sa5 ck gap5 gan5 vdd vddd vss rolid_driver
csa5 sa5 vss 50f
cgap5 gap5 vss 8f
cgan5 gan5 vss 8f
xda6 sa6 ck gap6 gan6 vdd vddd vss rolid_driver
csa6 sa6 vss 50f
cgap6 gap6 vss 8f
cgan6 gan6 vss 8f
xda7 sa7 ck gap7 gan7 vdd vddd vss rolid_driver
csa7 sa7 vss 50f
cgap7 gap7 vss 8f
cgan7 gan7 vss 8f
xda8 sa8 ck gap8 gan8 vdd vddd vss rolid_driver
csa8 sa8 vss 50f
cgap8 gap8 vss 8f
cgan8 gan8 vss 8f
xda9 sa9 ck gap9 gan9 vdd vddd vss rolid_driver
csa9 sa9 vss 50f
cgap9 gap9 vss 8f
cgan9 gan9 vss 8f
xda10 sa10 ck gap10 gan10 vdd vddd vss rolid_driver
csa10 sa10 vss 50f
cgap10 gap10 vss 8f
cgan10 gan10 vss 8f
xda11 sa11 ck gap11 gan11 vdd vddd vss rolid_driver
csa11 sa11 vss 50f
cgap11 gap11 vss 8f
cgan11 gan11 vss 8f
xda12 sa12 ck gap12 gan12 vdd vddd vss rolid_driver
csa12 sa12 vss 50f
cgap12 gap12 vss 8f
cgan12 gan12 vss 8f
xda13 sa13 ck gap13 gan13 vdd vddd vss rolid_driver
csa13 sa13 vss 50f
cgap13 gap13 vss 8f
cgan13 gan13 vss 8f
xda14 sa14 ck gap14 gan14 vdd vddd vss rolid_driver
csa14 sa14 vss 50f
cgap14 gap14 vss 8f
cgan14 gan14 vss 8f
xda15 sa15 ck gap15 gan15 vdd vddd vss rolid_driver
csa15 sa15 vss 50f
cgap15 gap15 vss 8f
cgan15 gan15 vss 8f
xda16 sa16 ck gap16 gan16 vdd vddd vss rolid_driver
csa16 sa16 vss 50f
cgap16 gap16 vss 8f
cgan16 gan16 vss 8f
xda17 sa17 ck gap17 gan17 vdd vddd vss rolid_driver
csa17 sa17 vss 50f
cgap17 gap17 vss 8f
cgan17 gan17 vss 8f
xda18 sa18 ck gap18 gan18 vdd vddd vss rolid_driver
csa18 sa18 vss 50f
cgap18 gap18 vss 8f
cgan18 gan18 vss 8f
xda19 sa19 ck gap19 gan19 vdd vddd vss rolid_driver
csa19 sa19 vss 50f
cgap19 gap19 vss 8f
cgan19 gan19 vss 8f
xda20 sa20 ck gap20 gan20 vdd vddd vss rolid_driver
csa20 sa20 vss 50f
cgap20 gap20 vss 8f
cgan20 gan20 vss 8f

* drivers of sub-DAC B
xdb0 sb0 ck gbp0 gbn0 vdd vddd vss rolid_driver
csb0 sb0 vss 50f
cgbp0 gbp0 vss 8f
cgbn0 gbn0 vss 8f
xdb1 sb1 ck gbp1 gbn1 vdd vddd vss rolid_driver
csb1 sb1 vss 50f
cgbp1 gbp1 vss 8f
cgbn1 gbn1 vss 8f
xdb2 sb2 ck gbp2 gbn2 vdd vddd vss rolid_driver
csb2 sb2 vss 50f
cgbp2 gbp2 vss 8f
cgbn2 gbn2 vss 8f
xdb3 sb3 ck gbp3 gbn3 vdd vddd vss rolid_driver
csb3 sb3 vss 50f
cgbp3 gbp3 vss 8f
cgbn3 gbn3 vss 8f
xdb4 sb4 ck gbp4 gbn4 vdd vddd vss rolid_driver
csb4 sb4 vss 50f
cgbp4 gbp4 vss 8f
cgbn4 gbn4 vss 8f
xdb5 sb5 ck gbp5 gbn5 vdd vddd vss rolid_driver
csb5 sb5 vss 50f
cgbp5 gbp5 vss 8f
cgbn5 gbn5 vss 8f
xdb6 sb6 ck gbp6 gbn6 vdd vddd vss rolid_driver
csb6 sb6 vss 50f
cgbp6 gbp6 vss 8f
cgbn6 gbn6 vss 8f
xdb7 sb7 ck gbp7 gbn7 vdd vddd vss rolid_driver
csb7 sb7 vss 50f
cgbp7 gbp7 vss 8f
cgbn7 gbn7 vss 8f
xdb8 sb8 ck gbp8 gbn8 vdd vddd vss rolid_driver
csb8 sb8 vss 50f
cgbp8 gbp8 vss 8f
cgbn8 gbn8 vss 8f
xdb9 sb9 ck gbp9 gbn9 vdd vddd vss rolid_driver
csb9 sb9 vss 50f
cgbp9 gbp9 vss 8f
cgbn9 gbn9 vss 8f
xdb10 sb10 ck gbp10 gbn10 vdd vddd vss rolid_driver
csb10 sb10 vss 50f
cgbp10 gbp10 vss 8f
cgbn10 gbn10 vss 8f
xdb11 sb11 ck gbp11 gbn11 vdd vddd vss rolid_driver
csb11 sb11 vss 50f
cgbp11 gbp11 vss 8f
cgbn11 gbn11 vss 8f
xdb12 sb12 ck gbp12 gbn12 vdd vddd vss rolid_driver
csb12 sb12 vss 50f
cgbp12 gbp12 vss 8f
cgbn12 gbn12 vss 8f
xdb13 sb13 ck gbp13 gbn13 vdd vddd vss rolid_driver
csb13 sb13 vss 50f
cgbp13 gbp13 vss 8f
cgbn13 gbn13 vss 8f
xdb14 sb14 ck gbp14 gbn14 vdd vddd vss rolid_driver
csb14 sb14 vss 50f
cgbp14 gbp14 vss 8f
cgbn14 gbn14 vss 8f
xdb15 sb15 ck gbp15 gbn15 vdd vddd vss rolid_driver
csb15 sb15 vss 50f
cgbp15 gbp15 vss 8f
cgbn15 gbn15 vss 8f
xdb16 sb16 ck gbp16 gbn16 vdd vddd vss rolid_driver
csb16 sb16 vss 50f
cgbp16 gbp16 vss 8f
cgbn16 gbn16 vss 8f
xdb17 sb17 ck gbp17 gbn17 vdd vddd vss rolid_driver
csb17 sb17 vss 50f
cgbp17 gbp17 vss 8f
cgbn17 gbn17 vss 8f
xdb18 sb18 ck gbp18 gbn18 vdd vddd vss rolid_driver
csb18 sb18 vss 50f
cgbp18 gbp18 vss 8f
cgbn18 gbn18 vss 8f
xdb19 sb19 ck gbp19 gbn19 vdd vddd vss rolid_driver
csb19 sb19 vss 50f
cgbp19 gbp19 vss 8f
cgbn19 gbn19 vss 8f
xdb20 sb20 ck gbp20 gbn20 vdd vddd vss rolid_driver
csb20 sb20 vss 50f
cgbp20 gbp20 vss 8f
cgbn20 gbn20 vss 8f

* arrays and bias
xcore outp outn
+ gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 gap8 gap9 gap10 gap11 gap12 gap13 gap14 gap15 gap16 gap17 gap18 gap19 gap20
+ gan0 gan1 gan2 gan3 gan4 gan5 gan6 gan7 gan8 gan9 gan10 gan11 gan12 gan13 gan14 gan15 gan16 gan17 gan18 gan19 gan20
+ gbp0 gbp1 gbp2 gbp3 gbp4 gbp5 gbp6 gbp7 gbp8 gbp9 gbp10 gbp11 gbp12 gbp13 gbp14 gbp15 gbp16 gbp17 gbp18 gbp19 gbp20
+ gbn0 gbn1 gbn2 gbn3 gbn4 gbn5 gbn6 gbn7 gbn8 gbn9 gbn10 gbn11 gbn12 gbn13 gbn14 gbn15 gbn16 gbn17 gbn18 gbn19 gbn20
+ iref vdd vss rolid_core
.ends rolid_top
