* Rolid ramp: the whole DAC converts 64 codes (0, 4, .., 252), one clock period each, with
* TRI-DEMRZ running, after 4 clocks of preamble. The post script reads each code's settled
* level and its error against the end-point line.
.include benches/top_fixture.inc
.include tests/cases/vec_ramp.inc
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
save v(clk) i(vmp) i(vmn)
tran 10p 275n 0 50p
wrdata ramp.txt v(clk) i(vmp) i(vmn)
.endc
.end
