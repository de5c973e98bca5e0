* rolid ramp
.include benches/top_fixture.inc
.include tests/cases/vec_ramp.inc

.control
* klu: about 30 % faster on the step bench, same waveform to the last printed digit
option klu
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(clk) i(vmp) i(vmn)
tran 10p 147n 0 50p
wrdata ramp.txt v(clk) i(vmp) i(vmn)
.endc
.end
