* rolid power
.include benches/top_fixture.inc
.include tests/cases/vec_sine.inc

.control
* klu: about 30 % faster on the step bench, same waveform to the last printed digit
option klu
* reltol 1e-3: at 1e-4 this transient stopped at 164 ns with a too-small time step (tt)
option reltol=1e-3
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(vddd) i(vmp) i(vmn) i(vdd) i(vddd) i(vcells)
tran 10p 531n 0 50p
let p_supply = -v(vdd)*i(vdd) - v(vddd)*i(vddd)
let p_vddd = -v(vddd)*i(vddd)
let p_cells = v(vddd)*i(vcells)
wrdata power.txt v(clk) i(vmp) i(vmn) p_supply p_vddd p_cells
.endc
.end
