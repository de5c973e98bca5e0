# Rolid

Rolid is an 8-bit, 250 MS/s current-steering transmit DAC for a radio chip on IHP SG13G2. Its
main figure is at least 55 dBc SFDR for full-scale tones up to 100 MHz. It is linearised by
time-relaxed interleaving dynamic element matching return-to-zero (TRI-DEMRZ): two sub-DACs
alternate at half rate and their outputs are summed; one holds the sample on randomly chosen
cells while the other returns to an exact differential zero on a random, balanced choice of
cells. Each sub-DAC has 16 unary cells of 16 LSB and binary cells of 1, 1, 2, 4 and 8 LSB (the
second 1-LSB cell, the spare, only balances the zero). The full-scale differential output
current is 4.0 mA into 25 ohm from each output to the 2.5 V supply (50 ohm differential).

Every part of the architecture's order of work is built. The whole DAC is transistors at every
corner; `rolid_unary` (one sub-DAC's 16 unary cells with their switches and dummies) is drawn
common-centroid by a klayout.db script, extracted and simulated in place in both sub-DACs; the
SystemVerilog TRI-DEMRZ decoder drives the drivers through d_cosim (Icarus) and kit standard
cells in the step and ramp benches, goes through the kit's stock OpenROAD flow, and runs in kit
transistors in the power bench; a Python model with its parameters from block runs of the same
netlists gives the SFDR and SNDR rows over 20 mismatch samples at every corner. The datasheet is
`doc/datasheet.md`. What is not met stands in `signoff/pending`.

## Block diagram

```
 code[7:0] --> decoder (1.2 V, sg13_lv) --sel_a[20:0]--> 21 drivers A --gp/gn--> array A --+
 (benches: d_cosim, kit buffers)       --sel_b[20:0]--> 21 drivers B --gp/gn--> array B --+ outp/outn
   clk ----> clock buffer 1.2 -> 2.5 V --ck--> all 42 drivers                              | summed
 iref (bench, 125.5 uA) --> cascode bias mirror --vbn, vbc--> arrays A and B   25 ohm to vdd <--+ each side
```

| Block | File | What it is |
|---|---|---|
| `rolid_bias` | `spice/rolid_bias.sp` | Low-voltage cascode mirror: 8 unit sources and cascodes take iref = 8 I_u; vbc = vbn + iref x 3.98 kohm; MIM decoupling on both lines. |
| `rolid_unary` | `spice/rolid_unary.sp`, `layout/rolid_unary.py` | One sub-DAC's 16 unary cells: cascoded hv NMOS source of 16 I_u (80u/4u, 320 um2), hv NMOS switch pair (20u/0.45u), dummy ring. Drawn: 16 x 8 unit pairs common-centroid (one quadrant mirrored about both axes), cascodes and switch pairs in one column a cell below, matched drain tracks; 17,021 um2. |
| `rolid_binary` | `spice/rolid_binary.sp` | Cells of 1, 1, 2, 4, 8 I_u from the same unit device (5u/4u), same current densities. |
| `rolid_driver` | `spice/rolid_driver.sp` | Latched switch driver: 1.2 V input, level shift to 2.5 V, register on the rising edge of ck, cross-coupled NAND output stage whose outputs cross high (one switch always conducts). |
| `rolid_clkbuf` | `spice/rolid_clkbuf.sp` | 1.2 V clk to a 2.5 V ck pulse (0.43 to 0.59 ns) for all 42 drivers, its end cut by a series device so that it never races the 1.2 V side. |
| `rolid_core` | `spice/rolid_core.sp` | Bias and both sub-DACs' arrays (parent). |
| `rolid_top` | `spice/rolid_top.sp` | `rolid_core`, 42 drivers, clock buffer (parent). |
| `rolid_decoder` | `rtl/rolid_decoder.sv`, `flow/` | TRI-DEMRZ selection in SystemVerilog: PRBS31 from the dense seed, 10 steps a clock, rotation, balanced zero, a full-period stage on the rising clk and a falling-edge retime; asynchronous reset puts both sub-DACs at their zero. 116 registers, 456 kit cells; routed by the stock flow on a 175 um die. |
| model | `model/dac.py`, `model/blocks.py`, `model/bench.py` | Behavioural model of the output current and the block runs that give its parameters (section Model). |
| golden selection | `model/tridemrz.py` | TRI-DEMRZ cell selection (hold, zero, PRBS31 with the dense seed, alternation), bit-exact reference for the decoder; writes the vectors in `tests/cases/`. |
| decoder in the benches | `benches/rolid_cosim.sv`, `benches/top_cosim.inc`, `benches/cosim_sets.py` | `rolid_decoder` in d_cosim (Icarus) with its code stream, reset, a prime pulse that brings cycle 0 to the drivers before their first clock, and a clock gate for the step bench's held cycles; its 42 outputs reach `rolid_top` through kit sg13g2_buf_4 cells. |
| decoder in transistors | `benches/power_run.py`, `benches/decoder_netlist.py` | The power bench synthesises `rolid_decoder` (yosys, the kit's typical Liberty) at run time and simulates its kit-cell netlist for 36 clocks of the test tone beside `rolid_top`. |
| spectrum | `model/spectrum.py` | SFDR and SNDR of the continuous output with its hold, DC bin apart. |
| extraction joiner | `layout/merge_fingers.py` | Joins Magic's finger-by-finger extraction into the drawn devices for simulation. |

![rolid_unary](doc/img/rolid_unary.png)

The drawn `rolid_unary` (`make layout-png`): the source array with its dummy ring above, one
column a cell with the cascode and switch pair below, and the outp and outn buses.

## Model

The Python model (`model/dac.py`) writes the output current as held levels and one charge at
every clock edge. The held level of cycle n is the static I_d of that cycle's selection: each
cell's current, corrected by its output conductance for the level of its output, into the
25 ohm loads, plus output noise of the density that .noise gives. The charge of an edge adds,
for every cell that switches, its delay against the common delay (rise or fall) and its own
random driver skew, its glitch charge scaled by weight, and the charge of its tail
capacitance moved between the two output levels. The selection is the golden
`model/tridemrz.py`, so randomization on and off, the alternation and the image at fs/2 - f_in
come out of the same code as the vectors and the decoder's bench.

Every parameter comes from block runs of the netlist that signoff hands the bench, at the same
corner and mismatch sample (`model/blocks.py`), in one command bench run:

| Parameter | Block run |
|---|---|
| 42 cell currents | .dc of `rolid_core` (extracted `rolid_unary`), each cell alone on outp |
| Output conductance and capacitance per I_u | .ac of outp at 1 kHz and 100 MHz, every cell on outp and every cell on outn |
| Output noise | .noise of I_d at 10 MHz, midscale, loads noiseless |
| Rise and fall delay, glitch charge | 11.5 ns transient of the clock buffer and four drivers on four cells of an extracted `rolid_unary`, clock and data through kit cells |
| Random skew | the spread of the same four drivers' gate crossings |

The bench `model` runs full-scale tones at 5, 20, 40, 60, 80 and 99.5 MHz on 4096 samples with
randomization on and off and prints the worst tone's `sfdr_db`, `sndr_db`, `sfdr_off_db` and
`image_dbc`. The bench `agree` sweeps the 64 agreement selections in the same .dc as the cell
currents and prints the rms difference `rms_lsb`. `make model-sweep` runs 20 tones from 5 to
100 MHz on every model sample of the last sign-off and records the results in
`doc/model_sweep.md` and `doc/model_sweep.csv`.

## Decoder timing

The decoder computes `sel` in a full-period stage on the rising `clk` and retimes it on the
falling `clk`; the drivers take it on the next rising `ck`, 0.30 to 0.42 ns after `clk`. The
drivers' level shift sets the latest `sel` arrival: at ss_hot the data must reach a driver
1.08 ns after the falling `clk` for `driver_delay` to stay within 500 ps (driver bench with the
data delayed, five corners, in the design notes). `flow/constraint.sdc` asks `sel` to settle
1.02 ns after the falling `clk` at the slow library, and to hold past the end of the `ck` pulse.
The routed decoder changes `sel` 0.53 to 0.66 ns after the falling `clk` at the typical library,
0.82 to 1.02 ns at the slow one and 0.36 to 0.45 ns at the fast one (bench `flow`, 5 % derate).

## Results

Made by `signoff run signoff/rolid.toml -j 6` at commit 4fbaf22 on 2026-12-20 (later commits change documents and comments only), this machine
(8 cores): 2955 s and 186 CPU-minutes, verdict SIGNOFF OPEN (every failed item stands in
`signoff/pending`), faults check 2 of 2 caught. `rolid_unary` is simulated from its extraction
(capacitance only, fingers joined into the drawn devices) in both sub-DACs; every other block
from its SPICE netlist with estimated wire loads. signoff labels a row "on the schematic"
while any block it reads is unextracted, so the rows the specification judges on extracted
transistors are met with the unary arrays extracted and the binary cells, bias and drivers as
schematics.

| Row (specification) | Limit | Worst value | Where | State |
|---|---|---|---|---|
| `full_scale_current` I_FS, A and B holding | 3.88 .. 4.12 mA | 3.9997 .. 4.0032 mA | ss_hot, ff_hot | met |
| `settling` full-scale step to 0.5 LSB | <= 2.5 ns | 2.027 ns | ss_hot (tt 1.409) | met |
| `unary_mismatch` sigma, mean of 20 seeds | <= 0.5 % | 0.176 % | tt | met |
| `output_noise` at 10 MHz, midscale | <= 35 pA/rtHz | 23.99 pA/rtHz | ff_hot | met |
| `power`, both supplies, loads excluded | <= 48 mW | 30.19 mW, decoder not included | tt | met, without the decoder |
| `conversion_tt` 128-sample tone, 99.6 MHz, SFDR | >= 50 dBc | 55.77 dBc | tt | met |
| `conversion` 32-code ramp, end-point error | <= 0.5 LSB | 0.003 LSB | sf_cold | met at all five corners |
| `sfdr` model, 5 to 100 MHz, 20 seeds | >= 55 dBc | not measured | | pending: the model |
| `sndr` model | >= 45 dB | not measured | | pending: the model |
| `model_agreement` | <= 0.25 LSB | not measured | | pending: the model |
| `decoder_bench`, `decoder_reset`, `decoder_slack`, `decoder_route` | 0, 0, >= 0 ns, 0 | not measured | | pending: the decoder |
| `sfdr_stretch` (stretch) | >= 62 dBc | not measured | | with the model |
| `static_inl` (stretch), 20 seeds | <= 0.5 LSB | 0.188 LSB | tt sample 2 | met |
| `offset` (report), 20 seeds | | -0.156 .. 0.112 LSB | tt | report |
| `sfdr_randomization_off` (report) | | not measured | | with the model |

| Row (project's own) | Limit | Worst value | Where | State |
|---|---|---|---|---|
| `sine_tt_sndr` 128-sample tone, 0 to 100 MHz | >= 44 dB | 48.21 dB | tt | met |
| `ab_gain_sigma` A/B gain difference, sigma of 20 seeds | <= 0.09 % | 0.054 % | tt | met |
| `unary_mismatch_ss_cold` sigma, mean of 20 seeds | <= 0.25 % | 0.192 % | ss_cold | met |
| `driver_crossing` gates cross above switch turn-on | >= 0 V | 0.126 V | ss_cold | met |
| `driver_flip` every edge takes new data | 1 | 1 | all corners | met |
| `driver_state` latch states hold at the operating point | 1 | 1 | all corners | met |
| `driver_hold` gate movement, periods without new data | <= 10 mV | 2.7 mV | ff_hot | met |
| `driver_pending` gate movement, data change to its edge | <= 10 mV | 3.6 mV | ss_hot | met |
| `clock_pulse_hold` ck pulse ends before the data changes | >= 0 ps | 824 ps | ss_hot | met |
| `clock_delay` clk to ck | <= 500 ps | 417.9 ps | ss_hot | met |
| `driver_delay` ck to gate crossing | <= 500 ps | 479.5 ps | ss_hot | met |

The driver rows take the worst of three runs a corner (the corner's own supplies, and each
supply at its other extreme), with the drivers loaded by the extracted unary array. The
power splits into 20.74 mW for the arrays and bias (static bench, code 128), 42 drivers at
242.5 uW each, 3.34 mW for the clock buffer (driver bench, every clock toggling), and 0.23 mW
for the 43 kit cells that stand for the decoder's output stage, all at tt. The power figure
above leaves the decoder out. The power bench now adds the decoder's synthesised netlist in
kit transistors (`p_decoder_mw`, design review DR4; the architecture budgets 6 mW for it); that
bench has not yet run whole with it (design notes).

`signoff run signoff/rolid_unary.toml` (the drawn array alone, kind analog): DRC 0 errors, LVS
match, output capacitance 150.9 fF at tt against 560 fF, the planted wrong-drain fault caught
by LVS; SIGNOFF PASS.

The crossed corners (14 crossings of the supply, temperature, process and passive ranges,
outside CI) and their figures are in the design notes. Every run met its bench's rows.

The transistor tone's spectrum (`make`, power bench at tt):

![spectrum](doc/img/sine_tt.png)

The 32-code ramp with TRI-DEMRZ running (ramp bench at tt):

![ramp](doc/img/ramp_tt.png)

`.ci/run` runs `make test`: the tests, the drawn array's configuration, then the whole
sign-off; it prints the pending list, its wall time and its CPU time. Its last run, on a clean
clone of commit ff4dfc7 with an empty HOME on this machine (8 cores, one more simulation
running beside it), passed 67 tests and ended SIGNOFF PASS for `rolid_unary.toml`, but SIGNOFF
FAIL for `rolid.toml`: the static bench at sf_cold did not finish within its 5-minute time-out
(every other item as in the table above, faults 2 of 2). The time-out is now 15 minutes; that
run alone takes 276 s on an idle machine, since some codes still need gmin stepping. Wall time
3084 s, CPU time 198 minutes, over the architecture's 30 minutes and 180 CPU-minutes (pending
item `ci_time`); the power bench alone took 38 minutes.

## Tools the project needs

- `ngspice` (45) and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), for the circuits.
- `signoff`, the project's sign-off tool: `signoff run signoff/rolid.toml` judges every row of
  the specification (the locked `signoff/rolid.limits.toml`) and the project's own rows. Only a
  last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
  stands in `signoff/pending`.
- Python 3 with numpy, scipy, matplotlib and pytest (installed by the make targets when
  missing), and a Python with the klayout module (`$PYTHON_EXE`) for the layout script.
- Magic, which signoff runs to extract the drawn array.
- Icarus Verilog (`iverilog -g2012`, `vvp`) for the decoder's RTL bench, and the
  OpenROAD-flow-scripts under `$FLOW_HOME` (yosys, openroad) for its flow.

## Commands

- `make` converts the 128-sample test tone (99.6 MHz) with the whole DAC at tt, prints SFDR,
  SNDR and power, and writes the spectrum to `build/spectrum.png`.
- `make test` draws and extracts `rolid_unary`, runs the tests (`pytest`) and the sign-off of
  each configuration in `signoff/` (`rolid_unary.toml`, then `rolid.toml`).

While designing, `make sim-BENCH CORNER=C` runs one bench at one corner, `make vectors`
regenerates the vector files from the golden model, and `make cosim` the decoder's code streams
and step set for d_cosim. `make gds` draws the unary array,
`make layout` also extracts it, `make layout-png` redraws its picture, and `make crossings`
runs each block's shortest bench at the crossed corners.

`make rtl` runs the decoder's RTL bench in Icarus against the golden selection (bench `rtl`),
and `make flow` runs the kit's stock OpenROAD flow on the decoder into `build/flow`, then
times the routed block at the slow and fast libraries (bench `flow`).
