# Rolid

Rolid is an 8-bit, 250 MS/s current-steering transmit DAC for a radio chip on IHP SG13G2. Its
main figure is at least 55 dBc SFDR for full-scale tones up to 100 MHz. It is linearised by
time-relaxed interleaving dynamic element matching return-to-zero (TRI-DEMRZ): two sub-DACs
alternate at half rate and their outputs are summed; one holds the sample on randomly chosen
cells while the other returns to an exact differential zero on a random, balanced choice of
cells. Each sub-DAC has 16 unary cells of 16 LSB and binary cells of 1, 1, 2, 4 and 8 LSB (the
second 1-LSB cell, the spare, only balances the zero). The full-scale differential output
current is 4.0 mA into 25 ohm from each output to the 2.5 V supply (50 ohm differential).

This state of the project (step 1 of the architecture's Order of work) is the whole DAC as first-cut transistors,
driven by TRI-DEMRZ selection vectors from the golden Python model, converting a ramp and a
sine at the typical corner, with a bench for every transistor row of the specification. The
Python model of the specification's SFDR and SNDR rows, the SystemVerilog decoder, the drawn
unary array and the datasheet come later; `signoff/pending` lists them.

## Block diagram

```
 code[7:0] --> decoder (1.2 V, sg13_lv) --sel_a[20:0]--> 21 drivers A --gp/gn--> array A --+
 (now: TRI-DEMRZ vectors from Python)    --sel_b[20:0]--> 21 drivers B --gp/gn--> array B --+ outp/outn
   clk ----> clock buffer 1.2 -> 2.5 V --ck--> all 42 drivers                              | summed
 iref (bench, 125.5 uA) --> cascode bias mirror --vbn, vbc--> arrays A and B   25 ohm to vdd <--+ each side
```

| Block | File | What it is |
|---|---|---|
| `rolid_bias` | `spice/rolid_bias.sp` | Low-voltage cascode mirror: 8 unit sources and cascodes take iref = 8 I_u; vbc = vbn + iref x 3.98 kohm; MIM decoupling on both lines. |
| `rolid_unary` | `spice/rolid_unary.sp` | One sub-DAC's 16 unary cells: cascoded hv NMOS source of 16 I_u (80u/4u, 320 um2), hv NMOS switch pair (20u/0.45u), edge dummies. |
| `rolid_binary` | `spice/rolid_binary.sp` | Cells of 1, 1, 2, 4, 8 I_u from the same unit device (5u/4u), same current densities. |
| `rolid_driver` | `spice/rolid_driver.sp` | Latched switch driver: 1.2 V input, level shift to 2.5 V, register on the rising edge of ck, cross-coupled NAND output stage whose outputs cross high (one switch always conducts). |
| `rolid_clkbuf` | `spice/rolid_clkbuf.sp` | 1.2 V clk to the 2.5 V ck of all 42 drivers. |
| `rolid_core` | `spice/rolid_core.sp` | Bias and both sub-DACs' arrays (parent). |
| `rolid_top` | `spice/rolid_top.sp` | `rolid_core`, 42 drivers, clock buffer (parent). |
| golden selection | `model/tridemrz.py` | TRI-DEMRZ cell selection (hold, zero, PRBS31 with the dense seed, alternation), bit-exact reference for the decoder; writes the vectors in `tests/cases/`. |
| spectrum | `model/spectrum.py` | SFDR and SNDR of the continuous output with its hold, DC bin apart. |

## Results

Made by `.ci/run` (`make test`: pytest, then `signoff run signoff/rolid.toml`) on a clean
clone of commit 6f4136b on 2026-12-19, this machine (8 cores); the figures equal those of an
earlier `signoff run -j 6` at commit b4fd4df, which has the same circuits. Every block is
simulated from its SPICE netlist: no layout is drawn yet, so the rows that the specification
judges on extracted transistors are met on the schematic only, with estimated wire loads. The
verdict was SIGNOFF OPEN: every failed item stands in `signoff/pending`; the faults check
(two planted driver faults, each caught by row `settling`) passed.

| Row (specification) | Limit | Worst value | Where | State |
|---|---|---|---|---|
| `full_scale_current` I_FS, A and B holding | 3.88 .. 4.12 mA | 3.9997 .. 4.0032 mA | ss_hot, ff_hot | met (schematic) |
| `settling` full-scale step to 0.5 LSB | <= 2.5 ns | 2.07 ns | ss_hot (tt 1.40) | met (schematic) |
| `unary_mismatch` sigma, mean of 20 seeds | <= 0.5 % | 0.180 % | tt | met (schematic) |
| `output_noise` at 10 MHz, midscale | <= 35 pA/rtHz | 23.99 pA/rtHz | ff_hot | met |
| `power`, both supplies, loads excluded | <= 48 mW | 29.75 mW, decoder not included | tt | met, without the decoder |
| `sfdr` model, 5 to 100 MHz, 20 seeds | >= 55 dBc | not measured | | pending: the model |
| `sndr` model | >= 45 dB | not measured | | pending: the model |
| `model_agreement` | <= 0.25 LSB | not measured | | pending: the model |
| `sfdr_stretch` (stretch) | >= 62 dBc | not measured | | with the model |
| `static_inl` (stretch), 20 seeds | <= 0.5 LSB | 0.164 LSB | tt sample 7 | met (schematic) |
| `offset` (report), 20 seeds | | -0.149 .. 0.123 LSB | tt | report |
| `sfdr_randomization_off` (report) | | not measured | | with the model |

| Row (project's own) | Limit | Worst value | Where | State |
|---|---|---|---|---|
| `sine_tt` 128-sample tone, 99.6 MHz, transistors | >= 50 dBc | 55.79 dBc | tt | met |
| `sine_tt_sndr` same tone, 0 to 100 MHz | >= 44 dB | 48.18 dB | tt | met |
| `ramp_tt` (report) 64-code ramp, end-point error | <= 0.5 LSB | 0.0034 LSB | tt | met |
| `driver_crossing` gates cross above switch turn-on | >= 0 V | 0.138 V | sf_cold | met |
| `driver_flip` every edge takes new data | 1 | 1 | all corners | met |
| `driver_state` latch states hold at the operating point | 1 | 1 | all corners | met |
| `driver_hold` gate movement, edge without new data | <= 10 mV | 2.3 mV | ff_hot | met |
| `driver_pending` gate movement, data change to its edge | <= 10 mV | 0.9 mV | ss_hot | met |
| `clock_pulse_hold` ck pulse ends before the data changes | >= 0 ps | 521 ps | ss_hot | met |
| `clock_delay` clk to ck | <= 500 ps | 464 ps | ss_hot | met |
| `driver_delay` ck to gate crossing | <= 500 ps | 491 ps | ss_hot | met |

Other figures of the same run: I_FS with A holding equals I_FS with B holding at every corner
without mismatch; over 20 seeds at tt the A/B gain difference `ab_gain_pct` lies between -0.110
and +0.135 % (the design review's DR1: the image at fs/2 - f_in is half of it); the power splits
into about 20.7 mW for the arrays and bias (static bench), 42 drivers at 269 uW each and
3.4 mW for the clock buffer at tt (driver bench, every clock toggling), with 0.43 mW of it from
vddd. The power figure leaves the decoder out until the decoder exists (design review DR4); the
architecture budgets 6 mW for it.

The transistor tone's spectrum (`make`, power bench at tt):

![spectrum](doc/img/sine_tt.png)

The 64-code ramp with TRI-DEMRZ running (ramp bench at tt):

![ramp](doc/img/ramp_tt.png)

Last CI run (`.ci/run` on a clean clone of commit 6f4136b, this machine, 8 cores, empty HOME):
67 tests passed, SIGNOFF OPEN, wall time 1053 s.

## Tools the project needs

- `ngspice` (45) and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), for the circuits.
- `signoff`, the project's sign-off tool: `signoff run signoff/rolid.toml` judges every row of
  the specification (the locked `signoff/rolid.limits.toml`) and the project's own rows. Only a
  last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
  stands in `signoff/pending`.
- Python 3 with numpy, scipy, matplotlib and pytest (installed by the make targets when
  missing).

## Commands

- `make` converts the 128-sample test tone (99.6 MHz) with the whole DAC at tt, prints SFDR,
  SNDR and power, and writes the spectrum to `build/spectrum.png`.
- `make test` runs the tests (`pytest`) and the sign-off (`signoff run signoff/rolid.toml`).

While designing, `make sim-BENCH CORNER=C` runs one bench at one corner, and `make vectors`
regenerates the vector files from the golden model.
