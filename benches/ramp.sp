* rolid ramp
.include benches/top_fixture.inc
.include benches/top_cosim.inc
.include tests/cases/cosim_ramp.inc

.control
* decoder compiled here, by the Icarus on PATH that loads it
shell iverilog -g2012 -o rolid_cosim.vvp $ROOT/benches/rolid_cosim.sv $ROOT/rtl/rolid_decoder.sv
shell cp $ROOT/tests/cases/cosim_ramp.mem cosim_codes.mem
echo 0 > cosim_skip.txt

* klu: about 30 % faster on the step bench, same waveform to the last printed digit
option klu
option reltol=1e-3
* ngspice cuts trtol from 7 to 1 once any XSPICE device is present; keep the default
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) i(vmp) i(vmn)
save v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sa15) v(sa16) v(sa17) v(sa18) v(sa19) v(sa20) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14) v(sb15) v(sb16) v(sb17) v(sb18) v(sb19) v(sb20)
tran 10p 39n 0 50p
wrdata ramp.txt v(clk) i(vmp) i(vmn)
wrdata selection.txt v(sa0) v(sa1) v(sa2) v(sa3) v(sa4) v(sa5) v(sa6) v(sa7) v(sa8) v(sa9) v(sa10) v(sa11) v(sa12) v(sa13) v(sa14) v(sa15) v(sa16) v(sa17) v(sa18) v(sa19) v(sa20) v(sb0) v(sb1) v(sb2) v(sb3) v(sb4) v(sb5) v(sb6) v(sb7) v(sb8) v(sb9) v(sb10) v(sb11) v(sb12) v(sb13) v(sb14) v(sb15) v(sb16) v(sb17) v(sb18) v(sb19) v(sb20)
rusage all
.endc
.end
