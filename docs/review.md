# Review table

One line for each finding of the design review of the plan (DR1 to DR9): the test or run in the
project that shows it, or the issue that brings it. "Bench" means a `signoff/rolid.toml` bench,
run by `signoff run signoff/rolid.toml` at the corners its rows name; "test" means a pytest test
under `tests/`, run by `make test`. Figures are in the README's table, with the run that made
them.

| ID | Finding | Covered by | State |
|---|---|---|---|
| DR1 | The A/B gain difference leaves an image at fs/2 - f_in that randomization does not remove. | Bench `static` prints `ifs_ma` with A holding and with B holding, and `ab_gain_pct`; with mismatch samples it shows the spread of g_A - g_B. The model's `image_dbc` comes with the model (issue 3). | static: built; image: open (pending `model`) |
| DR2 | Unary mismatch arithmetic: 190 um2 per unary cell at Vov about 0.5 V for <= 0.25 % at ss_cold. | Row `unary_mismatch` (bench `mismatch`, 20 fixed-seed samples at tt); the sizing and its arithmetic beside the source devices in `rolid_unary`. Model rows at ss_cold come with the model (issue 3). | built |
| DR3 | A full-scale tone's mean I_d = -1 I_u: a DC spur that would set SFDR. | Test `tests/test_spectrum.py`: an ideal 8-bit test tone (N = 128 and N = 4096) measures quantisation-limited SFDR and SNDR with the DC bin left out; the offset is reported apart. | built |
| DR4 | The power row could not see the decoder. | The README says that the power figure leaves the decoder out; `decoder` stands in `signoff/pending`; the power bench adds the decoder's synthesised netlist with the decoder (issue 3). | open (pending `decoder`) |
| DR5 | LFSR reset to 1 leaves randomization nearly off for hundreds of clocks. | Test `tests/test_tridemrz.py`: from the dense seed the ten random bits are balanced from the first clock (and seed 1 fails the same test); the vectors carry 4 clocks of preamble and the benches set the drivers' latch states from the first vector. The RTL bench's bit-for-bit match comes with the decoder (issue 3). | golden: built; RTL: open |
| DR6 | The corners missed the level shift's worst case; settling taken to the held level passed a cell that never steered. | Row `settling` (bench `step`) at every corner including sf_cold, to the DC level of the same selection in `rolid_core`; bench `driver` runs each corner with vddd at both extremes; planted fault `tests/faults/driver_no_flip_sf_cold.patch` (a level shift that cannot flip at sf_cold) is caught by row `settling` (faults check of the run named in the README). | built |
| DR7 | The decoder's half-period path was never timed at the slow library. | The decoder's flow rows at the slow (1.08 V) and fast libraries (issue 3). | open (pending `decoder`) |
| DR8 | A whole sign-off would take about 10 hours. | The simulation budget of the architecture: long transients at tt only, step <= 30 ns; `.ci/run` prints its wall time and the README records the last run's. | built |
| DR9 | NMOS switches driven with a low crossing turn both off at each edge. | Bench `driver`: row `driver_crossing` (crossing above the switch's turn-on level at every corner, vddd at both extremes); planted fault `tests/faults/driver_low_crossing.patch` caught by row `settling` (faults check of the run named in the README); rows `driver_hold` and `driver_pending` keep the gates quiet between data changes. | built |
