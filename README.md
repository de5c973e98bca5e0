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
corner. Every analog leaf (the unary array, the binary cells, the bias mirror, the switch
driver and the clock buffer) is drawn by a klayout.db script, extracted with capacitance only
and simulated in place in every bench; the kit's stimulus cells are simulated from their own
layouts, extracted the same way. The parents `rolid_core` and `rolid_top` stay schematics
with the floorplan's estimated wires. The
SystemVerilog TRI-DEMRZ decoder drives the drivers through d_cosim (Icarus) and kit standard
cells in the step, ramp and power benches, goes through the kit's stock OpenROAD flow, and runs
in kit transistors beside the power bench's tone; a Python model with its parameters from block runs of the same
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
| `rolid_bias` | `spice/rolid_bias.sp`, `layout/rolid_bias.py` | Low-voltage cascode mirror: 8 unit sources and cascodes take iref = 8 I_u; vbc = vbn + iref x 3.98 kohm; MIM decoupling on both lines. Drawn: the reference as four of the unary array's unit pairs, 2 x 2 in a ring of 12 dummy pairs; the rppd strips between dummy strips; the two MIMs; its vss pin a TopMetal2 spine on the block's axis; 5941 um2. |
| `rolid_unary` | `spice/rolid_unary.sp`, `layout/rolid_unary.py` | One sub-DAC's 16 unary cells: cascoded hv NMOS source of 16 I_u (80u/4u, 320 um2), hv NMOS switch pair (20u/0.45u), dummy ring. Drawn: 16 x 8 unit pairs common-centroid (one quadrant mirrored about both axes), cascodes and switch pairs in one column a cell below, matched drain tracks; 17,021 um2. |
| `rolid_binary` | `spice/rolid_binary.sp`, `layout/rolid_binary.py` | Cells of 1, 1, 2, 4, 8 I_u from the same unit device (5u/4u), same current densities. Drawn: the unary array's unit pairs, 3 x 3 common-centroid (b4 on the corners, b3 on the sides' middles, b2 in the centre, b0 and b1 one finger each of two pairs) in a dummy ring; cascodes and switch pairs in five columns at the unary pitch; vss as in the unary array; 2872 um2. |
| `rolid_driver` | `spice/rolid_driver.sp`, `layout/rolid_driver.py` | Latched switch driver: 1.2 V input, level shift to 2.5 V, register on the rising edge of ck, cross-coupled NAND output stage whose outputs cross high (one switch always conducts). Drawn at the arrays' 10 um pitch, 44.8 um tall, gp and gn halves mirror-symmetric, gp and gn pins under the arrays' gate stubs, rails that join by abutment; 456 um2. |
| `rolid_clkbuf` | `spice/rolid_clkbuf.sp`, `layout/rolid_clkbuf.py` | 1.2 V clk to a 2.5 V ck pulse (0.45 to 0.80 ns) for all 42 drivers, its end cut by a series device so that it never races the 1.2 V side. Drawn on the core's axis, the output stage centred, ck leaving on the axis on a 6 um Metal4/Metal5 strap; 3478 um2. |
| `rolid_core` | `spice/rolid_core.sp` | Bias and both sub-DACs' arrays (parent). |
| `rolid_top` | `spice/rolid_top.sp` | `rolid_core`, 42 drivers, clock buffer (parent). |
| `rolid_decoder` | `rtl/rolid_decoder.sv`, `flow/` | TRI-DEMRZ selection in SystemVerilog: PRBS31 from the dense seed, 10 steps a clock, rotation, balanced zero, a full-period stage on the rising clk and a falling-edge retime; asynchronous reset puts both sub-DACs at their zero. 116 registers, 456 kit cells; routed by the stock flow on a 175 um die. |
| model | `model/dac.py`, `model/blocks.py`, `model/bench.py` | Behavioural model of the output current and the block runs that give its parameters (section Model). |
| golden selection | `model/tridemrz.py` | TRI-DEMRZ cell selection (hold, zero, PRBS31 with the dense seed, alternation), bit-exact reference for the decoder; writes the vectors in `tests/cases/`. |
| decoder in the benches | `benches/rolid_cosim.sv`, `benches/top_cosim.inc`, `benches/cosim_sets.py` | `rolid_decoder` in d_cosim (Icarus) with its code stream, reset, a prime pulse that brings cycle 0 to the drivers before their first clock, edges that bring a later part of the tone to its first cycle, and a clock gate for the step bench's held cycles; its 42 outputs change as late after the falling `clk` as the routed decoder's at the library of the corner's `vddd`, and reach `rolid_top` through kit sg13g2_buf_4 cells. |
| decoder in transistors | `benches/power_run.py`, `benches/decoder_netlist.py` | The power bench synthesises `rolid_decoder` (yosys, the kit's typical Liberty) at run time and simulates its kit-cell netlist for 9 clocks of the test tone (8 measured) beside the four parts of the tone. |
| spectrum | `model/spectrum.py` | SFDR and SNDR of the continuous output with its hold, DC bin apart. |
| extraction joiner | `layout/merge_fingers.py` | Joins Magic's finger-by-finger extraction into the drawn devices for simulation, names them after the schematic's devices, and joins the floating bodies of poly resistors to vss. |

Each drawn leaf has its own configuration of kind analog (`signoff/rolid_unary.toml`,
`rolid_binary.toml`, `rolid_bias.toml`, `rolid_driver.toml`, `rolid_clkbuf.toml`): DRC, LVS,
its extraction, a row on the block alone at tt and two extreme corners, and a planted drawing
fault that LVS refuses.

The sign-off's DRC runs the kit's KLayout deck, whose recommended rule TM2.bR (5.0 um beside a
TopMetal2 line wider than 5.0 um over a facing run of more than 50 um) measures no space
between two parts of one merged polygon, such as the arrays' row straps joined by their pin
bars. `layout/wide_space.py` checks that rule on the merged layer, notches included:
`tests/test_wide_space.py` runs it on the five drawn leaves and on a planted fault, and `make
wide-space` on the built ones. The arrays' TopMetal2 straps are 4.8 um wide, 2.8 um apart.

| Leaf | Row on the block alone | Figure |
|---|---|---|
| `rolid_unary` | output capacitance; source rise above the vss pins and its spread | 153.7 fF; 0.077 and 0.003 mV |
| `rolid_binary` | output capacitance; source rise and spread | 18.0 fF; 0.060 and 0.004 mV |
| `rolid_bias` | rise of the reference's sources above the vss pin | 0.083 mV (row 0.1 mV) |
| `rolid_driver` | gp/gn load imbalance | 0.10 fF (row 0.2 fF) |
| `rolid_clkbuf` | clk to ck into the 1.85 pF estimated tree | 429.9 ps at ss_hot (row 500 ps) |

The drawings (`make layout-png`): the unary array (source array with its dummy ring above,
one column a cell with cascode and switch pair below, the output buses and the vss straps up
to the TopMetal2 pin bars at each side), the binary cells, the bias mirror, the driver and the
clock buffer:

![rolid_unary](doc/img/rolid_unary.png)

![rolid_binary](doc/img/rolid_binary.png)

![rolid_bias](doc/img/rolid_bias.png)

![rolid_driver](doc/img/rolid_driver.png)

![rolid_clkbuf](doc/img/rolid_clkbuf.png)

### Connecting vss and the supplies

The unary array's ground point is its two vss pins, the 5 um TopMetal2 bars along the left and
right edges of the array. An integrator must tie both bars along their whole length to a wide
TopMetal2 ground strap of the core, so that the sources' 4.0 mA return from both sides, and tie
no other vss shape. The binary cells' two bars are tied the same way. The bias reference's vss
pin, a TopMetal2 spine on the bias block's axis, must reach that strap at the point where the
equal returns of A and B meet, on the core's mirror axis, by at most 0.8 ohm, and never through
either array's bar, because its line carries iref and 11 ohm of it would move every cell by
0.55 %. The bench `rail` of `signoff/rolid_unary.toml` computes every unit's source rise above
the pins from the drawn shapes and the kit's typical sheet, via and contact resistances: 0.077
mV at worst and 0.003 mV between the cells' means (0.1125 mV with one bar tied alone). The same
bench gives the binary cells 0.060 mV and the bias reference 0.083 mV.

A row of 21 drivers joins its vdd, vss and vddd rails by abutment and must be fed at both ends:
in the middle of the row the edge currents then drop 8.7 mV on vdd, 19 mV on the middle vss
rail and 15.7 mV on vddd for the 0.1 ns of an edge, computed from the drawn shapes (design
notes, Drawing rolid_driver). The clock buffer's vdd and vss are pins at both ends of its
rails; at the ck edge's 38 mA peak (ff_hot) its supply and output paths drop 28.5 mV, about
0.75 ohm, which moved its clk to ck delay by 1 ps in a run with that resistance added.

## Floorplan and wire loads

The core is not drawn yet. Its floorplan places the two sub-DACs mirror-symmetric about one
vertical axis. Each side holds its unary array (181 um by 94 um as drawn) and its binary
cells, and the bias mirror sits on the axis, where the vss returns of A and B meet. Under each
sub-DAC stands a row of its 21 drivers at the arrays' column pitch, each driver below its
switch pair. The clock buffer sits on the axis below the two rows and drives the ck tree from
the centre, and the decoder sits below it. Until the core is drawn, `rolid_top` carries the
wires of this floorplan as estimated capacitors at 0.2 fF/um (Metal2 and Metal3), and the
driver bench loads its drivers with the same ones. The clock buffer's own bench loads ck with
1.85 pF: the 210 fF of tree and 42 driver ck inputs of 39.1 fF each (`make driver-ck-load`,
one drawn driver's extraction at tt).

| Net | Estimated length | Capacitor in `rolid_top` |
|---|---|---|
| ck tree, from the axis along both driver rows | about 1 mm | 210 fF on `ck` |
| `sel` line, from the decoder's edge to a driver | at most 250 um | 50 fF on each of `sa0..sa20`, `sb0..sb20` |
| gp/gn line, from a driver to its switch pair | about 40 um | 8 fF on each of the 84 switch-gate lines |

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
corner and mismatch sample (`model/blocks.py`), in one command bench run of two ngspice
sessions, a static and a transient block run:

| Parameter | Block run |
|---|---|
| 42 cell currents | .dc of `rolid_core` (every leaf extracted), each cell alone on outp |
| Output conductance and capacitance per I_u | .ac of outp at 1 kHz and 100 MHz, every cell on outp and every cell on outn |
| Output noise | .noise of I_d at 10 MHz, midscale, loads noiseless |
| Rise and fall delay, glitch charge | 11.5 ns transient of the clock buffer and four drivers on four cells of `rolid_unary`, all extracted, clock and data through the kit cells' extracted layouts |
| Random skew | the spread of the same four drivers' gate crossings |
| A/B gain and delay | none yet (one extraction for both arrays, one ck node), written as zero |

The bench `model` runs full-scale tones at 5, 20, 40, 60, 80 and 99.5 MHz on 4096 samples with
randomization on and off and prints the worst tone's `sfdr_db`, `sndr_db`, `sfdr_off_db` and
`image_dbc`. It also prints `sfdr_budgeted_db`, the worst tone with the systematic A/B budget
(0.02 % gain, 2 ps ck arrival) added in the signs that lower it most, and the A/B skew and gain
that the sample tolerates alone before its SFDR falls to 55 dBc. The bench `agree` sweeps the
64 agreement selections in the same .dc as the cell currents and prints the rms difference
`rms_lsb`. `make model-sweep` runs 20 tones from 5 to
100 MHz on every model sample of the last sign-off and records the results in
`doc/model_sweep.md` and `doc/model_sweep.csv`.

## Decoder timing

The decoder computes `sel` in a full-period stage on the rising `clk` and retimes it on the
falling `clk`; the drivers take it on the next rising `ck`, 0.28 to 0.47 ns after `clk`.
`flow/constraint.sdc` asks `sel` to settle 1.02 ns after the falling `clk` at the slow library,
and to hold past the end of the `ck` pulse. The routed decoder changes `sel` 0.53 to 0.66 ns
after the falling `clk` at the typical library, 0.82 to 1.02 ns at the slow one and 0.36 to
0.45 ns at the fast one (bench `flow`, 5 % derate, 50 fF a port), and the mean arrival of the
21 `sel_a` ports lies 0.74 ps after that of the 21 `sel_b` ports at the slow library. In the
whole-DAC benches d_cosim holds the decoder's outputs back so that `sel` reaches `rolid_top` at
the latest of these times for the library of the corner's `vddd` (1.08, 1.2 and 1.32 V), and
the driver bench changes its data at the same times after its first change. The drivers'
level shift and the `sel` wire make that latest case the slowest: at ss_hot the drawn drivers
take 457 ps from `ck` to the switch gates' crossing with the data 1.05 ns after the falling
`clk`, 43 ps under the 500 ps row.

## Results

Made by the clean-clone `.ci/run` of commit 012528d on 2026-12-24 (empty HOME, this machine
with 8 cores): 440 tests passed; the five leaves' configurations (`rolid_unary.toml`,
`rolid_binary.toml`, `rolid_bias.toml`, `rolid_driver.toml`, `rolid_clkbuf.toml`) each ended
SIGNOFF PASS; `signoff run signoff/rolid.toml` ended SIGNOFF OPEN: spec 26 of 27 items, the
row `settling` missed and standing in `signoff/pending`, faults 4 of 4 caught. Later commits
change documents, the plots and the datasheet, made from that run, the pending list's figures
and a planted fault's description, and add tests of `benches/rail_static.py`, only. Every bench simulates the five drawn leaves'
extractions (capacitance only, fingers joined) and the kit's stimulus cells' extracted
layouts inside the schematic parents, with the floorplan's estimated wires in `rolid_top`;
signoff's table marks every row's netlist as configured, none as schematic. The datasheet
(`doc/datasheet.md`, `make datasheet`) lists every row with its typical and worst value, corner
and sample.

| Row (specification) | Limit | Worst value | Where | Source |
|---|---|---|---|---|
| `full_scale_current` I_FS, A and B holding | 3.88 .. 4.12 mA | 3.9997 .. 4.0032 mA | ss_hot .. ff_hot | transistors |
| `settling` full-scale step to 0.5 LSB | <= 2.5 ns | 4.489 ns, missed (pending) | ss_hot (tt 4.396) | transistors, decoder in d_cosim |
| `unary_mismatch` sigma, mean of 20 samples | <= 0.5 % | 0.175 % | tt | transistors |
| `output_noise` at 10 MHz, midscale | <= 35 pA/rtHz | 23.99 pA/rtHz | ff_hot | transistors, .noise estimate |
| `sfdr` 5 to 100 MHz, 20 samples | >= 55 dBc | 61.79 dBc | sf_cold sample 12 | model |
| `sndr` 0 to 100 MHz, 20 samples | >= 45 dB | 48.03 dB | ss_hot sample 18 | model |
| `power`, both supplies, loads excluded | <= 48 mW | 36.23 mW (34.38 rolid_top and stimulus cells, 1.85 decoder) | tt | transistors, decoder in d_cosim and in kit transistors |
| `model_agreement`, 64 codes, 5 samples | <= 0.25 LSB | 0.004 LSB | ss_hot sample 5 | model against transistors |
| `conversion_tt` 128-sample tone, 99.6 MHz, SFDR | >= 50 dBc | 55.73 dBc | tt | transistors, decoder in d_cosim |
| `conversion` 8-code ramp, end-point error | <= 0.5 LSB | 0.005 LSB | ss_cold | transistors, decoder in d_cosim |
| `decoder_bench`, `decoder_reset` | 0, 0 | 0, 0 | | RTL in Icarus |
| `decoder_slack`, `decoder_route` | >= 0 ns, 0 | +0.0054 ns, 0 | setup at the slow library | routed decoder |
| `sfdr_stretch` (stretch) | >= 62 dBc | 61.79 dBc, 4 of 100 samples below | sf_cold sample 12 | model, missed |
| `static_inl` (stretch), 20 samples | <= 0.5 LSB | 0.173 LSB | tt sample 20 | transistors |
| `offset` (report), 20 samples | | -0.126 .. 0.116 LSB | tt | transistors |
| `sfdr_randomization_off` (report) | | 53.38 .. 67.04 dBc | model samples | model |

Every one of the project's own rows is met; the datasheet gives their figures. Among them, the
model's SFDR with the systematic A/B budget added (`sfdr_budgeted`) is 60.11 dBc at worst
(ss_cold sample 12), and the least A/B skew and gain that a sample tolerates alone before its
SFDR falls to 55 dBc are 5.76 ps and 0.150 %. The drawn drivers take 457 ps from `ck` to the
switch gates' crossing at ss_hot with the decoder's latest `sel` (row `driver_delay`, 500 ps),
their gates stay within 7.6 mV of their rails at a clock edge that brings no new data (row
`driver_hold`, 10 mV), and the drawn clock buffer takes 431 ps from `clk` to `ck` (row
`clock_delay`, 500 ps). The drawn arrays' sources rise 0.077 mV at most above their vss pins
(row `rail_rise`, 1 mV).

The row `settling` is missed at every corner (4.36 to 4.49 ns against 2.5 ns). The full-scale
step itself settles within 1.6 ns at tt; at the next clock edge, which brings no new data while
the step bench holds the selection, the drawn drivers' gates dip by those 7 to 8 mV through the
drawn wiring's couplings, and I_d spikes by about 0.9 LSB for a few tens of picoseconds, which
the row's definition counts. The schematic driver's dip of 2.6 mV gave 0.2 LSB. The row stands
in `signoff/pending` with its figures; the design notes (Drawing rolid_driver) record the
attempts and what the drawing still needs.

The model's worst SFDR is set by the image at fs/2 - f_in (A/B gain mismatch, design review
DR1) in every corner's worst sample. The longer sweep of 20 tones over every model sample of
the same run (`make model-sweep`, recorded in `doc/model_sweep.md`) gives 61.38 dBc at worst
(sf_cold), and 53.30 dBc with randomization off (ss_hot):

