mismatch: each of the 32 unary cells of rolid_core alone to outp

.include spice/rolid_core.sp

vdd vdd 0 {vdd}
iref vdd iref 125.5u
rlp vdd np 25
vip np outp 0
cpp outp 0 0.5p
rln vdd nn 25
vin nn outn 0
cpn outn 0 0.5p

vk k 0 0
bgap0 gap0 0 v = abs(v(k) - 0) < 0.5 ? {vdd} : 0
bgan0 gan0 0 v = {vdd} - v(gap0)
bgbp0 gbp0 0 v = abs(v(k) - 16) < 0.5 ? {vdd} : 0
bgbn0 gbn0 0 v = {vdd} - v(gbp0)
bgap1 gap1 0 v = abs(v(k) - 1) < 0.5 ? {vdd} : 0
bgan1 gan1 0 v = {vdd} - v(gap1)
bgbp1 gbp1 0 v = abs(v(k) - 17) < 0.5 ? {vdd} : 0
bgbn1 gbn1 0 v = {vdd} - v(gbp1)
bgap2 gap2 0 v = abs(v(k) - 2) < 0.5 ? {vdd} : 0
bgan2 gan2 0 v = {vdd} - v(gap2)
bgbp2 gbp2 0 v = abs(v(k) - 18) < 0.5 ? {vdd} : 0
bgbn2 gbn2 0 v = {vdd} - v(gbp2)
bgap3 gap3 0 v = abs(v(k) - 3) < 0.5 ? {vdd} : 0
bgan3 gan3 0 v = {vdd} - v(gap3)
bgbp3 gbp3 0 v = abs(v(k) - 19) < 0.5 ? {vdd} : 0
bgbn3 gbn3 0 v = {vdd} - v(gbp3)
bgap4 gap4 0 v = abs(v(k) - 4) < 0.5 ? {vdd} : 0
bgan4 gan4 0 v = {vdd} - v(gap4)
bgbp4 gbp4 0 v = abs(v(k) - 20) < 0.5 ? {vdd} : 0
bgbn4 gbn4 0 v = {vdd} - v(gbp4)
bgap5 gap5 0 v = abs(v(k) - 5) < 0.5 ? {vdd} : 0
bgan5 gan5 0 v = {vdd} - v(gap5)
bgbp5 gbp5 0 v = abs(v(k) - 21) < 0.5 ? {vdd} : 0
bgbn5 gbn5 0 v = {vdd} - v(gbp5)
bgap6 gap6 0 v = abs(v(k) - 6) < 0.5 ? {vdd} : 0
bgan6 gan6 0 v = {vdd} - v(gap6)
bgbp6 gbp6 0 v = abs(v(k) - 22) < 0.5 ? {vdd} : 0
bgbn6 gbn6 0 v = {vdd} - v(gbp6)
bgap7 gap7 0 v = abs(v(k) - 7) < 0.5 ? {vdd} : 0
bgan7 gan7 0 v = {vdd} - v(gap7)
bgbp7 gbp7 0 v = abs(v(k) - 23) < 0.5 ? {vdd} : 0
bgbn7 gbn7 0 v = {vdd} - v(gbp7)
bgap8 gap8 0 v = abs(v(k) - 8) < 0.5 ? {vdd} : 0
bgan8 gan8 0 v = {vdd} - v(gap8)
bgbp8 gbp8 0 v = abs(v(k) - 24) < 0.5 ? {vdd} : 0
bgbn8 gbn8 0 v = {vdd} - v(gbp8)
bgap9 gap9 0 v = abs(v(k) - 9) < 0.5 ? {vdd} : 0
bgan9 gan9 0 v = {vdd} - v(gap9)
bgbp9 gbp9 0 v = abs(v(k) - 25) < 0.5 ? {vdd} : 0
bgbn9 gbn9 0 v = {vdd} - v(gbp9)
bgap10 gap10 0 v = abs(v(k) - 10) < 0.5 ? {vdd} : 0
bgan10 gan10 0 v = {vdd} - v(gap10)
bgbp10 gbp10 0 v = abs(v(k) - 26) < 0.5 ? {vdd} : 0
bgbn10 gbn10 0 v = {vdd} - v(gbp10)
bgap11 gap11 0 v = abs(v(k) - 11) < 0.5 ? {vdd} : 0
bgan11 gan11 0 v = {vdd} - v(gap11)
bgbp11 gbp11 0 v = abs(v(k) - 27) < 0.5 ? {vdd} : 0
bgbn11 gbn11 0 v = {vdd} - v(gbp11)
bgap12 gap12 0 v = abs(v(k) - 12) < 0.5 ? {vdd} : 0
bgan12 gan12 0 v = {vdd} - v(gap12)
bgbp12 gbp12 0 v = abs(v(k) - 28) < 0.5 ? {vdd} : 0
bgbn12 gbn12 0 v = {vdd} - v(gbp12)
bgap13 gap13 0 v = abs(v(k) - 13) < 0.5 ? {vdd} : 0
bgan13 gan13 0 v = {vdd} - v(gap13)
bgbp13 gbp13 0 v = abs(v(k) - 29) < 0.5 ? {vdd} : 0
bgbn13 gbn13 0 v = {vdd} - v(gbp13)
bgap14 gap14 0 v = abs(v(k) - 14) < 0.5 ? {vdd} : 0
bgan14 gan14 0 v = {vdd} - v(gap14)
bgbp14 gbp14 0 v = abs(v(k) - 30) < 0.5 ? {vdd} : 0
bgbn14 gbn14 0 v = {vdd} - v(gbp14)
bgap15 gap15 0 v = abs(v(k) - 15) < 0.5 ? {vdd} : 0
bgan15 gan15 0 v = {vdd} - v(gap15)
bgbp15 gbp15 0 v = abs(v(k) - 31) < 0.5 ? {vdd} : 0
bgbn15 gbn15 0 v = {vdd} - v(gbp15)
* binary cells of both sub-DACs to outn
vgap16 gap16 0 0
vgan16 gan16 0 {vdd}
vgbp16 gbp16 0 0
vgbn16 gbn16 0 {vdd}
vgap17 gap17 0 0
vgan17 gan17 0 {vdd}
vgbp17 gbp17 0 0
vgbn17 gbn17 0 {vdd}
vgap18 gap18 0 0
vgan18 gan18 0 {vdd}
vgbp18 gbp18 0 0
vgbn18 gbn18 0 {vdd}
vgap19 gap19 0 0
vgan19 gan19 0 {vdd}
vgbp19 gbp19 0 0
vgbn19 gbn19 0 {vdd}
vgap20 gap20 0 0
vgan20 gan20 0 {vdd}
vgbp20 gbp20 0 0
vgbn20 gbn20 0 {vdd}

xcore outp outn gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 gap8 gap9 gap10 gap11 gap12 gap13
+ gap14 gap15 gap16 gap17 gap18 gap19 gap20 gan0 gan1 gan2 gan3 gan4 gan5 gan6 gan7 gan8
+ gan9 gan10 gan11 gan12 gan13 gan14 gan15 gan16 gan17 gan18 gan19 gan20 gbp0 gbp1 gbp2 gbp3
+ gbp4 gbp5 gbp6 gbp7 gbp8 gbp9 gbp10 gbp11 gbp12 gbp13 gbp14 gbp15 gbp16 gbp17 gbp18 gbp19
+ gbp20 gbn0 gbn1 gbn2 gbn3 gbn4 gbn5 gbn6 gbn7 gbn8 gbn9 gbn10 gbn11 gbn12 gbn13 gbn14
+ gbn15 gbn16 gbn17 gbn18 gbn19 gbn20 iref vdd 0 rolid_core

.control
save i(vip) i(vin)
dc vk 0 31 1
wrdata mismatch.txt i(vip) i(vin)
.endc
.end
