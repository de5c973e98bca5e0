* rolid power
.include benches/top_fixture.inc
.include benches/top_cosim.inc
* part @PART@ of the tone; benches/power_run.py fills in the part, its first cycle and stop
.include tests/cases/cosim_sine_@PART@.inc

.control
* decoder compiled here, by the Icarus on PATH that loads it
shell iverilog -g2012 -o rolid_cosim.vvp $ROOT/benches/rolid_cosim.sv $ROOT/rtl/rolid_decoder.sv
shell cp $ROOT/tests/cases/cosim_sine.mem cosim_codes.mem
echo @SKIP@ > cosim_skip.txt

* klu: about 30 % faster on the step bench, same waveform to the last printed digit
option klu
* reltol 1e-3: within 0.02 mW and 0.06 dB of a run at 1e-4 (tt, design notes)
option reltol=1e-3
* ngspice cuts trtol from 7 to 1 once any XSPICE device is present; keep the default
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(vdd) v(vddd) i(vmp) i(vmn) i(vdd) i(vddd) i(vcells)
save v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sa15) v(sa16) v(sa17) v(sa18) v(sa19) v(sa20) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14) v(sb15) v(sb16) v(sb17) v(sb18) v(sb19) v(sb20)
tran 10p @STOP@n 0 50p
let p_supply = -v(vdd)*i(vdd) - v(vddd)*i(vddd)
let p_vddd = -v(vddd)*i(vddd)
let p_cells = v(vddd)*i(vcells)
wrdata power.txt v(clk) i(vmp) i(vmn) p_supply p_vddd p_cells
wrdata selection.txt v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sa15) v(sa16) v(sa17) v(sa18) v(sa19) v(sa20) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14) v(sb15) v(sb16) v(sb17) v(sb18) v(sb19) v(sb20)
rusage all
.endc
.end
