noise: rolid_core at midscale, differential output current noise at 10 MHz

.include spice/rolid_core.sp

vdd vdd 0 {vdd}
* input source of .noise, so it carries ac 1
iref vdd iref dc 125.5u ac 1
rlp vdd np 25 noisy=0
vip np outp 0
cpp outp 0 0.5p
rln vdd nn 25 noisy=0
vin nn outn 0
cpn outn 0 0.5p
* transimpedance check
ichk outp 0 dc 0 ac 0

* A holds 128, B zero: every cell in its midscale state
vgap0 gap0 0 {vdd}
vgan0 gan0 0 0
vgbp0 gbp0 0 {vdd}
vgbn0 gbn0 0 0
vgap1 gap1 0 {vdd}
vgan1 gan1 0 0
vgbp1 gbp1 0 {vdd}
vgbn1 gbn1 0 0
vgap2 gap2 0 {vdd}
vgan2 gan2 0 0
vgbp2 gbp2 0 {vdd}
vgbn2 gbn2 0 0
vgap3 gap3 0 {vdd}
vgan3 gan3 0 0
vgbp3 gbp3 0 {vdd}
vgbn3 gbn3 0 0
vgap4 gap4 0 {vdd}
vgan4 gan4 0 0
vgbp4 gbp4 0 {vdd}
vgbn4 gbn4 0 0
vgap5 gap5 0 {vdd}
vgan5 gan5 0 0
vgbp5 gbp5 0 {vdd}
vgbn5 gbn5 0 0
vgap6 gap6 0 {vdd}
vgan6 gan6 0 0
vgbp6 gbp6 0 {vdd}
vgbn6 gbn6 0 0
vgap7 gap7 0 {vdd}
vgan7 gan7 0 0
vgbp7 gbp7 0 {vdd}
vgbn7 gbn7 0 0
vgap8 gap8 0 0
vgan8 gan8 0 {vdd}
vgbp8 gbp8 0 0
vgbn8 gbn8 0 {vdd}
vgap9 gap9 0 0
vgan9 gan9 0 {vdd}
vgbp9 gbp9 0 0
vgbn9 gbn9 0 {vdd}
vgap10 gap10 0 0
vgan10 gan10 0 {vdd}
vgbp10 gbp10 0 0
vgbn10 gbn10 0 {vdd}
vgap11 gap11 0 0
vgan11 gan11 0 {vdd}
vgbp11 gbp11 0 0
vgbn11 gbn11 0 {vdd}
vgap12 gap12 0 0
vgan12 gan12 0 {vdd}
vgbp12 gbp12 0 0
vgbn12 gbn12 0 {vdd}
vgap13 gap13 0 0
vgan13 gan13 0 {vdd}
vgbp13 gbp13 0 0
vgbn13 gbn13 0 {vdd}
vgap14 gap14 0 0
vgan14 gan14 0 {vdd}
vgbp14 gbp14 0 0
vgbn14 gbn14 0 {vdd}
vgap15 gap15 0 0
vgan15 gan15 0 {vdd}
vgbp15 gbp15 0 0
vgbn15 gbn15 0 {vdd}
vgap16 gap16 0 0
vgan16 gan16 0 {vdd}
vgbp16 gbp16 0 {vdd}
vgbn16 gbn16 0 0
vgap17 gap17 0 0
vgan17 gan17 0 {vdd}
vgbp17 gbp17 0 {vdd}
vgbn17 gbn17 0 0
vgap18 gap18 0 0
vgan18 gan18 0 {vdd}
vgbp18 gbp18 0 {vdd}
vgbn18 gbn18 0 0
vgap19 gap19 0 0
vgan19 gan19 0 {vdd}
vgbp19 gbp19 0 {vdd}
vgbn19 gbn19 0 0
vgap20 gap20 0 {vdd}
vgan20 gan20 0 0
vgbp20 gbp20 0 0
vgbn20 gbn20 0 {vdd}

xcore outp outn gap0 gap1 gap2 gap3 gap4 gap5 gap6 gap7 gap8 gap9 gap10 gap11 gap12 gap13
+ gap14 gap15 gap16 gap17 gap18 gap19 gap20 gan0 gan1 gan2 gan3 gan4 gan5 gan6 gan7 gan8
+ gan9 gan10 gan11 gan12 gan13 gan14 gan15 gan16 gan17 gan18 gan19 gan20 gbp0 gbp1 gbp2 gbp3
+ gbp4 gbp5 gbp6 gbp7 gbp8 gbp9 gbp10 gbp11 gbp12 gbp13 gbp14 gbp15 gbp16 gbp17 gbp18 gbp19
+ gbp20 gbn0 gbn1 gbn2 gbn3 gbn4 gbn5 gbn6 gbn7 gbn8 gbn9 gbn10 gbn11 gbn12 gbn13 gbn14
+ gbn15 gbn16 gbn17 gbn18 gbn19 gbn20 iref vdd 0 rolid_core

.control
* loads noiseless, then noisy, then the 25 ohm scaling
noise v(outp,outn) iref lin 1 10meg 10meg
wrdata noise_quiet.txt onoise_spectrum
alter rlp noisy=1
alter rln noisy=1
noise v(outp,outn) iref lin 1 10meg 10meg
wrdata noise_loud.txt onoise_spectrum
alter rlp noisy=0
alter rln noisy=0
alter iref acmag=0
alter ichk acmag=1
ac lin 1 10meg 10meg
let zt = mag(v(outp) - v(outn))
wrdata noise_zt.txt zt

* drain noise of the b4 source
op
let sid4 = @n.xcore.xba.xs4.nsg13_hv_nmos[sid]
let sfl4 = @n.xcore.xba.xs4.nsg13_hv_nmos[sfl]
let ids4 = @n.xcore.xba.xs4.nsg13_hv_nmos[ids]
wrdata noise_op.txt sid4 sfl4 ids4
.endc
.end
