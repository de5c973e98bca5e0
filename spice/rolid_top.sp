* rolid_top
* benches set the drivers' latch states on the nets g<a|b><p|n><i>, which must keep their names
.subckt rolid_top outp outn clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20
+ iref vdd vddd vss

* clock buffer
xck clk ck vdd vddd vss rolid_clkbuf

* drivers of sub-DAC A
xda0 sa0 ck gap0 gan0 vdd vddd vss rolid_driver
xda1 sa1 ck gap1 gan1 vdd vddd vss rolid_driver
xda2 sa2 ck gap2 gan2 vdd vddd vss rolid_driver
xda3 sa3 ck gap3 gan3 vdd vddd vss rolid_driver
xda4 sa4 ck gap4 gan4 vdd vddd vss rolid_driver
xda5 sa5 ck gap5 gan5 vdd vddd vss rolid_driver
xda6 sa6 ck gap6 gan6 vdd vddd vss rolid_driver
xda7 sa7 ck gap7 gan7 vdd vddd vss rolid_driver
xda8 sa8 ck gap8 gan8 vdd vddd vss rolid_driver
xda9 sa9 ck gap9 gan9 vdd vddd vss rolid_driver
xda10 sa10 ck gap10 gan10 vdd vddd vss rolid_driver
xda11 sa11 ck gap11 gan11 vdd vddd vss rolid_driver
xda12 sa12 ck gap12 gan12 vdd vddd vss rolid_driver
xda13 sa13 ck gap13 gan13 vdd vddd vss rolid_driver
xda14 sa14 ck gap14 gan14 vdd vddd vss rolid_driver
xda15 sa15 ck gap15 gan15 vdd vddd vss rolid_driver
xda16 sa16 ck gap16 gan16 vdd vddd vss rolid_driver
xda17 sa17 ck gap17 gan17 vdd vddd vss rolid_driver
xda18 sa18 ck gap18 gan18 vdd vddd vss rolid_driver
xda19 sa19 ck gap19 gan19 vdd vddd vss rolid_driver
xda20 sa20 ck gap20 gan20 vdd vddd vss rolid_driver

* drivers of sub-DAC B
xdb0 sb0 ck gbp0 gbn0 vdd vddd vss rolid_driver
xdb1 sb1 ck gbp1 gbn1 vdd vddd vss rolid_driver
xdb2 sb2 ck gbp2 gbn2 vdd vddd vss rolid_driver
xdb3 sb3 ck gbp3 gbn3 vdd vddd vss rolid_driver
xdb4 sb4 ck gbp4 gbn4 vdd vddd vss rolid_driver
xdb5 sb5 ck gbp5 gbn5 vdd vddd vss rolid_driver
xdb6 sb6 ck gbp6 gbn6 vdd vddd vss rolid_driver
xdb7 sb7 ck gbp7 gbn7 vdd vddd vss rolid_driver
xdb8 sb8 ck gbp8 gbn8 vdd vddd vss rolid_driver
xdb9 sb9 ck gbp9 gbn9 vdd vddd vss rolid_driver
xdb10 sb10 ck gbp10 gbn10 vdd vddd vss rolid_driver
xdb11 sb11 ck gbp11 gbn11 vdd vddd vss rolid_driver
xdb12 sb12 ck gbp12 gbn12 vdd vddd vss rolid_driver
xdb13 sb13 ck gbp13 gbn13 vdd vddd vss rolid_driver
xdb14 sb14 ck gbp14 gbn14 vdd vddd vss rolid_driver
xdb15 sb15 ck gbp15 gbn15 vdd vddd vss rolid_driver
xdb16 sb16 ck gbp16 gbn16 vdd vddd vss rolid_driver
xdb17 sb17 ck gbp17 gbn17 vdd vddd vss rolid_driver
xdb18 sb18 ck gbp18 gbn18 vdd vddd vss rolid_driver
xdb19 sb19 ck gbp19 gbn19 vdd vddd vss rolid_driver
xdb20 sb20 ck gbp20 gbn20 vdd vddd vss rolid_driver

* arrays and bias
xcore outp outn
+ gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 gap8 gap9 gap10 gap11 gap12 gap13 gap14 gap15 gap16 gap17 gap18 gap19 gap20
+ gan0 gan1 gan2 gan3 gan4 gan5 gan6 gan7 gan8 gan9 gan10 gan11 gan12 gan13 gan14 gan15 gan16 gan17 gan18 gan19 gan20
+ gbp0 gbp1 gbp2 gbp3 gbp4 gbp5 gbp6 gbp7 gbp8 gbp9 gbp10 gbp11 gbp12 gbp13 gbp14 gbp15 gbp16 gbp17 gbp18 gbp19 gbp20
+ gbn0 gbn1 gbn2 gbn3 gbn4 gbn5 gbn6 gbn7 gbn8 gbn9 gbn10 gbn11 gbn12 gbn13 gbn14 gbn15 gbn16 gbn17 gbn18 gbn19 gbn20
+ iref vdd vss rolid_core
.ends rolid_top
