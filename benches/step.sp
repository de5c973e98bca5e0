* Rolid step: the whole DAC takes a full-scale step (code 0 to 255, then 255 to 0), each time
* holding the new cell states; settling is taken to the DC level that the same cell selection
* gives in rolid_core (two reference cores with static gates, in the same run).
.include benches/top_fixture.inc
* Clock, the 42 selection inputs and the drivers' initial latch states (generated).
.include tests/cases/vec_step.inc
* Reference cores xr1 (cycle 1's selection: B holds 255) and xr3 (cycle 3's: A holds 0),
* gates at the drivers' static levels, with their own loads and meters (generated).
.include tests/cases/vec_step_ref.inc
.control
* KLU: about 30 % faster than the default solver on the step bench, with the same waveform to
* the last printed digit (KLU breaks only .noise, which these decks do not run)
option klu
set wr_singlescale
set wr_vecnames
* only the vectors that the measurement reads
save v(clk) i(vmp) i(vmn) i(vr1p) i(vr1n) i(vr3p) i(vr3n)
tran 5p 20n 0 10p
wrdata step.txt v(clk) i(vmp) i(vmn) i(vr1p) i(vr1n) i(vr3p) i(vr3n)
.endc
.end
