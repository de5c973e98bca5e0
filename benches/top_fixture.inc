* Bench fixture shared by the rolid_top decks (step, power, ramp): supplies, the bench
* reference current, the DAC as xdut, and its termination. Included by a deck, never alone.
.include spice/rolid_top.sp
.include spice/rolid_core.sp
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* Reference current of the bias mirror, 8 I_u (architecture, Signal path).
Iref vdd iref 125.5u
xdut outp outn clk
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 sa16 sa17 sa18 sa19 sa20
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sb16 sb17 sb18 sb19 sb20
+ iref vdd vddd 0 rolid_top
* Termination: 25 ohm from each output to vdd (50 ohm differential), 0.5 pF pad each side.
* Vmp/Vmn are 0 V sources that measure the currents I_p and I_n that the DAC sinks.
Rlp vdd lp 25
Vmp lp outp 0
Cpp outp 0 0.5p
Rln vdd ln 25
Vmn ln outn 0
Cpn outn 0 0.5p