![model sweep](doc/img/model_sweep.png)

The transistor tone's spectrum (power bench at tt, the decoder in d_cosim, four parts end to
end) and the 8-code ramp with the decoder in d_cosim (ramp bench at tt):

![spectrum](doc/img/sine_tt.png)

![ramp](doc/img/ramp_tt.png)

`.ci/run` runs `make -j3 test`: the tests, the five leaves' configurations and the whole
sign-off side by side; it prints the pending list, its wall time and its CPU time. The run
above took 1119 s of wall time and 116.4 CPU-minutes (114.5 user, 1.9 system), within the
architecture's 30 minutes and 180 CPU-minutes. The whole sign-off's spec check took 854 s, its
end set by the power bench, whose tone parts took 561 to 587 s each and the decoder's
transistor run 363 s; the faults check took 222 s, each driver fault remaking the driver's
extraction before the driver bench at five corners. The earlier clean-clone runs took about
twice as long for the same benches and were over both limits: 432ca53 2128 s and 218.0
CPU-minutes (tone parts 1127 to 1177 s), 3e17485 2322 s and 232.3 CPU-minutes, 60e970f
1966 s and 208.5 CPU-minutes. The power, step and ramp benches did not change between
those runs and this one, so the difference is the speed of the machine; on a machine as slow
as theirs the CI is again over both limits. On a machine with 2 cores the same CPU time alone
is at least 58 minutes.

