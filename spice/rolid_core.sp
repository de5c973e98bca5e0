* rolid_core
* A is xua and xba, B is xub and xbb; sel bit i of a sub-DAC is port i, bits 16..20 the binary
* cells. The benches add the loads and pads.
.subckt rolid_core outp outn gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 gap8 gap9 gap10 gap11
+ gap12 gap13 gap14 gap15 gap16 gap17 gap18 gap19 gap20 gan0 gan1 gan2 gan3 gan4 gan5 gan6
+ gan7 gan8 gan9 gan10 gan11 gan12 gan13 gan14 gan15 gan16 gan17 gan18 gan19 gan20 gbp0 gbp1
+ gbp2 gbp3 gbp4 gbp5 gbp6 gbp7 gbp8 gbp9 gbp10 gbp11 gbp12 gbp13 gbp14 gbp15 gbp16 gbp17
+ gbp18 gbp19 gbp20 gbn0 gbn1 gbn2 gbn3 gbn4 gbn5 gbn6 gbn7 gbn8 gbn9 gbn10 gbn11 gbn12
+ gbn13 gbn14 gbn15 gbn16 gbn17 gbn18 gbn19 gbn20 iref vdd vss
xbias iref vbn vbc vdd vss rolid_bias
xua outp outn gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 gap8 gap9 gap10 gap11 gap12 gap13
+ gap14 gap15 gan0 gan1 gan2 gan3 gan4 gan5 gan6 gan7 gan8 gan9 gan10 gan11 gan12 gan13
+ gan14 gan15 vbn vbc vss rolid_unary
xba outp outn gap16 gap17 gap18 gap19 gap20 gan16 gan17 gan18 gan19 gan20 vbn vbc vss
+ rolid_binary
xub outp outn gbp0 gbp1 gbp2 gbp3 gbp4 gbp5 gbp6 gbp7 gbp8 gbp9 gbp10 gbp11 gbp12 gbp13
+ gbp14 gbp15 gbn0 gbn1 gbn2 gbn3 gbn4 gbn5 gbn6 gbn7 gbn8 gbn9 gbn10 gbn11 gbn12 gbn13
+ gbn14 gbn15 vbn vbc vss rolid_unary
xbb outp outn gbp16 gbp17 gbp18 gbp19 gbp20 gbn16 gbn17 gbn18 gbn19 gbn20 vbn vbc vss
+ rolid_binary
.ends rolid_core
