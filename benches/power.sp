* Rolid power: the whole DAC converts the 128-sample full-scale test tone (k = 51, 99.6 MHz) at
* 250 MS/s with TRI-DEMRZ running, after 4 clocks of preamble. The post script takes the power
* from both supplies over whole clock periods, less the power in the two 25 ohm loads, and the
* spectrum of the continuous output (SFDR, SNDR).
.include benches/top_fixture.inc
.include tests/cases/vec_sine.inc
.control
* KLU: about 30 % faster than the default solver on the step bench, with the same waveform to
* the last printed digit (KLU breaks only .noise, which these decks do not run)
option klu
* reltol 1e-3 for this long transient: on the power bench at tt it moved p_mw by 0.003 mW and
* SFDR/SNDR by 0.06 dB against reltol 1e-4, in half the time (design notes)
option reltol=1e-3
set wr_singlescale
set wr_vecnames
* only the vectors that the measurement reads
save v(clk) v(vdd) v(vddd) i(vmp) i(vmn) i(vdd) i(vddd)
tran 10p 531n 0 50p
let p_supply = -v(vdd)*i(vdd) - v(vddd)*i(vddd)
let p_vddd = -v(vddd)*i(vddd)
wrdata power.txt v(clk) i(vmp) i(vmn) p_supply p_vddd
.endc
.end