The crossed corners (14 crossings of the supply, temperature, process and passive ranges, run
outside CI on the vector benches before the repairs) and their figures are in the design
notes.

## Tools the project needs

- `ngspice` (45) and the IHP SG13G2 kit under `$PDK_ROOT` (`ihp-sg13g2`), for the circuits.
- `signoff`, the project's sign-off tool: `signoff run signoff/rolid.toml` judges every row of
  the specification (the locked `signoff/rolid.limits.toml`) and the project's own rows. Only a
  last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed
  stands in `signoff/pending`.
- Python 3 with numpy, scipy, matplotlib and pytest (installed by the make targets when
  missing), and a Python with the klayout module (`$PYTHON_EXE`) for the layout script.
- Magic, which signoff runs to extract the drawn leaves and the kit's stimulus cells.
- Icarus Verilog (`iverilog -g2012`, `vvp`) for the decoder's RTL bench, and the
  OpenROAD-flow-scripts under `$FLOW_HOME` (yosys, openroad) for its flow.

## Commands

- `make` converts the 128-sample test tone (99.6 MHz) with the whole DAC at tt, prints SFDR,
  SNDR and power, and writes the spectrum to `build/spectrum.png`. It runs the tone's four
  parts and the decoder's transistor run side by side, prints a line as each of them ends,
  and the decoder's run, whose power the figures include, ends before the parts. In the CI run
  of the Results section the power bench took 13 minutes beside the rest of the sign-off (the
  decoder's run 517 s, the parts 775 to 791 s).
- `make tone-continuous`, after `make`, runs the same tone once more as one transient and
  prints its figures beside the four parts' (outside CI, about four times a part's time on
  one core).
