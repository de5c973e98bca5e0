* rolid step
.include benches/top_fixture.inc
.include tests/cases/vec_step.inc
.include tests/cases/vec_step_ref.inc

.control
* klu: about 30 % faster here, same waveform to the last printed digit
option klu
set wr_singlescale
set wr_vecnames
save v(clk) v(clock_root) v(sa0) i(vmp) i(vmn) i(vr1p) i(vr1n) i(vr3p) i(vr3n)
tran 5p 20n 0 10p
wrdata step.txt v(clk) v(clock_root) v(sa0) i(vmp) i(vmn) i(vr1p) i(vr1n) i(vr3p) i(vr3n)
.endc
.end