- `make test` draws and extracts the five leaves, runs the tests (`pytest`) and the sign-off of
  each configuration in `signoff/` (the leaves' five, and `rolid.toml`).

While designing, `make sim-BENCH CORNER=C` runs one bench at one corner, `make vectors`
regenerates the vector files from the golden model, and `make cosim` the decoder's code streams
and step set for d_cosim. `make gds` draws the five leaves, `make layout` also extracts them
(`make gds-CELL`, `make extract-CELL` one of them), `make layout-png` redraws their pictures,
`make wide-space` checks their TopMetal2 against TM2.bR, `make signoff-CELL` runs one leaf's
configuration, `make driver-ck-load` measures one drawn driver's ck input charge, `make rail`
computes the unary array's source rises from its drawn vss shapes, `make rail-static` runs the
static bench at tt and ss_cold with each cell's source lifted by its rise, and `make crossings`
runs each block's shortest bench at the crossed corners.

`make rtl` runs the decoder's RTL bench in Icarus against the golden selection (bench `rtl`),
and `make flow` runs the kit's stock OpenROAD flow on the decoder into `build/flow`, then
times the routed block at the slow and fast libraries (bench `flow`).

After a whole sign-off (`make signoff`, which leaves its run in `build/signoff/rolid`), `make
plots` redraws the README's and the datasheet's plots, `make model-sweep` runs the model's
20-tone sweep over every model sample of that run and records it in `doc/model_sweep.md` and
`doc/model_sweep.csv`, and `make datasheet` writes `doc/datasheet.md`. `RUN=FOLDER` points all
three at another run folder.
