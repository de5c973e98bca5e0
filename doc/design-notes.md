# Design notes

Each design failure met while building Rolid: what was seen, its cause, and the fix. The runs
named are `signoff sim signoff/rolid.toml BENCH --corner C` unless said otherwise.

## Unary cell area: the architecture's 190 um2 measured over the design aim

- Seen: with a 4u/3u unit device (192 um2 a unary cell), the mismatch bench gave a mean unary
  sigma of 0.262 % at ss_cold over 20 samples (aim 0.25 %), 0.239 % at tt, and an A/B gain
  sigma of 0.094 % against the 0.09 % budget (static bench, 20 samples).
- Cause: the kit's statistical model draws a length and width error of about 3 nm once a
  device, not scaled by area; on L = 3 um that adds about 0.1 %, which the architecture's
  formula (Vt and beta terms only) leaves out.
- Fix: unit device 5u/4u, 320 um2 a unary cell. The mismatch bench then gives 0.180 % at tt
  and 0.197 % at ss_cold (20 samples each), and the static bench an A/B gain sigma of 0.071 %.

## Cascode gate bias from a diode-connected device left no window at ss_hot

- Seen: a diode-connected NMOS generating vbc left only about 80 mV between the source's and
  the cascode's saturation limits at ss_hot.
- Cause: its gate-source voltage rises with temperature while the cells' needs do not.
- Fix: vbc = vbn + iref x Rlev (a 3.98 kohm rppd, 0.50 V) in a low-voltage cascode mirror; the
  reference is 8 unit sources and 8 unit cascodes matched finger for finger with the cells, so
  the mirror ratio does not depend on vbc. Every cell device is then at least 0.15 V beyond
  saturation at every corner (static bench, nominal).

## .noise aborted: no AC value on the input source

- Seen: "Noise input source has no AC value"; the noise bench stopped.
- Fix: the bench's reference current carries `ac 1`; the output density does not depend on it.

## Agreement codes: the form code = (a i + c) mod 256 cannot cover the binary cells

- Seen: no (a, c) gave each sub-DAC all 16 values of L.
- Cause: every code that A holds then has the parity of c, so each sub-DAC meets only one
  parity of L.
- Fix: A and B step separately, code_i = (5 floor(i/2) + 127 (i mod 2)) mod 256; a test
  checks the coverage (design review cases, case 1).

## Switch driver, first cut: wide single-finger devices were slow

- Seen: a 160u/60u inverter took 0.22 ns even unloaded (driver bench, scratch runs).
- Cause: the gate resistance of one 160 um finger delayed the turn-on by about 0.15 ns.
- Fix: fingers of at most 5 um (`ng`) in the driver and the clock buffer.

## Clock buffer: three hv stages were far too slow

- Seen: clk to ck 0.82 ns at tt with a three-stage hv chain after the level shift.
- Cause: an hv fan-out-of-4 stage takes 0.17 to 0.2 ns.
- Fix: the gain is built on the 1.2 V side; the level shifter's node drives the single hv
  output stage, and the level shifter's pull-ups have gated series PMOS that stop the fight.
  The driver bench then gives clk to ck of 0.35 ns at tt and 0.44 ns at ss_hot.

## Driver precharge starved at the slow corners

- Seen: the sense amplifier's outputs were still rising when the next ck edge came (ss_cold,
  ss_hot).
- Cause: a strongly skewed clock chain made ck fall up to 1.5 ns late, and the 1 um precharge
  PMOS were too weak.
- Fix: a one-stage clock output with moderate skew, and 2 um precharge PMOS.

## Latch states lost at the operating point

- Seen: the driver bench's `.op` gave a mid-rail latch (1.06 V) at tt and flipped states at
  ss_hot.
- Cause: Newton failed (ideal tail current sources, the clock buffer's level shifter) and the
  gmin-stepping fallback dropped the nodesets; `.ic` is ignored by a plain `.op`.
- Fix: nodesets on the latch, the level shifter, the clock buffer and the tails in the driver
  bench, which checks them (`op_clean`); the rolid_top benches set every driver's output latch
  with `.ic` from the first vector and start with a transient.

## Crossing margin and level shift at sf_cold

- Seen: a crossing only 0.06 to 0.09 V above the switch's turn-on level with 2 um pull-down
  stacks; a level shift with less than 2.5x margin at sf_cold with 6 um pull-downs.
- Fix: 1 um stacks and 12 um set PMOS in the output stage (0.17 to 0.28 V of margin over the
  corners); 8 um level-shift pull-downs with gated series pull-ups.

## Whole-DAC step: the first-cut driver moved its on-gate at every clock edge

- Seen: the step bench at tt measured 7.8 ns of settling (limit 2.5 ns) although the step
  itself settled in about 1.3 ns: in the held cycles I_d moved by 3 to 4.5 LSB about 0.3 ns
  after every rising and falling ck edge. The driver bench's `hold_glitch_v` was 0.11 to
  0.14 V.
- Cause: the sense amplifier fires at every edge, so the output NAND latch's set and reset
  inputs fall and rise every cycle, and couple through the 12 um set PMOS's gate-drain
  capacitance into the switch gate. An on-gate that moves moves its switch's tail node (about
  70 fF a unary cell), and C dV/dt of all cells adds up on I_d.
- Fix: the driver's second cut (below); the project's rows `driver_hold` and `driver_pending`
  (at most 10 mV of gate movement on an edge without new data, and between a data change and
  its edge) now guard it.

## Whole-DAC transients too slow for the simulation budget

- Seen: the power bench (531 ns of rolid_top, about 1250 PSP devices) did not finish in the
  25 minutes a run may take (default solver, reltol 1e-4, 20 ps largest step).
- Cause: about 50 ms a time point, 84 % of it in the 42 drivers; a 10 ps largest step also
  forced far more points than the waveform needed.
- Fix: KLU for the transient decks (30 % faster, the same waveform on the step bench), 50 ps
  largest step on the long decks, only the needed vectors saved, and reltol 1e-3 on the power
  and ramp decks: on the power bench at tt that gave p_mw 29.372 against 29.371 mW, SFDR 55.78
  against 55.72 dBc and SNDR 48.09 against 48.05 dB at reltol 1e-4, in 10 instead of 21
  minutes (plain ngspice runs of the bench's deck, first-cut driver).

## Switch driver, second cut: what did not work on the way

The second cut replaces the every-edge sense amplifier by a conditional set stage (a set
input falls only when the new bit differs from the stored one) and makes ck a 0.5 to 1 ns
pulse from the clock buffer. Its driver bench gives 1.2 to 2.3 mV of gate movement on an edge
without new data at every corner, and the step bench 1.40 ns (tt), 2.07 ns (ss_hot) and
1.28 ns (sf_cold) of settling. The attempts before it, each with its cause:

- A static master-slave register after the sense amplifier: quiet, but four inversions from
  ck to the gates, 643 ps at tt and 941 ps at ss_hot (budget 500 ps).
- 1.2 V data straight into the sense amplifier, no level shifter: about 230 ps slower at
  ss_hot.
- A series arming PMOS in the output set path: switching it off after a transition bumped
  the new on-gate by 0.11 V about 2 ns after the edge. The arming moved into the set stage.
- A clocked static latch on the 50 % ck: transparent while ck was high, and the data changes
  0.1 ns after the clk falls while ck stayed high up to 1 ns longer at ss_hot. Hence the
  pulsed ck, with the project's row `clock_pulse_hold` (the pulse ends before the data
  changes).
- Floating tail and stack nodes: the data devices' gate swing kicked them below ground, the
  disarmed path conducted, and charge sharing moved the on-gate by 14 mV. The tail is now
  precharged to vdd.
- The precharged tail's swing kicked the arming nodes and, through the arming inverters'
  gate-drain capacitance, the on-gate by 4 mV: -0.63 LSB on every unchanged edge in the step
  bench (4.33 ns of settling). 13 kohm rhigh in front of the arming inverters fixed it.
- A ck-gated precharge of the set inputs: its channel charge kicked them by 0.1 V every edge
  (5 mV on the gates). The set inputs are now restored and held by PMOS gated by the outputs.
- The restore of the fired set input: too slow left a 0.6 LSB kick 2.1 ns after the step and
  failed flips; too fast lets the NAND pull the rising gate back. 3 um, gated by the output
  that fell.
- Crossing against speed: 1 um pull-down stacks failed to flip at ss_hot, 2 um cut the sf_cold
  crossing margin to 0.10 V; 1.5 um stacks with 16 um set PMOS (12 um gave 504 ps at ss_hot).
- Clock buffer: a three-inverter delay ended the 1.2 V pulse after the restore, so two devices
  fought for 0.15 ns (0.25 mW at tt); one inverter and a 30 um pull-down.
- sf_cold operating point: "timestep too small" at the clock buffer until its new nodes had
  nodesets in the driver bench.

## Static bench: gmin stepping at nearly every code at ss, -40 C, vdd 2.75 V

- Seen: the static bench at that crossing (ss_cold_high) fell back to dynamic gmin stepping at
  93 of 256 codes, with singular-matrix warnings at the gate of the bias reference's cascode,
  and stopped at its 5-minute limit in the second sweep. At tt 48 of 512 codes needed gmin
  stepping.
- Cause: a whole-code step of the DC sweep swings up to 21 switch gates by 2.5 V at once, and
  Newton from the previous code's solution did not converge. More iterations (itl2 300) did not
  help.
- Fix: the sweep steps a third of a code, and the gates that change move linearly between two
  whole codes, so each step starts close to its solution. Only whole codes are measured. At
  ss_cold_high the run takes 89 s with one gmin stepping (the first point). At tt over 20
  samples every figure equals the whole-code sweep's to the last printed digit (static bench,
  `signoff sim ... static --corner tt`, before and after).

## Bias margin with the resistor at the opposite corner

- Seen: the static bench measures 0.129 V of saturation margin on the source at ss_hot_bcs and
  0.133 V on the reference cascode at ff_hot_wcs, where the bias comment claimed 0.15 V at every
  corner.
- Cause: vbc - vbn is iref times the rppd level-shift resistor, so the split of the headroom
  follows the resistor's corner.
- Fix: none to the circuit. I_FS is 3.9994 mA and 4.0025 mA at those crossings, and the
  architecture's headroom rule (150 mV at ss_cold with the output at 2.09 V) holds with 0.23 V.
  The comment now states the margin at both resistor corners.

## Unary source as one or as eight devices: output noise

- Seen: with a cell's source as eight 2-finger devices (the drawn pairs) the noise bench gave
  21.70 pA/rtHz at tt, against 22.88 pA/rtHz with one 16-finger device. The source devices'
  share is 21.56 pA/rtHz in both; the rest fell from 7.6 to 2.4 pA/rtHz. The schematic and the
  extraction of each structure give the same figure, so the change comes from the device split
  in the model, not from the wiring.
- Not traced further. The simulated netlist now has one 16-finger device a cell (see the
  drawn array below), the higher of the two figures, well inside the 35 pA/rtHz row.

## Clock buffer: slow timed edge at high vdd, and a pulse end that raced the 1.2 V side

- Seen: the driver bench at ss_hot with vdd 2.75 V gave 551.8 ps from clk to ck against the
  500 ps row (536.7 ps on the earlier bench with an ideal clock).
- Cause: node a was pulled down by XNA with only vddd of gate drive, against a 40 um pull-up
  pair with vdd - vddd of gate drive. The pulse also ended only if the 1.2 V pulse ended before
  k fell, a 1.2 V delay racing 2.5 V delays, which the two supplies move apart.
- Fix: XNK (gate k) in series above XNA cuts the pull-down when k falls, whatever the supplies.
  The 1.2 V pulse former is gone and ckd0 is the twice-inverted clk. Node a is held by a 1 um
  keeper between pulses, and b by another while clk is high. The ckd0 driver is 140 um, since
  XNA barely conducts below 0.7 V, and XNA is 240 um. The driver bench gives 417.9 ps at ss_hot
  (worst of its three supply runs) and 3.34 mW for the clock buffer at tt.

## Driver: the falling gate's slow tail moved the gates after a flip

- Seen: the driver bench at ss_hot, the first run with holds after flips, gave
  pending_glitch_v 14.2 mV. The falling gate was still 14 mV above vss when the data changed
  2.2 ns after the flip.
- Cause: the 1.5 um pull-down stacks that make the high crossing finish the fall slowly at
  slow n and vdd 2.25 V.
- Fix: a late stack beside each main stack (set input over ap or an, 1.5 um each), which turns
  on once ap or an has turned, after the crossing. 4.0 mV at ss_hot. It costs 14 ps of
  ck-to-crossing there (467 to 481.5 ps). Halving the feedback PMOS to 1.5 um won back 15 ps
  but the step at ss_hot then settled in 2.125 ns instead of 2.008 ns, so it was reverted.

## Driver bench: latch states lost at the operating point, turn-on level per supply

- Seen: op_clean 0 at ss_hot once the bias and the unary array joined the bench, every latch
  flipped. At sf_cold a run at vdd 2.25 V judged against the turn-on level of the 2.75 V run
  showed a crossing 0.33 V below it.
- Cause: the .op fell back to gmin stepping, which drops every .nodeset. The switch's source
  sits about one Vgs below vdd, so its turn-on level follows vdd.
- Fix: nodesets for vbn, vbc, iref, the outputs and the clock buffer's nodes as a start for
  Newton, so every corner converges directly. Each supply run sweeps its own turn-on level on
  a test switch that shares an on-switch's tail.

## Conditional set stage of the driver

The first cut fired a sense amplifier on every edge. Its set inputs fell and rose every cycle
and coupled through the 12 um set PMOS into the conducting switch's gate (0.11 to 0.14 V),
which moved I_d by 3 to 4.5 LSB on every edge. In the present driver, while ck is high, sb
falls only if d = 1 and a 0 is stored, and rb only if d = 0 and a 1 is stored, so an edge that
brings no new data moves no node next to gp or gn. The arming inverters (ap = not gp,
an = not gn) enable the only path that can change the state. The rising output is pulled up
at once by a 16 um PMOS, and the falling one waits until the rising one has turned its 3 um
feedback PMOS off, then falls through 1.5 um stacks: the high crossing. The fired set input is
restored by a PMOS gated by the output that fell. The stage is transparent while ck is high,
and the clock buffer's pulse makes it edge-triggered.

| Node | stored 1 | stored 0 |
|---|---|---|
| gp, gn | vdd, 0 | 0, vdd |
| ap, an | 0, vdd | vdd, 0 |
| sb, rb, t (ck low) | vdd | vdd |

With d = 1, l = vdd, lb = 0 and db = 0; with d = 0 the opposite. Static levels are exactly the
rails; only the inner nodes of series stacks float while both of their devices are off.

## Stimulus through kit cells, and the run time it costs

- Seen: `clk` and the 42 selection bits came from ideal sources changing at the falling
  clock.
- Fix: a kit sg13g2_buf_16 on `clk` and an sg13g2_buf_4 per selection bit, on `vddd`, standing
  for the decoder's output stage. The selection changes 0.25 ns after the clock root: an
  inv_1 clock inverter (0.05 ns) and dfrbpq_1 clock-to-output (0.20 ns at 0.1 ns slew into a
  buf_4), from the kit's typical Liberty. At the pins of rolid_top it follows the falling `clk`
  by 0.253 to 0.265 ns over the corners. The power figure includes the 43 cells (0.23 mW at
  tt) and prints them apart. The driver bench uses the fast library's 150 ps, the short side
  for the ck pulse's end.
- Cost: the power bench went from about 18 to 31.9 CPU-minutes at tt (reltol 1e-3), and the
  step bench from 3.35 to 4.43. The likely cause is a second burst of small time steps each
  period at the selection change, plus 172 lv transistors; it was not profiled. The ramp was
  cut to 32 codes, 0 to 255 in steps of about 8.2.


## Power bench: reltol 1e-4 reference not reached

- Seen: at reltol 1e-4 with KLU the power bench at tt stopped at 164.025 ns with a too-small
  time step at `ck`, after 21.4 CPU-minutes. Without KLU the run had not finished after
  100 minutes (92 CPU-minutes on a shared machine). A 100 ps largest step at reltol 1e-3 gave
  p_mw 30.186 mW, SFDR 55.79 dBc and SNDR 48.22 dB in 33.8 CPU-minutes, against 30.190 mW,
  55.77 dBc and 48.21 dB with 50 ps: the run is not limited by its largest step.
- Not fixed. The bench stays at reltol 1e-3; that it equals 1e-4 on the present driver is not
  shown and stands in the pending list.

## Decoder in d_cosim: the golden step set is out of the decoder's reach

- Seen: the step set of the vectors repeats cycle 1 (B holds 255 with the fields of q_1) and
  then has A hold 0 with the fields of q_3. After k rising edges from reset the decoder uses
  q_k and gives the hold to A exactly when k is even, so no clock sequence makes that set.
- Fix: the step bench has a set of its own (`benches/cosim_sets.py`, from the golden model's
  functions): a held cycle is a rising edge removed from the decoder's clock by a clock gate
  in the d_cosim wrapper, so every selection bit stays, and the fall is to A holding 0 with
  the fields of q_2. The check of the selection, the latch states and the two reference cores
  come from that set. Sine and ramp use the vectors' codes and are checked against the
  vectors themselves.

## d_cosim: Icarus ahead of the analog time

- Seen: with the clock-to-output delay written in Verilog (`#0.155` at 1 ps precision) the
  step bench at tt printed "Error: time reversal (1.6217e-08->1.621590863e-08) in Icarus Shim
  VPI!" at 16.2 ns, and signoff voided the run although the transient had finished.
- Cause: Icarus ran ahead to its own next event, and the analog solver then took a point
  before it after a rejected step.
- Fix: the decoder's outputs change at the time of its input, at 1 fs precision, and d_cosim
  adds the 155 ps (`delay`). No later run printed the message.

## d_cosim: one period of pipeline doubled the step bench

- Seen: the decoder registers a code on one rising clk and the drivers take its selection on
  the next, so a first version ran every cycle one period late. The drivers then took the
  reset selection at the first edge and cycle 0 at the second, two flips the vectors do not
  have (step at tt, 532 CPU-s against 240).
- Fix: a prime pulse after reset gives the decoder one extra clock edge before the first
  rising `clk`, so cycle 0 is at the drivers' inputs before their first clock, as with the
  vectors. The benches keep the vectors' times, stop times and latch states.

## Decoder in d_cosim: figures against the vectors

The step and ramp benches were run at tt with the vectors (the benches before d_cosim) and with
the decoder in d_cosim, and at one slow corner each with d_cosim.

| Bench, corner | Figure | Vectors | d_cosim | CPU-s, vectors | CPU-s, d_cosim |
|---|---|---|---|---|---|
| step, tt | settle_ns (rise, fall) | 1.4094 (1.4094, 1.3994) | 1.4076 (1.4076, 1.3963) | 240.5 | 469.9 |
| step, tt | sel_after_clk_ns | 0.2578 | 0.2584 | | |
| step, ss_hot | settle_ns | 2.027 (last whole sign-off) | 2.0258 | | 404.4 |
| ramp, tt | ramp_err_lsb, ramp_ifs_ma | 0.0025, 4.0013 | 0.0025, 4.0013 | 551.7 | 1221.1 |
| ramp, sf_cold | ramp_err_lsb, ramp_ifs_ma | 0.003 (last whole sign-off) | 0.0029, 4.0015 | | 1179.0 |

The selection at rolid_top's pins equalled the vectors' (or the step set's) in every cycle of
every run. The power bench with d_cosim has not run whole.

## d_cosim: any XSPICE device costs about 70 % more time points

- Seen: with the decoder in d_cosim the step bench at tt took 470 CPU-s against 240 with the
  vectors (3746 accepted and 921 rejected points against 2525 and 366), and the ramp 1221
  against 552 (10843 and 3457 against 5929 and 1512). Every figure came out the same (below).
- Measured on 14 ns of the step deck (reltol 1e-3, 50 ps largest step, tt, plain ngspice on a
  loaded machine): with the PWL vectors 530 accepted and 125 rejected points, 2250 iterations;
  the same deck with only an adc_bridge on `clk` into one digital inverter added, 906, 272 and
  3887; the PWL sources replaced by dac_bridges fed from a d_source at the same times, 903,
  269 and 3864. Breakpoints at the bridges' ramp ends (916, 273, 3917) and 1 ps bridge edges
  through 2 kohm (898, 270, 3836) changed nothing, and an adc_bridge on a node held by a DC
  source, which never makes an event, cost the same (905, 270, 3871). The iterations a point
  stay about 4.3; the solver takes smaller steps wherever the drivers switch as soon as the
  circuit holds one event-driven instance, whatever it does. The lgcp_1 clock gate and the reset buffer of a
  first version cost another 35 % of iterations in a small test, so the decoder takes
  rolid_top's own `clk` and the gate is in the wrapper.
- Cause: ngspice lowers the truncation-error factor `trtol` from 7 to 1 for the whole circuit
  as soon as it holds an XSPICE device, and prints "Reducing trtol to 1 for xspice 'A'
  devices" in the log. The time step where the drivers switch shrinks with it.
- Fix: the step, ramp and power decks `set xtrtol=7`, which keeps the default that the vector
  benches ran at (the log then prints "Override trtol to 7"). The step bench at tt took 253
  CPU-s against 470 (2601 accepted and 393 rejected points) and gave settle_ns 1.4048 (rise)
  and 1.3948 (fall) against 1.4076 and 1.3963, clk_cell_ps 68.7 against 69.1. The ramp at tt
  took 310 s against 780 s in the CI run of 9b6f9b1, with ramp_err_lsb 0.0033 and
  ramp_ifs_ma 4.0013 as there (`signoff sim signoff/rolid.toml step` and `ramp`, tt, with the
  decoder's 155 ps delay of that commit).

## Power bench: where its time goes

- Measured (power bench of the vectors at tt, reltol 1e-3, 50 ps largest step): 2092 CPU-s,
  21484 accepted and 5531 rejected points, 98670 iterations, 18.2 ms an iteration, 86 % of
  the time in the device load. That is 163 accepted points, 42 rejected ones and 750
  iterations a clock period. On the step deck the points sit in three places a period: about
  60 where the drivers switch (0 to 0.75 ns after the rising clock root), about 40 at the
  falling clock and the selection change 0.25 ns later, and the rest at the largest step.
- The decoder's own transistor run (456 kit cells, 116 of them dfrbpq_1, 20302 equations,
  146 ns: reset, 4 clocks, then the 32 measured clocks of the test tone) took 1442 CPU-s at tt
  (4170 accepted and 331 rejected points, 19221 iterations, about 75 ms an iteration). Its
  selection equalled the vectors in all 35 checked cycles, and it drew 1.811 mW from vddd
  (deck and measurement of the power bench, run by hand at tt outside signoff). With the
  rolid_top run at about twice the vectors' time, the power bench would take about 100
  CPU-minutes against the 25 a run may take.

## Drawn unary array: extraction finger by finger

- Seen: signoff's Magic extraction writes every gate finger as its own device, 680 MOS an
  array. The step bench at tt on that netlist was stopped after 10.7 CPU-minutes, against 5.0
  on the schematic.
- Fix: `layout/merge_fingers.py` joins parallel fingers into the drawn devices and merges the
  shorted-channel dummies into one instance with m. The configuration simulates that netlist
  through its `extracted` key, and the pex check accepts it (it matches the schematic and keeps
  every Magic capacitor).
- Seen next: with a cell's source as eight parallel 2-finger devices, as drawn, the static
  bench needed gmin stepping at 31 of 766 sweep points at tt and at 129 in one mismatch sample,
  and 2 of 20 samples passed the 5-minute limit (77 CPU-minutes for 21 runs). The same netlist
  with one 16-finger device a cell needed it once in 64 codes. Removing the dummy instance
  alone did not help.
- Fix: each cell's source is simulated as one 16-finger device, in the schematic and in the
  joined extraction. LVS still compares the drawn pairs, merged as parallel devices. The cost
  is one mismatch draw of the length spread a cell instead of eight, which is pessimistic.
  Some codes still need gmin stepping (up to 122 of 1532 sweep points in one sample), the
  shorted dummies at vbn among the causes: a static run at sf_cold took 276 s alone and
  passed its first 5-minute time-out in a loaded CI run. The node shunts described below
  brought it to about 60 s; the time-out is now 10 minutes.
- A planted-fault build that ran `make layout` failed in `signoff extract`, which refuses a
  layout that does not match, and signoff counts a failed build as no catch. The fault's build
  is `make gds`, which writes the GDS alone.

## Crossed corners

Each block's shortest bench ran once at 14 crossings of the specification's ranges, outside CI
(`make crossings`, corners in `benches/crossings.toml`): slow and cold with both supplies high,
fast with both low, sf and fs at 85 C and -40 C with vdd and vddd at opposite extremes, and
the passives at the corner opposite to the transistors. Supplies are given as vdd/vddd. Every
run converted and met every row of its bench; nothing failed that needs an own row.

Bias and arrays. The static bench ran on the schematic array (one 16-finger source device a
cell), ss_cold_high also on the extracted array with the same figures. The noise bench ran on
the extracted array.

| Corner | Conditions | I_FS (mA) | INL (LSB) | source (mV) | cascode (mV) | switch (mV) | reference (mV) | noise (pA/rtHz) |
|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss, -40 C, 2.75/1.32 V, wcs | 4.0011 | 0.0001 | 308.1 | 661.5 | 847.9 | 300.1 | 21.027 |
| ss_hot_high | ss, 85 C, 2.75/1.32 V, wcs | 4.0016 | 0.0001 | 221.3 | 585.9 | 791.7 | 212.5 | 23.52 |
| ff_hot_low | ff, 85 C, 2.25/1.08 V, bcs | 4.0012 | 0.0002 | 165.8 | 361.3 | 602.1 | 161.2 | 23.976 |
| ff_cold_low | ff, -40 C, 2.25/1.08 V, bcs | 4.0008 | 0.0002 | 252.6 | 431.3 | 657.7 | 248.6 | 21.448 |
| sf_hot_hl | sf, 85 C, 2.75/1.08 V | 4.0021 | 0.0001 | 190.1 | 657.5 | 758.8 | 180 | 23.625 |
| sf_hot_lh | sf, 85 C, 2.25/1.32 V | 4 | 0.0002 | 178.5 | 228.9 | 698.3 | 180 | 23.613 |
| sf_cold_lh | sf, -40 C, 2.25/1.32 V | 4.0002 | 0.0002 | 266.6 | 301 | 755.8 | 267.6 | 21.125 |
| fs_hot_hl | fs, 85 C, 2.75/1.08 V | 4.0026 | 0.0001 | 208.1 | 720.6 | 692.8 | 194.4 | 23.871 |
| fs_hot_lh | fs, 85 C, 2.25/1.32 V | 4.0008 | 0.0002 | 197.3 | 289.7 | 634.3 | 194.4 | 23.862 |
| fs_cold_hl | fs, -40 C, 2.75/1.08 V | 4.0017 | 0.0001 | 294.3 | 793.8 | 747.1 | 273 | 21.34 |
| fs_cold_lh | fs, -40 C, 2.25/1.32 V | 4.0006 | 0.0002 | 284.3 | 360.6 | 690.4 | 273 | 21.337 |
| ss_cold_bcs | ss, -40 C, 2.25/1.08 V, bcs | 4 | 0.0002 | 217.5 | 311.9 | 788.5 | 220.1 | 21.025 |
| ss_hot_bcs | ss, 85 C, 2.25/1.08 V, bcs | 3.9994 | 0.0003 | 129 | 239.3 | 730.3 | 132.3 | 23.468 |
| ff_hot_wcs | ff, 85 C, 2.75/1.32 V, wcs | 4.0025 | 0.0001 | 257.9 | 711.7 | 659.7 | 132.7 | 24.007 |

The margins are vds - vdsat of b4's devices (a unary cell's current density) and of the bias
reference, the least over both sweeps.

Driver and clock buffer (driver bench on the schematic unary array, worst of its three supply
runs a corner). Every driver flipped on every edge and held its latch state at the operating
point.

| Corner | clk to ck (ps) | ck to crossing (ps) | crossing margin (V) | hold (mV) | pending (mV) |
|---|---|---|---|---|---|
| ss_cold_high | 368.9 | 353.8 | 0.1179 | 1.8 | 0.7 |
| ss_hot_high | 412.2 | 481.3 | 0.1936 | 2.2 | 3.2 |
| ff_hot_low | 299.0 | 374.8 | 0.1866 | 2.7 | 1.3 |
| ff_cold_low | 252.4 | 267.1 | 0.1160 | 2.1 | 0.8 |
| sf_hot_hl | 352.3 | 430.1 | 0.2173 | 2.3 | 2.0 |
| sf_hot_lh | 352.3 | 430.1 | 0.2173 | 2.3 | 2.0 |
| sf_cold_lh | 306.3 | 312.0 | 0.1467 | 1.9 | 0.6 |
| fs_hot_hl | 350.8 | 415.4 | 0.1636 | 2.5 | 1.7 |
| fs_hot_lh | 350.8 | 415.8 | 0.1636 | 2.5 | 1.8 |
| fs_cold_hl | 301.1 | 299.0 | 0.0893 | 2.0 | 0.7 |
| fs_cold_lh | 301.1 | 299.4 | 0.0893 | 2.0 | 0.8 |
| ss_cold_bcs | 368.9 | 355.0 | 0.1143 | 2.2 | 0.9 |
| ss_hot_bcs | 417.9 | 482.5 | 0.1948 | 2.8 | 3.6 |
| ff_hot_wcs | 283.6 | 373.7 | 0.1876 | 2.1 | 1.1 |

Whole DAC (step bench on the schematic array unless said otherwise).

| Corner | settling (ns) |
|---|---|
| ss_cold_high | 1.268 |
| ss_hot_high | 1.594 |
| ff_hot_low | 1.598 |
| ff_cold_low | 1.239 |
| sf_hot_hl | 1.587 |
| sf_hot_lh | 1.675 |
| sf_cold_lh | 1.291 |
| fs_hot_hl | 1.565 |
| fs_hot_lh | 1.699 |
| fs_cold_hl | 1.260 |
| fs_cold_lh | 1.312 |
| ss_cold_bcs | 1.664 |
| ss_hot_bcs | 2.022 (extracted; the schematic run stopped, see below) |
| ff_hot_wcs | 1.267 |

At ss_hot_bcs the schematic run stopped at 12.275 ns with a too-small time step at the tail
of driver xda0's set stage, at the end of the selection's edge for the 255-to-0 step. The same
transistors at wcs settle in 2.08 ns, and the run on the extracted array completes, so the stop
is taken as numerical.

## Model block runs: gmin stepping on selection jumps

The first static block run of the model stepped a .dc source through the cell and agreement
selections with each switch pair's gates complementary (gn = vdd - gp), so a moving cell
passed through a point with both switches near 1.25 V. Newton fell back to gmin stepping at
32 of 237 points even with the gates ramped over three points, and the run took 20 s of the
model's 30 s budget. The gates now cross high as the drivers' do (gp = vdd min(1, 2 s),
gn = vdd min(1, 2 - 2 s)), both switches stay on through a move, and the same sweep took 2.2 s
with one gmin step at the first point (tt, sample 2). The static bench still sweeps with
complementary gates.

## Model: output conductance per cell below the solver's resolution

Each cell's output conductance was first taken from two .dc states with outp's load top at vdd
and 0.2 V lower. A unary cell's conductance is about 5 nS, so 0.2 V moves its 250 uA by 1 nA,
and one point that went through gmin stepping gave -85 nS. The model now takes the
code-dependent output admittance per I_u from .ac at 1 kHz (conductance) and 100 MHz
(capacitance) with every cell on outp and with every cell on outn, and spreads it over the
cells by weight: 0.34 nS and 0.068 fF per I_u at tt.

## Model: transient block run over its budget

The first transient block run (one driver on its cell for glitch and delay, eight more drivers
on a second extracted array for skew, 16 ns) took 41 s. The drivers' PSP devices dominate the
load time (25 of 32 s). Four drivers on four cells of one array give the glitch, the delay and
the skew at once, and the run starts with the data already at 1 so that the first clock edge
is a measured one: 10 ns, 15 to 17 s of one core at tt. A reltol of 1e-3 saved nothing and moved
the rising glitch charge from -1.5 fC to -5.4 fC, so the block run keeps 1e-4.

## Decoder flow: detailed placement failed on a 150 um die

- Seen: the first run of the stock flow stopped in the clock-tree step with DPL-0036 (13
  instances not placed after hold repair). Synthesis gave 513 cells of 9,531 um2, 60 % of it
  in the 116 registers, which filled the 115 um core to 73 %.
- Fix: a 200 um die with a 165 um core (35 %). The flow then routes with no violation.

## Decoder flow: hold repair at the inputs cost setup at the slow library

- Seen: in the same run, before the placement failure, hold repair at the fast library put a
  0.69 ns delay cell (at the slow library) on dem_en, and the path from dem_en into the
  full-period stage missed setup by 0.37 ns at the slow library, with code and dem_en given
  2.0 ns of input delay.
- Cause: the registers' clock tree is about 0.3 ns deep at the fast library and the inputs'
  minimum delay is 0.1 ns, so every input path needs hold delay, and a delay cell is much
  slower at the slow library.
- Fix: code and dem_en get 1.5 ns of input delay. The bench `flow` then gives +0.12 ns setup
  slack at the slow library and +0.07 ns hold slack at the fast library.

## Decoder outputs change later than the vectors assume

- Seen: in the bench `flow` (`signoff sim signoff/rolid.toml flow --corner tt`), sel changes
  0.78 to 0.98 ns after the falling clk at the clk port at the typical library with the 5 %
  derate and 50 fF a port, and 1.53 ns after it at the slow library. The vectors and the transistor benches
  put the change 0.25 ns after the falling clk.
- Cause: the stock clock tree has six buffer levels for 116 sinks (0.47 to 0.54 ns to the
  retime registers at the typical library), and each falling-edge register has its own clock
  inverter.
- Fix: none in the decoder yet. The flow holds sel to 1.7 ns after the falling clk at the
  slow library, 0.6 ns before the earliest ck; the drivers' own set-up time is not measured.
  The transistor benches must take sel at these times once the decoder replaces the vectors.

## Model: the first clock edge after the operating point is slow

With the measured rise on the first clock edge after the operating point, the rise of a unary
cell's current came 14 ps later than on later edges (tt, sample 2: 678.8 ps against 664.9 ps
from a run with a preamble), so the rise/fall asymmetry read 17 to 27 ps. Under TRI-DEMRZ every
toggling cell then adds the same-signed charge, and the model's SNDR at ss_cold fell to 44.98 dB
in sample 6. The transient now starts with a clock edge that takes no new data, and the rise
and fall are measured on the next two: sample 6 at ss_cold gives 10.6 ps of asymmetry and
48.25 dB. The run grew from 10 to 11.5 ns; the after-levels are taken 2.5 to 3.0 ns after each
edge, where the current is within 0.2 uA of its final level.

## Static bench: singular matrices at inner nodes, and its run time

- Seen: the static bench took 40 to 230 s a run at the five corners and 80 to 86 s a mismatch
  sample at tt, about 37 CPU-minutes for the 25 runs of the sign-off. Newton met singular
  matrices at the binary sources' inner nodes and the switches' internal source nodes, and the
  sweep fell back to dynamic gmin stepping up to 66 times a run (sf_cold).
- Fix: the deck sets `rshunt=1e12`, 1 Tohm from every node to ground. With the same
  third-of-a-code sweep, plain ngspice runs of the bench's deck, each pair side by side, took
  58 s instead of 260 s at sf_cold, 34 s instead of 113 s at ss_cold and 35 s instead of 43 s
  at tt, and as long as before at ss_hot (30 against 28 s) and ff_hot (95 against 93 s). Three
  tt samples took 74, 54 and 59 s instead of 88, 69 and 62 s. The gmin steppings are about as
  many (68 against 66 at sf_cold, fewer in the samples) and converge faster. The shunts load
  I_d(0) and I_d(255) by 4.2 nA (1.4e-4 LSB), in proportion to 1/R (0.04 nA at 1e14 ohm, which
  took 107 s at sf_cold). Every printed figure at the five corners is unchanged but I_FS at tt,
  4.00115 against 4.00116 mA, and over the 20 tt samples INL is 0.1879 LSB at sample 2, the A/B
  gain sigma 0.0539 % and the offset -0.1557 to 0.1121 LSB, as before (`signoff sim ...
  static`).
- Not kept: whole-code steps with the shunts and reltol 1e-5 ran each corner in 14 to 29 s and
  each tt sample in 22 to 40 s, within 2 pA of the third-of-a-code sweep, but at ss_cold_high
  the sweep fell back to gmin stepping at nearly every code and passed 5 minutes (itl2 200 did
  not help). Half-code steps ran ss_cold_high in 46 s with 25 gmin steppings, but a tt sample
  took 61 s against 54 s with thirds. KLU in the DC sweep met singular matrices and failed gmin
  and source stepping.

## Driver bench: the turn-on sweep

- Seen: each supply run swept the test switch's gate from 0 to 2.75 V in 2 mV steps, 1376
  points of the whole bench at about 7.5 s, against 50 s for the transient (ngspice's rusage,
  tt).
- Fix: a 20 mV sweep finds where the test switch passes 2.5 uA, and the 2 mV sweep that the
  post reads spans 0.2 V around it on the same grid. Every printed figure at the five corners
  is unchanged, and the five corners took 593 s instead of 669 s (`signoff sim ... driver`,
  two runs at a time on a shared machine). The planted low-crossing fault reruns this bench at
  the five corners, so it gains as much.

- Fix: a three-level clock tree and no port buffers on sel (next section). sel now changes
  0.53 to 0.66 ns after the falling clk at the typical library, 0.82 to 1.02 ns at the slow
  library and 0.36 to 0.45 ns at the fast library (same derate and load). The transistor
  benches must take sel at these times once the decoder replaces the vectors.

## Decoder sel against the drivers' set-up time

- Seen: the SDC asked sel to settle 1.65 ns after the falling clk, on the guess that the
  drivers need under 0.6 ns of set-up, and the routed sel changed 1.53 ns after it at the slow
  library. The driver bench at ss_hot with its data 1.2 ns after the falling clk (tcq, ahead of
  the kit sg13g2_buf_4) measured 537.1 ps from ck to the crossing, against the 500 ps row.
- Cause: at ss_hot the drivers' ck-to-crossing delay grows as their data comes later: 479.5 ps
  with tcq at 150 ps, 491.3 ps at 900 ps (the data 1.46 ns ahead of ck) and 505.3 ps at
  1050 ps (1.31 ns ahead). The decoder's six-level clock tree and the port buffers behind its
  registers made sel late.
- Fix: the drivers' need was measured at every corner (below), the SDC's sel budget now follows
  the worst corner, and the flow was closed against it in three attempts.

The need was found by driver bench runs with tcq changed in a scratch copy of the repository
(`signoff sim signoff/rolid.toml driver --corner C`, three supply runs a corner as always).
The latest tcq is the last one at which driver_flip, driver_pending and driver_delay were all
met. The data's arrival is the earlier of its two edges at the driver's input after the
falling clk, in the run with vddd at 1.08 V, the slow library's supply. In every run
driver_flip was met and the pending gate movement stayed under 1.1 mV, so driver_delay is
the row that misses first at every corner.

| Corner | tcq tried (ps) | Latest tcq met (ps) | Data at the driver (ns) | ck to crossing (ps) | First tcq missed (ps) | ck to crossing there (ps) |
|---|---|---|---|---|---|---|
| tt | 1300, 1600, 1700, 1800 | 1700 | 1.788 | 484.6 | 1800 | 582.2 |
| ss_cold | 1300, 1500, 1600, 1700 | 1500 | 1.607 | 437.0 | 1600 | 511.8 |
| ss_hot | 900, 975, 1050 | 975 | 1.081 | 497.0 | 1050 | 505.3 |
| sf_cold | 900, 1300, 1700, 1800 | 1700 | 1.785 | 457.0 | 1800 | 553.7 |
| ff_hot | 1500, 1600 | 1500 | 1.571 | 446.5 | 1600 | 506.0 |

ss_hot sets the budget: sel must reach the drivers 1.08 ns after the falling clk. The sel wire
(about 130 um, 26 fF, 0.33 kohm of Metal2) takes about 0.01 ns of that, so the SDC's output
delay is 0.93 ns, and with the clock uncertainty of 0.05 ns sel must settle 1.02 ns after the
falling clk at the port. The earlier flow met the old budget with 1.53 ns, 0.51 ns too late
for this one.

Attempts, each a run of `flow/run.sh` (slacks in ns, from its timing script, 5 % derate):

| Attempt | Settings | Setup, slow | Hold, slow | Setup, fast | Hold, fast | Latest sel, slow (ns) | Wall, CPU (s) |
|---|---|---|---|---|---|---|---|
| before | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 20 (six levels), 200 um die, port buffers, hold margin 0.1, old budget | +0.1208 | +0.1385 | +0.6457 | +0.0695 | 1.529 | 313, 401 |
| 1 | buffer every 60 um with an sg13g2_buf_16 root (three levels, fanout at most 8), 175 um die with a 140 um core, no port buffer behind the inverters of bits that reset to 1 | -0.0126 (sel_a[12]) | +0.2102 | +0.5646 | +0.0862 | 1.033 | 430, 451 |
| 2 | as 1, with no port buffers on sel at all | -0.0396 (rst_n recovery at sel_b[2]) | +0.2502 | +0.5459 | +0.0860 | 1.017 | 418, 452 |
| 3 | as 2, hold margin 0.05 | +0.0054 (sel_b[16]) | +0.1116 | +0.5704 | +0.0485 | 1.015 | 279, 363 |

In attempt 1 the registers of bits that reset to 0 still drove sel through a port buffer
(0.33 ns of register and 0.15 ns of sg13g2_buf_8); without it the register drives the 50 fF
itself. In attempt 2 the repair after global routing found 0.078 ns of removal slack on the
reset of the full-period registers, less than the flow's 0.1 ns hold margin, and put a 0.67 ns
delay cell (slow library) on a reset branch that also feeds falling-edge registers, which then
missed recovery by 0.040 ns. With the 0.05 ns margin that cell is not placed, and the
sign-off still finds +0.0485 ns of hold at the fast library. A first try of attempt 1 with a
170 um die stopped at the power grid (its ring needs 17.5 um between core and die) and timed
nothing.

The bench `flow` (`signoff sim signoff/rolid.toml flow --corner tt`) repeats attempt 3 with
the same figures: slack_ns 0.0054, violations 0, in 327 s of wall time and 413 s of CPU on
2 cores.

In attempt 3, sel changes after the falling clk at the clk port as follows (50 fF a port, late
derate on the latest, early on the earliest):

| Library | Earliest (ns) | Latest (ns) |
|---|---|---|
| typical, 1.2 V, 25 C | 0.529 | 0.656 |
| slow, 1.08 V, 125 C | 0.824 | 1.015 |
| fast, 1.32 V, -40 C | 0.361 | 0.450 |

On the latest sel path at the slow library, the clock tree's three buffers take 0.50 ns, the
register's clock inverter 0.07 ns, the register 0.34 ns and the inverter at the port 0.11 ns.
The tree is the largest share, and 116 sinks with a fanout limit of 8 need three levels. The
setup margin at the slow library is 5 ps.

## d_cosim in the whole-DAC benches: the CPU time it costs

With the decoder in d_cosim the step bench took 470 CPU-s at tt against 240 s on the vectors,
and the 32-code ramp 1221 s against 552 s: any XSPICE event instance in a `rolid_top` deck costs
about 70 % more time points, even a lone adc_bridge on a node that never moves (530 against
905 points on 14 ns of the step deck). Moving breakpoints and bridge edges did not help. The
ramp now converts 16 codes (0 to 255 in steps of 17) with the decoder, which halves its time
points, and the step bench keeps the decoder. The 128-sample tone of the power bench stayed on
the vectors: with d_cosim it was estimated at over 70 CPU-minutes from the step and ramp
figures, past the 25 minutes allowed for one run. The decoder's transistor run beside it took
1442 CPU-s at tt for 36 clocks (1.81 mW from vddd). The cause of the 70 % was `trtol` (above).

## Power bench: the tone in four parts with the decoder

- Seen: with the decoder in d_cosim and `xtrtol=7` the 132-cycle tone is about 2100 CPU-s in
  one run, and the decoder's transistor run beside it about 1300 s, so the bench's wall time
  was over the 25 minutes a run may take on a shared machine.
- Fix: the tone runs as four parts side by side, each 36 cycles long: 4 cycles of its own
  before its 32 cycles of the record. Every part's drivers start from its first cycle's latch
  states, and its decoder starts where the whole record's would be: after the prime pulse the
  wrapper gives the decoder that many more clock edges, 1 fs apart in Icarus, and keeps the
  reset selection on its pins until they are done. Edges from an analog source cost about 20
  time points each (97 edges for the last part took 2700 extra points, 1900 with the pins
  held); inside Icarus they cost none (109 points in the first 2 ns, against 104 in the
  first part). The power is the mean of the four record windows and the spectrum is taken on
  the four windows end to end. The selection at rolid_top's pins equals the vectors' in every
  cycle of every part. The decoder's transistor run became 33 clocks (32 measured).
- Figures at tt (`signoff sim signoff/rolid.toml power`):

  | Run | p_top_mw | p_decoder_mw | sine_sfdr_db | sine_sndr_db |
  |---|---|---|---|---|
  | vectors, one run (CI of 9b6f9b1) | 30.190 | 1.811 (36 clocks) | 55.765 | 48.206 |
  | d_cosim, four parts, sel 0.26 ns after the falling clk | 30.200 | 1.811 (36 clocks) | 55.770 | 48.217 |
  | d_cosim, four parts, sel at the routed time | 30.201 | 1.807 (33 clocks) | 55.704 | 48.161 |

- Cost: each part took 6128 accepted points (24,500 in all against 21,484 for the single
  vector run, the 16 extra cycles) and 770 to 780 s on a machine loaded with nine runs; the
  decoder run 1535 s. The bench took 25.7 minutes of wall time and 67.6 CPU-minutes there.

## Whole-DAC benches: sel earlier than the routed decoder gave it

In the step and ramp benches d_cosim gives the decoder's outputs a fixed 155 ps, so `sel`
reaches rolid_top's pins about 0.26 ns after the falling clk at every corner (step bench at tt:
`sel_after_clk_ns` 0.258). The routed decoder changes `sel` 0.53 to 0.66 ns after the falling
clk at the typical library and up to 1.02 ns at the slow one. The drivers' set-up table above
covers the gap (at ss_hot they meet every row with the data 1.08 ns after the falling clk), but
the whole-DAC benches did not run with the routed times.

Fix: d_cosim's delay now follows the corner's `vddd`, 915, 555 and 345 ps at 1.08, 1.2 and
1.32 V, so that `sel` reaches the pins as late as the routed decoder's latest output at the slow,
typical and fast library. The step bench at tt gave `sel_after_clk_ns` 0.659 and at ss_hot
1.053 with settle_ns 2.0462 (rise) and 2.0337 (fall), against 2.0258 with 155 ps (`signoff sim
signoff/rolid.toml step`, 262 CPU-s at ss_hot).

## Power bench: reltol 1e-3 against 1e-4

The tone deck of the CI run of 9b6f9b1 (its own header and netlist, tt) was run again outside
CI with `option reltol=1e-4` and `option itl4=50` beside KLU; the earlier stop at 164 ns with a
too-small time step did not come back. It took 4019 CPU-s. The figures of rolid_top's share,
measured as the power bench measures them:

| reltol | p_top_mw | sine_sfdr_db | sine_sndr_db |
|---|---|---|---|
| 1e-3 (CI run) | 30.1904 | 55.765 | 48.206 |
| 1e-4 | 30.1782 | 55.817 | 48.228 |

The differences (0.012 mW, 0.05 dB, 0.02 dB) are within the 0.1 mW and 0.2 dB asked, so the
bench stays at 1e-3. The decoder's transistor run was not repeated at 1e-4.

## Model: a glitch charge that followed the time step, and the run time

The glitch charge of a block run was the trapezoid integral of the current less an ideal step
at its 50 % crossing, and the trapezoid drew the ideal step as a ramp across the time step that
holds the crossing. That counts up to half the time step times the 2 mA step of four cells, a
few fC. At ss_cold sample 4 the rising glitch charge read 1.52 fC from the transient as run and
-3.80 fC from the same deck with a 50 ps maximum step. The ideal step is now integrated
exactly, and the two give -1.58 and -1.61 fC. The reltol trial in the section Model: transient
block run over its budget (-1.5 against -5.4 fC) met the same error. Over the mismatch samples
run at tt, ss_cold, ss_hot, sf_cold and ff_hot the glitch charges are now -3.2 to -1.5 fC
rising and 1.2 to 3.0 fC falling, where the same corners gave -3.9 to +2.2 fC and -2.2 to
+6.1 fC before. Against the old code the SFDR moved by 0.4 dB at most, the SNDR by -1.0 to +0.3 dB
(ss_hot sample 1: 49.01 to 48.02 dB) and the SFDR with randomization off by up to 7.5 dB
(ff_hot sample 1: 66.97 to 59.45 dBc). At ss_hot the 20 samples now give 47.55 to 48.28 dB of
SNDR and 63.34 dBc of SFDR at worst
(`signoff sim signoff/rolid.toml model --corner ss_hot -j 2`).

A model run took 21 s of one core at tt and 29 s at ss_cold (sample folders of
`signoff sim signoff/rolid.toml model --corner tt --samples 2` and `--corner ss_cold
--samples 4`, rerun by hand). The decks alone:

| Part | tt, sample 1 | ss_cold, sample 4 |
|---|---|---|
| Static block run (.noise, four .ac, 51 .dc points) | 2.9 s | 10.0 s |
| Transient block run (1,587 time points, 5,352 iterations) | 15.0 s | 14.8 s |
| Records (12 of 4096 cycles, the same work at every corner) | 2.1 s | 2.1 s |

Three changes cut it:

- Records: 1.8 s of the 2.1 s went to the golden selection's loops. `tridemrz.selections` gives
  the same words on whole arrays (checked against the golden schedule in the tests), 0.34 s.
- Static block run: at ss_cold every operating point spent 100 direct Newton iterations before
  gmin stepping, and ngspice's Sparse solver refused the cold array's small pivots at its
  default pivot tolerance, so the factors held 14,796 fill-ins against 998 at tt (5.1 s of
  factoring). The
  run now goes to gmin stepping at once, with a pivot tolerance of 1e-30, and takes the 1 kHz
  and 100 MHz points of each extreme from one .ac sweep (ngspice 45 gives one point for
  `ac lin 2`, so the sweep has three). Its output files are unchanged to the last digit
  written. Run back to back on the same folders, the deck took 2.9 s against 13.5 s at ss_cold
  and 2.7 s against 3.1 s at tt.
- Transient block run: the PSP devices' load takes 85 % of it. A truncation-error tolerance of
  15 takes 4,395 iterations at tt and 4,283 at ss_cold. Over tt (nominal, samples 1 and 2) and
  ss_cold (nominal, samples 1 to 4) it moved the delays by 0.3 to 0.9 ps and the glitch
  charges by 0.01 to 0.09 fC, about as far as a run at reltol 1e-5 lies from the default
  (0.3 to 0.7 ps, 0.05 to 0.10 fC), and the skew sigma of the mismatch samples by -2.5 to
  +3.2 %. A tolerance of 30 (3,570 iterations) moved the glitch charges by 0.10 to 0.26 fC,
  and reltol 1e-3 (2,864) the delays by up to 2.0 ps and the skew sigma by 6.6 %, so neither
  is used.

Kept as they are: the first clock edge, which takes no data (without it the rise at ss_cold
sample 4 came 28 ps later, 836.5 against 808.6 ps, and a second such edge moves it by 0.2 ps),
and three .dc points per large selection change (with two, 73 points of the ss_cold
agreement sweep went through gmin stepping and its deck took 24 s, with one 34 points and
15 s, against 3 s).

The figures, old code, the exact glitch integral alone (same transient output) and the present
code:

| Figure | tt 1, old | tt 1, glitch | tt 1, now | ss_cold 4, old | ss_cold 4, glitch | ss_cold 4, now |
|---|---|---|---|---|---|---|
| sfdr_db | 66.825 | 66.889 | 66.881 | 65.913 | 65.935 | 65.941 |
| sndr_db | 48.677 | 48.811 | 48.795 | 48.309 | 48.375 | 48.391 |
| sfdr_off_db | 56.355 | 57.542 | 57.389 | 55.693 | 56.188 | 56.301 |
| image_dbc | -80.290 | -80.160 | -80.045 | -72.319 | -72.398 | -72.553 |
| delay_rise_ps | 660.98 | 660.98 | 661.48 | 808.58 | 808.58 | 809.20 |
| delay_fall_ps | 651.35 | 651.35 | 651.66 | 796.65 | 796.65 | 797.47 |
| glitch_rise_fc | -2.695 | -1.864 | -1.805 | 1.521 | -1.585 | -1.520 |
| glitch_fall_fc | 1.691 | 1.718 | 1.648 | -2.233 | 1.281 | 1.206 |
| skew_sigma_ps | 1.2790 | 1.2790 | 1.2982 | 1.7567 | 1.7567 | 1.7125 |

The cell currents, output conductance and capacitance and noise density are the same to 4e-11,
and the agreement run's rms_lsb is unchanged at tt (samples 1, 2) and ss_cold (1 to 4).

CPU time (user and system) of one run, the old and the present code one after the other on the
same sample folder, two rounds. The shared machine's speed moved by up to 1.7 times between
rounds, so only the pairs compare:

| Run | Old | Now |
|---|---|---|
| model, tt sample 1 | 29.7, 23.3 s | 24.5, 21.4 s |
| model, ss_cold sample 4 | 40.4, 35.1 s | 22.6, 20.5 s |
| model, ss_hot sample 1 | 18.9 s | 14.8 s |
| model, sf_cold sample 1 | 30.9 s | 15.7 s |
| model, ff_hot sample 1 | 18.8 s | 19.5 s |
| agree, tt sample 1 | 5.5, 5.1 s | 5.6, 4.4 s |
| agree, ss_cold sample 4 | 21.1, 17.9 s | 5.7, 4.1 s |

## Static bench: quarter-code steps

- Seen: the sweep in thirds of a code still fell back to dynamic gmin stepping 787 times over
  the 21 static runs at tt (nominal and 20 mismatch samples, 8 to 106 a run) and 358 times over
  the 21 at sf_cold, and a run took 46 to 137 CPU-s at tt and 62 to 94 CPU-s at sf_cold.
- Cause: Newton needs more iterations the farther the gates move between two .dc points, and
  more again where a point falls back to gmin stepping. ngspice's iteration count over codes 0
  to 40 of sub-DAC A at tt, the operating point included:

| Step (code) | Points | Iterations | Iterations a code |
|---|---|---|---|
| 1 | 41 | 6092 | 152 |
| 1/2 | 81 | 2957 | 74 |
| 1/3 | 121 | 1766 | 44 |
| 1/4 | 161 | 1409 | 35 |
| 1/5 | 201 | 1609 | 40 |
| 1/10 | 401 | 2214 | 55 |

- Fix: the sweep steps a quarter of a code. A whole run (both sweeps) takes 15,290 iterations
  instead of 23,143 at tt and 19,400 instead of 34,498 at sf_cold, and every run at tt and
  sf_cold needs gmin stepping at exactly two points. Run side by side with the old deck in the
  same run folders, the new one took 25 against 46 CPU-s at tt, 33 against 61 and 42 against
  137 CPU-s in tt samples 11 and 18, 52 against 62 to 94 CPU-s at sf_cold and 35 against
  92 CPU-s at ff_hot; ss_cold and ss_hot, which met no gmin stepping in thirds, cost the same
  (47 against 45 and 29 against 27 CPU-s). The CPU time of one deck moved by up to a factor of
  two with the machine's load, so the iteration counts are the firmer figure.
- Every printed figure of the 21 runs at tt and of the nominal runs at ss_cold, ss_hot and
  ff_hot is unchanged to its last digit (`signoff sim ... static`, before and after). At
  sf_cold 5 of the 21 runs differ by one in the last digit of one or two figures (offset
  0.0001 LSB, margins 0.1 mV, xsrc 0.1 mV). Single codes moved by up to 101 nA (0.0032 LSB) in
  four tt samples; a sweep of sample 15 at reltol 1e-6 agrees with the quarter-code sweep
  within 0.05 nA at its worst code (88), so the error was in the sweep in thirds.
- Not kept: gates that cross high between codes (both switches on through the move, as in the
  model's block run) took 5941 iterations over the same 41 codes in quarters and 3981 in
  halves. Every step there turns one switch of a pair fully on or off against the other at
  vdd. KLU in the .dc met no singular matrix with the shunts and quarters, but took the same
  iterations and no less time.

## Driver and mismatch benches: run time left as it was

- Driver bench: a driver transient takes about 4300 time points at tt, 999 of its 3419
  accepted points set only by the 20 ps maximum step between edges. With a 100 ps maximum
  step the transient needed 11 % fewer time points, and at the five corners every delay and
  crossing figure stayed within 0.5 ps and 0.6 mV, but `p_driver_uw` and `p_clkbuf_uw` moved
  by up to 2.2 % (ff_hot). Against a 5 ps maximum step in the first supply run at ff_hot
  (308.34 and 4400.1 uW), 20 ps gives 308.51 and 4401.6 uW and 100 ps 315.20 and 4498.6 uW,
  so the coarse step, not the finer one, is off. The step stayed at 20 ps then; it is 50 ps
since the drivers' resizing (section Driver bench: a 50 ps largest step). The transient also keeps its 34 ns: the pattern's last two
  edges are back-to-back flips, judged like the others, and the power window spans them.
  A transient iteration limit of 40 in place of 10 (itl4) changed no time point, so the
  rejected steps are set by the truncation error.
- Mismatch bench: a linear ramp between neighbouring cells in quarter steps took 927
  iterations against 1343 at tt (sample 1) but 1385 against 679 at ss_cold, so the bench keeps
  its whole-cell steps. A run is 2 to 7 CPU-s, about 1 s of it loading the models.

## Ramp: one preamble cycle

The ramp bench ran four cycles of code 0 before its 16 codes. The drivers start from the first
cycle's latch states and the first level is read at the end of the cycle after, so one cycle of
code 0 is enough, and the transient is 71 ns instead of 83 ns. At tt with `sel` at the routed
time the run took 14063 iterations against 15712 and gave ramp_err_lsb 0.0043 (0.0033 with four
cycles and `sel` 0.26 ns after the falling clk) and ramp_ifs_ma 4.0013 as before (`signoff sim
signoff/rolid.toml ramp --corner tt`).

## CI time after the d_cosim, model and static changes

The clean-clone `.ci/run` of 2470a72 took 2617 s of wall time and 194.5 CPU-minutes, against
4264 s and 296 CPU-minutes for 9b6f9b1, with the tone now on the decoder in d_cosim and `sel`
at the routed times. Its spec check took 1823 s and its faults check 723 s. Wall time of each
bench's runs, summed, on the loaded machine (run folders' file times):

| Bench | Runs | Sum of run times (s) | Longest run (s) |
|---|---|---|---|
| static | 25 | 1011 | 50 |
| step | 5 | 1224 | 257 |
| model | 101 | 1618 | 28 |
| power (four tone parts and the decoder run) | 1 | 1439 wall; parts 815 to 833 each, decoder 1436 | 1439 |
| ramp | 5 | 2149 | 449 |
| driver | 5 | 782 | 182 |
| flow | 1 | 432 | 432 |
| agree, mismatch, noise | 70 | 337 | 11 |
| faults: step at five corners, two at a time | 5 | 1205 | 262 |
| faults: driver at five corners | 5 | 481 | 124 |

The wall time is set by the decoder's transistor run, which starts when the queue reaches the
power row (376 s) and runs alone for its last ten minutes, and by the faults check, which
starts after the spec check and runs the step bench for the no-flip fault in three rounds.
The decoder run on four threads took 210 s of wall time and 553 CPU-s on ten clocks against
428 s and about 430 CPU-s on one (ngspice's OpenMP device load; the one-thread run shared the
machine with more runs, so the ratio is rough), but every run here keeps one thread. Setting the decoder's registers from the golden state at the start of a second half,
so that the run splits in two, was not tried.

The step bench's 10 ps largest step alone asks for 2000 points on its 20 ns, and the run at tt
took 2601, because `settle_ns` is the time of the first point back inside the band, which a
coarse step would move. Taking instead the band
crossing interpolated between the last point outside and the next, the runs at hand give:

| Largest step | Iterations (tt) | Rise, first point / crossing (ns) | Fall, first point / crossing (ns) |
|---|---|---|---|
| 10 ps | 10171 | 1.4049 / 1.4011 | 1.3949 / 1.3909 |
| 20 ps | 8689 | 1.4066 / 1.3987 | 1.4048 / 1.3883 |
| 50 ps | 7954 | 1.4313 / 1.4045 | 1.4313 / 1.3950 |

The 50 ps run had an earlier wrapper that held the pins with an analog input; its pins carry
the same selection at the same times. With the crossing, 50 ps stays within 4 ps of 10 ps and
takes 22 % fewer iterations, which
would save about 9 CPU-minutes of the step bench and its fault runs. At ss_hot with 10 ps the
two readings are 2.0462 and 2.0450 ns. This change was not made; it needs the crossing in
`benches/step.py` and a run at every corner.

## Drivers at the decoder's latest sel time, with the floorplan's wires

- Seen: the driver bench changed its data 150 ps after the falling clk, the fast library's
  clock-to-output, while the routed decoder's `sel` comes up to 1.02 ns after it at the slow
  library. With the data that late and the wires of the floorplan (README, Floorplan and wire
  loads) on ck, sel and gp/gn, the driver of the earlier cut took 505.8 ps from ck to the
  crossing at ss_hot, against the 500 ps row and the 475 ps that leave room for the drawn
  driver's own wiring.
- Cause: the 8 fF of gp/gn wire slows the falling gate, whose 1.5 um stacks set the crossing,
  by about 20 ps; the late data adds about 6 ps (the edge with early data gave 499.5 ps). At
  ss_hot the set input fell 0.25 ns after ck, behind a tail that ck, rising in 311 ps from 10
  to 90 %, turns on slowly.
- Fix: the tail is 16 um, and the clock buffer's output PMOS 240 um, which carries the doubled
  tail load, with its pulse-end devices scaled to it (XPK 80 um, XB3N 45 um). The bench now
  takes the first data change at 150 ps, against which `clock_pulse_hold` is judged, and every
  later one at the routed decoder's latest time for the run's `vddd` plus the clock cell's
  delay (1.05, 0.66 and 0.46 ns after the falling clk at the driver's input for 1.08, 1.2 and
  1.32 V). It prints the earliest and latest change as `data_early_ns` and `data_late_ns`.

Attempts at ss_hot, the first supply run (vdd 2.25 V, vddd 1.08 V), each a scratch copy of the
driver bench's deck with one block changed (`signoff sim signoff/rolid.toml driver --corner
ss_hot`, then the same deck by hand):

| Attempt | clk to ck (ps) | ck to crossing (ps) | clk to crossing (ps) | Crossing margin (V) | ck pulse (ps) |
|---|---|---|---|---|---|
| earlier cut | 417.9 | 505.8 | 891.7 | 0.250 | 766 |
| set PMOS 20 um | 417.9 | 508.9 | 894.8 | 0.265 | 766 |
| feedback PMOS 2 um | 417.9 | 496.3 | 882.3 | 0.239 | 766 |
| tail 12 um | 450.2 | 483.7 | 901.6 | 0.252 | 779 |
| clock buffer output 180 um | 405.0 | 500.9 | 874.0 | 0.250 | 888 |
| feedback 2 um, tail 12 um, output 180 um | 426.7 | 473.0 | 867.7 | 0.241 | 927 |
| feedback 2 um, tail 12 um, output 240 um | 423.5 | 470.1 | 861.9 | 0.241 | 1034 |
| feedback 2 um, tail 10 um, output 180 um | 416.3 | 482.0 | 866.3 | 0.241 | 909 |
| feedback 2 um, tail 16 um, output 240 um | 441.7 | 457.1 | 866.7 | 0.243 | 1076 |
| as the one before, set stacks 9 um | 423.1 | 499.2 | 890.5 | 0.242 | 1035 |
| as the one before the last, pulse end XPK 80 um, XB3N 45 um | 454.0 | 456.3 | 880.7 | 0.242 | 846 |
| as the one before, feedback back at 3 um (kept) | 454.0 | 466.2 | 890.6 | 0.252 | 846 |

Wider set stacks load their own node and were slower, as 8 um were in the second cut. The
whole-DAC step told the last two rows apart. With the 2 um feedback and the 1.08 ns pulse,
the step at ss_hot settled in 2.267 ns; the on-gate, held only by its feedback PMOS once the
fired set input is restored, took a kick of about 6 LSB at the restore, which came 1.4 ns after
ck. The shorter pulse alone gave 1.563 against 1.555 ns at tt, and the 3 um feedback with it
1.503 ns at tt and 2.207 ns at ss_hot, where the earlier driver and clock buffer with the same
wires gave 2.208 ns (step bench decks run by hand with the blocks changed, 10 ps largest step).
The wires themselves cost about 0.16 ns of settling at ss_hot against the 2.046 ns without
them. The kept sizes leave 34 ps under both the `driver_delay` and the `clock_delay` rows.

The driver, step and ramp benches at every corner, before the unary array's vss straps
(`signoff sim signoff/rolid.toml driver step ramp -j 6`):

| Corner | ck to crossing (ps) | clk to ck (ps) | Crossing margin (V) | Hold (mV) | Pending (mV) | ck pulse hold (ps) | settle_ns | ramp_err_lsb |
|---|---|---|---|---|---|---|---|---|
| tt | 297.5 | 348.8 | 0.161 | 2.1 | 0.5 | 1145 | 1.494 | 0.0043 |
| ss_cold | 342.3 | 414.4 | 0.124 | 1.7 | 0.5 | 1028 | 1.713 | 0.0044 |
| ss_hot | 466.2 | 465.5 | 0.203 | 2.0 | 1.9 | 755 | 2.206 | 0.0043 |
| sf_cold | 300.4 | 343.9 | 0.154 | 1.8 | 0.4 | 1150 | 1.273 | 0.0050 |
| ff_hot | 358.1 | 314.0 | 0.198 | 2.6 | 1.0 | 1090 | 1.371 | 0.0042 |

Each driver figure is the worst of the corner's three supply runs; every driver flipped on
every edge. The clock buffer takes 3.94 mW in the first supply run at ss_hot against 2.54 mW
with the earlier sizes, because the tails double the ck load (5.22 mW at tt).

## Decoder: mean arrival of sel_a against sel_b

The bench `flow` also prints the mean arrival of the 21 `sel_a` ports and of the 21 `sel_b`
ports after the falling clk at the clk port, at the slow library (1.08 V, 125 C) with the late
derate and 50 fF a port, each port at the later of its rising and falling change, and their
difference `sel_ab_mean_ps` (A less B) against the 10 ps of the architecture's Budgets, A/B
systematic. The run `signoff sim signoff/rolid.toml flow --corner tt` gave 0.9604 ns for
`sel_a`, 0.9597 ns for `sel_b` and 0.74 ps between them; the ports span 0.9465 to 1.0034 ns on
A and 0.9442 to 1.0146 ns on B, and the routed block is the one of attempt 3 above
(slack_ns 0.0054, violations 0, 342 s of wall time on 2 cores). The figure is a report; no row
judges it.
## Model: A/B channel terms and the budgeted SFDR

The model has two channel terms for sub-DAC B against A. Every B cell carries 1 + `ab_gain`
times its current, and every edge of a B cell comes `ab_delay` after the same edge of an A
cell. The block runs give no systematic A/B difference, because one extraction of
`rolid_unary` stands for both arrays and one ck node feeds every driver. The model bench
therefore writes both terms as zero into its parameters and uses them only for the budgeted
SFDR and the tolerance reports below.

### The image of a B delay

On an otherwise ideal DAC (N = 4096, noise off) a B delay of 2 ps gives these images at
fs/2 - f_in against the carrier, in dBc. The expression is
pi (fs/2 - f_in) dt sinc((fs/2 - f_in)/fs) / sinc(f_in/fs). "Delay's part" is the image bin of
the record with the delay less that of the record without it. The shifted waveform is B's held
output moved by exactly 2 ps on a grid of 2000 points a period, outside the model.

| Tone | Expression | Model, delay's part | Model, whole image bin | Shifted waveform, delay's part | pi f_in dt |
|---|---|---|---|---|---|
| 5.07 MHz (k = 83) | -66.03 | -66.19 | -66.17 | -66.03 | -89.94 |
| 99.55 MHz (k = 1631) | -73.67 | -73.72 | -73.36 | -73.67 | -64.08 |

The expression holds, and the form pi f_in dt does not. The whole image bin also holds the
ideal quantiser's own content of that bin (-90.2 and -84.4 dBc). The model's test takes the
expression at both tones within 0.5 dB, and a B gain of 0.2 % at (g_A - g_B)/2 with the hold's
response, both within 0.5 dB.

### Edge charges centred on their edges

The record used to put each edge's charge into the first of its period's eight points, which is
T/16 = 0.25 ns after the edge. The size of the delay's image was right, but its phase at
120 MHz was turned by 10.8 degrees against the images of the held levels. A gain image and a
delay image are in quadrature, but in the worse sign they added up to 1.0 dB beyond their power
sum (at 4.94 MHz with B cells 0.2 % off A and the budget added). Now they stay within 0.4 dB of
it, which is the ideal quantiser's content of the image bin. Each edge's charge now goes half
into the point before the edge and half into the point after it. An edge term loses 0.16 dB at
120 MHz by this, and the test of the delay's image includes it. Over the 100 samples of the five
corners (parameters of the runs below), the new placement moved `sfdr_db` by -0.06 to +0.10 dB,
`sndr_db` by -0.02 to +0.02 dB and `sfdr_off_db` by -0.30 to +0.52 dB. It moved
`sfdr_budgeted_db` of each corner's worst sample by -0.09 to +0.65 dB (ss_hot sample 12 gave
59.54 dBc with the old placement and gives 60.19 dBc now). The model sweep table
(`doc/model_sweep.md`) was made with the old placement and has not been made again.

### Budgeted SFDR and the tolerated skew and gain

For each of the six tones the bench makes four more records, with the budget of the
architecture (Budgets, A/B systematic) at +-0.02 % A/B gain and +-2 ps A/B ck arrival.
`sfdr_budgeted_db` is the lowest SFDR over the four sign combinations and the tones. Own row
`sfdr_budgeted` asks for 55 dBc at every corner and sample.

The record is affine in each channel term, so the four records give it at any gain and delay. A
test compares such a record with one made directly and finds them equal to within 1e-9 of the
record's largest value. On these records the bench searches each term alone for the size at
which the lowest SFDR over the tones, in the worse of the two signs, falls to 55 dBc. The
search bisects 12 times over 0 to 25 ps and 0 to 1 %. It prints `ab_skew_tolerated_ps` and
`ab_gain_tolerated_pct`, reported by the stretch rows `ab_skew_tolerance` and
`ab_gain_tolerance`, which have no limit. An ideal DAC tolerates 7.24 ps and 0.267 %, where the
image expressions give 7.12 ps (at 4.94 MHz) and 0.275 % (at 99.55 MHz). At ss_cold sample 14,
direct records give 55.002 dBc at 6.665 ps and 54.962 dBc at 6.70 ps, 55.004 dBc at -0.1462 %,
and 56.60 dBc at -0.10 %.

The figures below come from `signoff sim signoff/rolid.toml model --corner C --samples 20 -j 2`
run for each of the five corners on commit 4f58298, each sample's figures from its own run
folder.

| Corner | Worst `sfdr_db` (sample) | Worst `sfdr_budgeted_db` (sample, tone, signs) | Tolerated skew, gain of that sample | Least tolerated over 20 samples |
|---|---|---|---|---|
| tt | 62.488 (12) | 60.638 (12, 99.55 MHz, +0.02 %, -2 ps) | 6.055 ps, 0.1602 % | 6.055 ps (12), 0.1602 % (12) |
| ss_cold | 61.574 (14) | 60.038 (14, 99.55 MHz, -0.02 %, -2 ps) | 6.665 ps, 0.1462 % | 5.902 ps (12), 0.1462 % (14) |
| ss_hot | 63.441 (12) | 60.194 (12, 39.98 MHz, +0.02 %, -2 ps) | 5.505 ps, 0.1741 % | 5.505 ps (12), 0.1726 % (14) |
| sf_cold | 61.632 (14) | 60.075 (12, 99.55 MHz, +0.02 %, -2 ps) | 6.335 ps, 0.1482 % | 6.335 ps (12), 0.1470 % (14) |
| ff_hot | 63.139 (12) | 61.143 (12, 99.55 MHz, +0.02 %, -2 ps) | 6.097 ps, 0.1685 % | 6.097 ps (12), 0.1685 % (12) |

`sfdr_budgeted` holds at every corner and sample, 60.04 dBc at worst (ss_cold sample 14). The
architecture's estimate for that sample was 57.1 dBc. With a 2 ps skew the budget leaves about
3.5 ps of margin against the least tolerated skew (5.5 ps, ss_hot sample 12), and with 0.02 %
of gain about seven times that gain against the least tolerated (0.146 %, ss_cold sample 14).

The four records and the search cost 1.0 to 1.3 CPU-s a run. The record part of a run (from
reading the parameters to the last figure, run alone on the parameter files of tt nominal and
samples 1 and 2) took 0.39 to 0.44 CPU-s before and 1.44 to 1.68 CPU-s now. With the block
runs, the 21 runs at tt took 16.5 to 27.1 s of wall time each, two at a time on the shared
machine, and each corner's 21 runs took 400 to 469 CPU-s of user time.

## Power bench: the decoder's transistor run over 16, then 8 clocks

- Seen: the decoder's transistor run measured 32 clocks in one 33-clock transient of 1436 s
  on one thread, which started when the sign-off's queue reached the power row and set the end
  of the whole spec check.
- Fix: it runs 17 clocks, reset and one clock, then 16 measured, beside the tone's four parts,
  and ends before them. Its deck does not depend on the analog blocks.
- Tolerance: the 16 measured clocks give 1.8489 mW (`signoff sim signoff/rolid.toml power
  --corner tt`, this change), the 32 of the clean-clone CI run of 2470a72 gave 1.807 mW. The
  0.042 mW between them is 0.09 % of the 48 mW row. In that run the tone's parts ended after
  1121 to 1142 s and the decoder run after 1159 s, with eleven ngspice runs sharing the eight
  cores. The run's measurement stopped on a check of 32 decoder cycles against a 17-clock
  transient, because the constants in `benches/power.py` had stayed at 32; with them at 16,
  the same folder gave p_top_mw 32.855, p_decoder_mw 1.849, p_mw 34.704, sine_sfdr_db 55.773
  and sine_sndr_db 48.209 (`benches/power.py` rerun by hand on the run folder).
- Then 8: in the clean-clone CI run of d68c9e6 the 17-clock run took 993 s, as long as the
  tone's parts, 0.10 s an iteration against 0.034 s in a part, because the decoder's 4500 lv
  transistors are evaluated at every time point. It now runs 9 clocks, reset and one clock,
  then 8 measured. Over the first 8 measured clocks the same decoder draws 1.8503 mW, both in
  that CI run's 17-clock transient and in a 9-clock run of its deck (548 s), against 1.8489 mW
  over 16 and 1.807 mW over 32 clocks: 0.09 % of the 48 mW row apart at most.

## Unary array: the sources' return through vss

- Seen: the first drawing of `rolid_unary` (layout/rolid_unary.py at commit b24d6a6) returned
  the 4.0 mA of its sources through eight 0.94 um Metal1 row rails, joined by one 0.6 um
  Metal1 strip to a single vss label at the lower right corner. The extraction holds
  capacitance only, so no simulation saw the drop. The rail bench on that drawing gives unit
  rises of 19.13 to 42.51 mV (mean 33.84 mV) and a spread of the cells' mean rises of
  0.898 mV. With each cell's source and body lifted by its mean rise, the static bench at tt
  gives I_FS 3.479 mA (-13.1 %, row limit 3.88 mA) and INL 1.31 LSB.
- Fix: each active row's Metal1 rail now has a Metal2 strap over it (2.54 um wide, between the
  row's first drain track and the previous row's last), and between every two cells'
  Metal3 collectors a stack of full cut arrays up to TopMetal2: about 47 Via1 cuts on the
  rail, 122 each of Via2, Via3 and Via4, 64 TopVia1 and 8 or 9 TopVia2, 17 stacks a row.
  Metal4 and Metal5 straps 7.0 um wide, a TopMetal1 strap 5.96 um and a TopMetal2 strap
  4.8 um run along each row from side to side, and a 5 um TopMetal2 bar at each side of the
  array, from the block's bottom edge to the top of the source array, joins the TopMetal2
  straps. The two bars are the block's vss pins (pin shape and label on TopMetal2); the
  Metal1 vss label is gone. The block's ground point is the two pins held at one potential.
- The rail bench (`benches/rail.py`, bench `rail` of `signoff/rolid_unary.toml`) reads the
  vss net of the built GDS from its labels, grids each of its metal layers (Metal1 0.1 um,
  Metal2 and Metal3 0.2 um, Metal4 and Metal5 0.4 um, TopMetal1 and TopMetal2 0.8 um, each
  cell conducting by its drawn coverage), joins the layers at every cut and each source
  diffusion to its Metal1 through its contact cuts, and injects each cell's current (I_u for
  each 5 um of source width in the netlist, 16 I_u a cell) evenly over its 16 fingers. The
  resistances are the typical set of the kit's Magic extraction tech file: Metal1 110,
  Metal2 to Metal5 88, TopMetal1 18, TopMetal2 11 mohm/sq, a Via1 to Via4 cut 9 ohm, a
  TopVia1 cut 2.2 ohm, a TopVia2 cut 1.1 ohm and a diffusion contact 17 ohm. A unit's rise is
  that of its source diffusions behind their contacts, of which the 14 contacts of a source
  strip give about 19 uV. With every pitch doubled the worst rise reads 0.0764 mV and with
  0.7 times every pitch 0.0771 mV, against 0.0770 mV; halving every pitch moved the first
  drawing's by 0.3 %. A run takes 16 s of one core and 0.9 GB.

| Drawing, metal | Worst unit rise (mV) | Least unit rise (mV) | Cell spread (mV) | Run |
|---|---|---|---|---|
| first drawing, typical | 42.513 | 19.128 | 0.898 | `python3 benches/rail.py --gds GDS --netlist spice/rolid_unary.sp` |
| strapped, typical | 0.0770 | 0.0667 | 0.0028 | `make rail` |
| strapped, high (hrhc) | 0.1143 | 0.0993 | 0.0046 | `make rail` with `--metal high` |
| strapped, left pin alone, typical | 0.1125 | 0.0779 | 0.0028 | the GDS with the right pin's shape and label removed |
| planted fault `unary_single_cut_stack`, typical | 1.2439 | 1.1875 | 0.0102 | `signoff run signoff/rolid_unary.toml` (faults) |

- The static bench with each cell's source and body on a node held by a voltage source at
  the cell's mean rise above vss (both arrays, since one extraction stands for A and B),
  against the same run without it, nominal sample (`make rail-static`, which runs
  `benches/rail_static.py`: `signoff sim signoff/rolid.toml static --corner C --samples 0`,
  then the copied run with the lifted cells file in ngspice and `benches/static.py`). The
  body follows the source because the ptap under each row's rail holds the substrate at the
  rail's potential; lifting the source alone gave I_FS 3.325 mA for the first drawing.

| Rises of | Corner | I_FS plain (mA) | I_FS lifted (mA) | Change | INL plain (LSB) | INL lifted (LSB) |
|---|---|---|---|---|---|---|
| first drawing | tt | 4.00115 | 3.47878 | -13.06 % | 0.0001 | 1.3105 |
| strapped | tt | 4.00115 | 3.99997 | -0.029 % | 0.0002 | 0.0025 |
| strapped | ss_cold | 4.00001 | 3.99870 | -0.033 % | 0.0003 | 0.0028 |

- The strapped array's I_FS moves by 0.03 % against the 0.4 % of a millivolt, and its INL by
  0.0025 LSB at most. The cells' mean rises (0.072 to 0.075 mV) follow the distance of their
  columns from the bars; the quadrant placement cancels the left-right part, so a single tied
  bar leaves the spread as it was.
- Cost: the extraction gives the cascodes' source nodes x0 to x15 245 to 249 fF (x15 275 fF)
  against 152 to 227 fF before, from the Metal2 strap beside each row's first drain track and
  the straps above, and vbn 145 fF more to vss. `outp` gains 0.13 fF; the
  row `output_capacitance` reads 153.7 fF at ss_cold. DRC took 39 s against 19 s, and
  `make layout` 20 s against 9 s. The whole-DAC benches (step, settling,
  power, driver, model) were not rerun with the new extraction.

## TopMetal2 straps: space beside a wide line

- Seen: `rolid_unary` ran its TopMetal2 row straps 5.6 um wide with 2.0 um between rows over
  the 171.5 um between its pin bars. The kit's recommended rule TM2.bR asks 5.0 um beside a
  TopMetal2 line wider than 5.0 um where the facing run exceeds 50 um: seven spaces broke it,
  at x 79.53 um and y 2.6 to 48.2 um. The sign-off's DRC and the kit's `run_drc.py`
  (recommended rules on) found none.
- Cause: the kit's deck takes TM2.bR as the separation between TopMetal2 and its own part
  wider than 5.0 um, and a separation check finds no space between two parts of one merged
  polygon. The pin bars join all eight straps into one polygon, so every space between rows
  is a notch that the deck does not measure. The binary array's straps, drawn the same way,
  face each other over 41.5 um between its bars, under the 50 um run.
- Fix: the TopMetal2 straps are 4.8 um wide, 2.8 um apart (`UPPER` in
  `layout/rolid_unary.py`, which `layout/rolid_binary.py` shares); each stack keeps its two
  rows of TopVia2 cuts. `layout/wide_space.py` checks the rule on the merged layer, notches
  included, keeping the spaces of which one edge runs along a line wider than 5.0 um;
  `tests/test_wide_space.py` runs it on the five drawn leaves (none found) and on the unary
  array with the planted patch `tests/faults/unary_wide_tm2_strap.patch` (the seven spaces of
  2.0 um found).
- Cost: the unary array's worst unit rise is 0.0770 mV at typical metal and the cells' spread
  0.0028 mV (rail table above); its output capacitance reads 153.71 fF at ss_cold, 151.28 fF at
  tt and 149.21 fF at ff_hot, and the binary array's 18.01, 17.86 and 17.73 fF
  (`signoff run signoff/rolid_unary.toml` and `signoff/rolid_binary.toml`, both SIGNOFF PASS).

## Faults aimed at short benches

The planted no-flip fault (level-shift pull-downs of 2 um) was judged on `settling`, so the
faults check ran the step bench at five corners after the spec check, 1205 s of run time in the
clean-clone CI run of 2470a72. It is now judged on `driver_flip`, on the driver bench. Both were
run on a scratch copy with the patch applied, on the present driver:

| Bench, corner | Figure with the fault | Row |
|---|---|---|
| driver, sf_cold | flip_ok 0, hold 2.886 V, pending 2.750 V, ck to crossing 4000 ps (no crossing) | `driver_flip` missed |
| step, sf_cold | settle_ns 5.275 (the shifter flips late, within the cycle) | `settling` missed |

(`signoff sim signoff/rolid.toml driver --corner sf_cold` and `... step --corner sf_cold` on
the copy.) The low-crossing fault, run the same way on the driver bench at tt, gives
cross_margin_v -1.144 V, so `driver_crossing` still catches it with the 16 um tail.

## Step bench: a 50 ps largest step with the band's edge interpolated

The step bench took `settle_ns` as the time of the first point back inside the 0.5 LSB band,
so its 10 ps largest step set 2000 of its time points. It now takes the band's edge
interpolated between the last point outside and the next one, and runs at a 50 ps largest step.
Both readings on the present circuit, the 50 ps runs of `signoff sim signoff/rolid.toml step
-j 5` and the same decks run again by hand with a 10 ps largest step, both measured with the
interpolation:

| Corner | settle_ns, 50 ps | settle_ns, 10 ps | Iterations, 50 ps | Iterations, 10 ps |
|---|---|---|---|---|
| tt | 1.5075 | 1.5123 | 7861 | 9903 |
| ss_cold | 1.7277 | 1.7381 | 8175 | 9594 |
| ss_hot | 2.2312 | 2.2321 | 7395 | 8752 |
| sf_cold | 1.2819 | 1.2874 | 8661 | 10174 |
| ff_hot | 1.3851 | 1.3842 | 7710 | 9845 |

The 50 ps step reads up to 10.4 ps early (ss_cold) and 0.9 ps at ss_hot, where the row's
margin is 269 ps, with 14 to 22 % fewer iterations. The runs shared the machine, so their
elapsed times (246 to 320 s) do not compare. On a 10 ps run at tt the interpolated edge lay
8.4 ps before the first point back inside, and at ss_hot 0.05 ps (1.4948 against 1.5032 ns and
2.2070 against 2.2070 ns, the driver before the vss straps).

## Power bench: the four parts against one continuous tone

The tone's four parts each start from an operating point and four preamble cycles, and `vbn`'s
1.9 MHz decoupling cannot reach its running state in 16 ns. The 132 cycles were run once as one
transient from part 0's deck (`make tone-continuous` after `make tone`, outside CI, the driver
with the 2 um feedback and the unary array before its vss straps) and measured over the same
128 cycles:

| Figure | Four parts | One transient | Difference |
|---|---|---|---|
| p_top_mw | 32.8549 | 32.8542 | +0.0007 |
| sine_sfdr_db | 55.773 | 55.817 | -0.045 |
| sine_sndr_db | 48.209 | 48.298 | -0.088 |

Both lie within 0.1 mW and 0.2 dB, so the parts keep their four preamble cycles. The single
transient took 105,860 iterations and 3044 s of elapsed time on a machine shared with up to
ten other runs, part 0 29,399 iterations and 1140 s.

## Ramp: 8 codes

The ramp bench converted 16 codes (0 to 255 in steps of 17) in a 71 ns transient at each
corner, 2752 s of run time over the five corners in the clean-clone CI run of d68c9e6, the
largest share of that run's CPU time after the power bench. It now converts 8 codes (0 to 255
in steps of 36 or 37, `round(255 i / 7)`) after its preamble cycle, in 39 ns. The end-point
error against the 0.5 LSB row, 16 codes in that CI run against 8 codes (`signoff sim
signoff/rolid.toml ramp -j 5`), on the same circuit:

| Corner | ramp_err_lsb, 16 codes | ramp_err_lsb, 8 codes | Iterations, 16 codes | Iterations, 8 codes |
|---|---|---|---|---|
| tt | 0.0044 | 0.0042 | 14481 | 7949 |
| ss_cold | 0.0045 | 0.0042 | 14214 | 7826 |
| ss_hot | 0.0044 | 0.0041 | 12554 | 6909 |
| sf_cold | 0.0051 | 0.0051 | 14535 | 8057 |
| ff_hot | 0.0042 | 0.0044 | 14041 | 7765 |

Every code still takes its own random selection, and `ramp_ifs_ma` is the same to its last
printed digit at every corner.

## Power bench: eight parts tried, four kept

To shorten the power bench's wall time, which ends the spec check, the tone was run once as
eight parts of 16 cycles, each from 2 preamble cycles (144 cycles in all, as with four parts
of 32 and 4). At tt (`make tone`) the parts took 535 to 549 s side by side on a quiet machine
and gave p_top_mw 33.1639, sine_sndr_db 48.055 and sine_sfdr_db 55.128, against 33.1637,
48.088 and 55.892 dBc with four parts in the clean-clone CI run of d68c9e6. In both the worst
spur is bin 31 (60.5 MHz), which the held quantised tone holds at about -56 dBc, and the eight
seams moved it by 0.76 dB, more than the 0.2 dB by which four parts agree with one continuous
transient. The bench keeps four parts of 32 cycles after 4 preamble cycles.

## Driver bench: a 50 ps largest step

The driver bench runs 15 times in a sign-off, five corners for its rows and ten for the two
planted driver faults. At a 50 ps largest step (`signoff sim signoff/rolid.toml driver -j 5`)
against the 20 ps of the clean-clone CI run of d68c9e6, on the same circuit, every delay moved
by 0.1 ps at most, every crossing margin and gate movement by 0.2 mV at most, and the two
power reports by 0.6 % at most (p_clkbuf_uw 5245.4 against 5220.4 uW at tt). The five runs
took 106 to 148 s side by side on a quiet machine, the CI run's 154 to 188 s on a loaded one.

## CI time after the repairs

Clean-clone runs of `.ci/run` on this machine (8 cores, empty HOME), each after the changes
named:

| Commit | Changes | Wall (s) | CPU (min) | Spec check (s) | Faults check (s) |
|---|---|---|---|---|---|
| 2470a72 | before the repairs | 2617 | 194.5 | 1823 | 723 |
| d68c9e6 | wire loads, faster driver, decoder run of 16 clocks, no-flip fault on the driver bench, step at 50 ps | 1934 | 206.9 | 1456 | 364 |
| 4e0adef | as d68c9e6, ramp of 8 codes, decoder run of 8 clocks, driver bench at 50 ps | 1820 | 183.9 | 1343 | 336 |
| 1fb977f | as 4e0adef, the tests and the two sign-offs side by side (`make -j3 test`), the flow's make apart from the calling one | 1537 | 160.5 | 1184 | 336 |

The last run is within the architecture's 30 minutes and 180 CPU-minutes. The repairs added
CPU time: the wires and the 16 um tails made every `rolid_top` transient
slower (the tone's parts took 990 to 1019 s in the run of d68c9e6 against 815 to 833 s in that
of 2470a72), and the model's budgeted records cost about 1 s a run. The cuts that followed
took 23 CPU-minutes out of the run of d68c9e6. In the run of 4e0adef the spec check's end is
set by the power bench, which the sign-off's queue reaches after the 100 model runs of the
`sfdr` and `sndr` rows (at 436 s) and which then takes 894 s. Summed over their runs, the
model bench took 2039 s, the ramp 1613 s, the static bench 1366 s, the step 1270 s and the
driver 667 s, and the ten driver runs of the two planted driver faults most of the 336 s of
the faults check.

## Flow under a parallel make

- Seen: with `.ci/run` calling `make -j3 test`, the bench `flow` stopped at once: the stock
  flow's make found no rule for `2_1_floorplan.sdc` (clean-clone CI run of 3119a95, which
  otherwise took 1596 s and 168.6 CPU-minutes and signed off everything else).
- Cause: the sign-off runs `flow/run.sh` under the calling make, whose MAKEFLAGS carry its job
  server into the stock flow's make, and the flow's rules then ran out of order.
- Fix: `flow/run.sh` clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the stock flow.

## Drawing rolid_bias

- Plan: `layout/rolid_bias.py` draws the reference's eight 5u/4u fingers as four of the unary
  array's 10u/4u unit pairs, 2 by 2 in a ring of twelve dummy pairs, with the unary array's
  gate bars, vbn and vss rails and substrate ties. Being one device, the four pairs are
  common-centroid about the ring's centre. The reference cascode is one nmosHV of eight 2u/0.5u
  fingers below the ring, its gate bar on the far side from its combs so that the iref line
  leaves under them. The level-shift and filter strips of rppd stand left of the ring between
  two dummy strips of the level shift's length, and the two MIMs below, with a 6 um gap
  between them on the block's axis.
- Rails: each row's vss rail is strapped in Metal2 and stacked up to TopMetal1 along the whole
  strap, clear of the xr collector, and the TopMetal1 straps join a TopMetal2 spine on the
  axis, which is the vss pin. The MIMs' bottom plates join the spine through Metal5 in the gap.
  `python3 benches/rail.py --gds build/gds/rolid_bias.gds --cell rolid_bias` (the bench
  `rail` of `signoff/rolid_bias.toml`) gives a worst rise of the reference's sources of
  0.0832 mV at 125.5 uA, against the row `reference_rail_rise` of 0.1 mV. With the stacks at
  the spine alone the first drawing gave 0.1095 mV; stacks along the whole strap fixed it.
- LVS: the dummy strips first had their ends on substrate ties only, and the check refused
  devices that reach their net only through the substrate. A Metal1 bar beside each dummy
  joins both its ends to the bottom dummy row's vss rail, which runs on under the strips; the
  vbn spine moved to Metal2 for that rail to pass.
- DRC: TopMetal1 leads of 1 um to the MIMs' top plates were under the 1.64 um minimum width;
  they are 1.7 um.
- Extraction: Magic writes each rppd body as a floating node with about 3 fF to vss and a few
  tenths of a fF to its neighbours; the netlist keeps it as Magic wrote it.
- In place, at tt with the extraction (`signoff sim signoff/rolid.toml static --corner tt
  --samples 2`): I_FS 4.0011 mA, the reference's headroom 226.8 mV. `signoff sim
  signoff/rolid.toml noise --corner ff_hot` gives 23.986 pA/rtHz, as with the schematic.

## Drawing rolid_clkbuf

`layout/rolid_clkbuf.py` draws the clock buffer from the kit's PCells, one at a time, in a
block of 74 um by 47 um (3478 um2) whose vertical centre line is the core's mirror axis
(x = 0 in the script). `make gds-rolid_clkbuf` writes the GDS, `make extract-rolid_clkbuf`
the extraction with Magic's fingers joined by `layout/merge_fingers.py` (unchanged, so the
joined netlist of `rolid_unary` is as before), and `make png-rolid_clkbuf` the picture
`doc/img/rolid_clkbuf.png`.

### Placement

The block is built in rows, from the bottom (away from the drivers) to the top (toward them).

| Row | Devices | Gate bars face | Sources to |
|---|---|---|---|
| vddd rail | ntap1 1 um wide in the lv NWell | | |
| lv PMOS | XI0P, XI2P | lv channel (clk, ckb0, ckd0) | vddd rail |
| lv NMOS | XI0N, XI2N | lv channel | lower vss rail |
| lower vss rail | ptap1 over the block's width | | |
| pull-down | XNA (48 fingers) centred, XNK in two halves of 12 fingers at its ends | channel B (ckd0, k) | lower vss rail (XNA) |
| vdd rail | ntap1 1 um wide in the hv NWell | | |
| PMOS | XB3P (48 fingers) centred; XPB2, XPB, XBK, XKP, XPA left; XPK right | channel A (a, k, b, ckb0) | vdd rail |
| output NMOS | XB3N (9 fingers) centred; XNB, XKN left | channel A | upper vss rail |
| upper vss rail | ptap1 over the block's width | | |

- The schematic is the drawn device list, finger for finger. The one split is XNK: its
  24 fingers (120 um) stand as two halves of 12 at the two ends of XNA, so that all three
  share one Metal2 plate for na. Magic's fingers join back into one device of 24 fingers.
- ck leaves on the axis. XB3P's and XB3N's drains are each joined by a Metal2 plate with a
  column of ten Via1 cuts on every drain strip, a Metal3 plate above it with a full Via2
  array, and a strap of Metal4 and Metal5, 6 um wide, which runs on the axis from XB3P to the
  top edge, where ck is the pin. 120 Via3 cuts join each plate to the strap and 492 Via4 cuts
  join its two layers.
- The gate bars of XB3P and XB3N face each other across channel A and are joined by two
  Metal1 bars there. XNA's gate bar is tapped at five fingers to the ckd0 bus of channel B.
- Connections between channels are single Metal4 links: ckd0 from the lv channel up to
  channel B on the axis, ckb0 from the lv channel to channel A at the left edge, k from
  channel A down to channel B, and a from each half of XNK up to channel A.
- The lv devices have their own NWell on vddd with its ntap 1 um wide. They stand below the
  lower vss rail, 0.5 um or more outside the thick-oxide box. One ThickGateOx box covers every hv device, the
  vdd ntap and both vss ptaps. The hv NWell on vdd holds the vdd ntap (1 um wide) and the
  PMOS row. Every N+ active is within 16.1 um of a ptap (the vddd ntap is the farthest).
- The two vss rails are joined by a Metal4 strap 1.5 um wide at each side of the block.
  vdd, vddd and vss are pins on Metal3 at both ends of their rails, clk on Metal3 at the left
  edge, ck on Metal4 at the top.

The extraction gives the timed nodes these wiring capacitances (all of a node's capacitors
to every other net): a 75.8 fF (against about 0.6 pF of gate), ckd0 62.5 fF (XNA alone has
about 0.5 pF of gate), k 56.8 fF, ckb0 35.9 fF, b 14.7 fF, ck 45.2 fF; 280 fF in all.

### Failures met

- DRC, first drawing: pSD.b at two places, where two hv PMOS PCells (XPB2 and XPB, XB3P and
  XPK) stood 0.6 um apart and their pSD shapes 0.24 um apart. They now stand 0.7 um apart.
- DRC, first drawing: M1.a, where the Metal1 leg of XPK's last source strip overhung the end
  of the vdd rail's Metal1 by a sliver. The vdd tap and its Metal1 now reach past XPK's last
  strip.
- LVS matched on the first drawing. A planted fault (`tests/faults/clkbuf_pulldown_gate_on_k.patch`)
  takes XNA's gate stubs to the k bus, a track above the ckd0 bus; LVS refuses it.

### Rails and the output current

The ck edge's current runs from vdd through XB3P into the ck tree, and back from it through
XB3N into vss. Its peaks come from the block's own bench with `i(vdd)` saved (the run deck
of `signoff sim signoff/rolid_clkbuf.toml delay`, each corner, nominal sample): 37.9 mA at
ff_hot, 35.2 mA at sf_cold, 29.2 mA at tt and 16.5 mA at ss_hot, each about 0.2 ns wide at
half height. XB3N's discharge of the tree peaks at 16.6 mA (sf_cold).

The drop is computed from the drawn shapes with the kit's typical values (Metal1 110,
Metal2 to Metal5 88 mohm/sq, a Via1 to Via4 cut 9 ohm, a contact 17 ohm). An inner source or
drain strip of XB3P serves two of its 48 fingers, 1/24 of the current, through 14 contacts.
The vdd rail is a Metal1 rail 1 um wide over the tap, with two rows of Via1 cuts to Metal2
and Metal3 rails 1.8 um wide (four rows of Via2 cuts), 20 mohm per um of rail for the three
in parallel, fed at both ends of the block.

| Part of the path, ff_hot, 37.9 mA | Drop (mV) |
|---|---|
| vdd, one source strip: 14 contacts, its Metal1 (0.16 um by 5 um, mean of the strip), the 0.5 um leg to the rail, 10 Via1 and 16 Via2 cuts of the rail under it | 6.4 |
| vdd rail from the pins at both ends to the middle of XB3P | 10.4 |
| ck, one drain strip: 14 contacts, 10 Via1 cuts | 3.3 |
| ck plates (Metal2 and Metal3, 4.2 um tall) to the strap | 1.5 |
| 120 Via3 cuts under the strap | 2.8 |
| strap, Metal4 and Metal5 6 um wide, 14.8 um from XB3P to the pin | 4.1 |
| total | 28.5 |

The total is a series resistance of about 0.75 ohm: 22 mV at tt and 12.5 mV at ss_hot, for
about 0.2 ns. Its effect on the delay was simulated: the block's own bench at ss_hot with
0.45 ohm in series with vdd and 0.3 ohm in series with ck (the run deck copied, nominal
sample) gave clk_ck_ps 424.1 against 423.1 ps without them. On the vss side an inner source
strip of XB3N carries 2/9 of the discharge; contacts, strip, leg and Via1 cuts give 16.3 mV
at 16.6 mA and the rail to the pins 5.5 mV. That edge ends the pulse, which is not timed
against the clk to ck row, and `clock_pulse_hold` keeps 808 ps.

### The block's own row

`benches/clkbuf_delay.sp` drives clk from the kit's `sg13g2_buf_16` as the driver bench does,
loads ck with one capacitor of 1.75 pF, and `benches/clkbuf_delay.py` takes the rising clk
to ck delay at half of vddd and half of vdd on the second and third edges (the first brings
the buffer into its running state) and the narrowest ck pulse. The load is the ck tree of
`rolid_top`: 210 fF of wire and 42 driver ck inputs of 36.7 fF. That input capacitance is
the charge that one schematic `rolid_driver` takes from a 100 ps ramp of ck to vdd, with a
flip of its latch, divided by vdd (`make driver-ck-load`, which runs
`benches/driver_ck_load.sp` at tt: 36.72 fF rising, 33.93 fF falling). With the deck's model
and supply lines set to the other corners it read 34.4 fF at ss_hot, 36.5 fF at sf_cold and
39.2 fF at ff_hot. The bench takes the tt figure, the largest of the row's three corners.
The limit is the architecture's 0.5 ns from clk to ck (Budgets, Settling). The corners are tt,
ss_hot for speed and sf_cold for the level shift's contention, where XNA has 1.08 V of gate
drive and the PMOS are fast at 2.75 V.

`signoff run signoff/rolid_clkbuf.toml -j 2` ends SIGNOFF PASS (DRC 21 s, LVS 8 s, the
planted fault refused by LVS). Its row, with the schematic from `signoff sim
signoff/rolid_clkbuf.toml delay --corner C --schematic`:

| Corner | clk_ck_ps, drawn | clk_ck_ps, schematic | ck_width_ps, drawn | ck_width_ps, schematic |
|---|---|---|---|---|
| tt | 268.4 | 293.9 | 554.5 | 568.5 |
| ss_hot | 423.4 | 465.1 | 796.0 | 808.5 |
| sf_cold | 305.2 | 338.3 | 452.1 | 462.9 |

The drawn block is faster than its schematic. The schematic's devices run with the kit's
pre-layout setting (`pre_layout=1`, its default), which lengthens every gate's overlap (hv:
63.9 nm against 53.9 nm) and adds an estimated fringe capacitance; the extracted devices
carry `pre_layout=0` with the drawn diffusion areas and the drawn wiring (280 fF). The
schematic with `pre_layout=0` on its 16 devices and no wiring (the run deck of the schematic
run at ss_hot, copied with that change, nominal sample) gives clk_ck_ps 380.4 and
ck_width_ps 610.5: the pre-layout setting is worth 85 ps at ss_hot, and the drawing's wiring
and diffusion take 43 ps of it back.

### In place: the driver bench

With the `[[cell]]` entry of `rolid_clkbuf` in `signoff/rolid.toml`, every whole-DAC bench
simulates the extraction. The driver bench, which judges the clock buffer's three rows, was
run at tt and ss_hot on the final drawing (`signoff sim signoff/rolid.toml driver --corner C
--out build/sim-clkbuf`, nominal sample; the unary array extracted, drivers, bias and binary
cells schematic). The schematic's figures are those of the last sign-off. The ss_hot run's
deck with the schematic clock buffer put back in its cells file reproduced them (465.5,
466.1 and 754.6 ps).

| Row (figure) | Limit | tt, schematic | tt, drawn | ss_hot, schematic | ss_hot, drawn |
|---|---|---|---|---|---|
| clock_delay (driver.clk_ck_ps) | at most 500 ps | 348.8 | 318.4 | 465.5 | 426.8 |
| clock_pulse_hold (driver.ck_hold_ps) | at least 0 ps | not run | 1192.0 | 754.6 | 808.3 |
| driver_delay (driver.ck_cross_ps) | at most 500 ps | 297.6 | 298.3 | 466.1 | 472.0 |

Every row holds, and no attempt at a repair was needed. clock_delay has 73 ps of room at
ss_hot against 34.5 ps before. driver_delay, measured from ck's half-way point, grows by
5.9 ps at ss_hot: the drawn ck rises faster through its lower half (10 % to 50 % of vdd in
101.9 ps against 109.6 ps, first supply run at ss_hot), so the drivers' tails turn on
closer to that point. From clk to the switch gates' crossing the sum is 898.8 ps against
931.6 ps. Against the schematic clock buffer in the same ss_hot deck, the bench's other figures
moved little: crossing margin 0.2021 V against 0.2029 V, hold 2.1 mV against 2.0 mV, pending
1.7 mV against 1.9 mV, the clock buffer's power 3815.6 uW against 3946.1 uW (5051.0 uW
drawn at tt). The step, power, ramp and model benches were not run with the
drawn clock buffer.

## Drawing rolid_binary

`layout/rolid_binary.py` draws one sub-DAC's binary cells b0 to b4 (1, 1, 2, 4 and 8 I_u) from
the unary array's unit pair, nmosHV w=10u l=4u ng=2, one 5u/4u finger for each I_u. It imports
the unary script's constants and its drawing helpers (the drawing class, the cascode, the
switch pair and the vss stack). Those helpers now take a cascode's finger count, a switch
pair's width and the top cell's name, with the unary array's values as defaults; the unary
GDS built after the change equals the one before it (KLayout's layout comparison), and its
joined extraction is byte-identical.

### Plan

- Sources. Nine active unit pairs stand in a 3 x 3 block inside a ring of 16 dummy pairs, at
  the unary array's 10 um column pitch and 7.6 um row pitch, with its gate bar, vbn and vss
  rails and ptap rows. b4 takes the four corners and b3 the middles of the left and right
  sides, so both have the centre of the block as their centroid. b2 takes the centre pair.
  b0 uses the left finger of the top middle pair and b1 the right finger of the bottom middle
  pair, so the two sit point-symmetric about the centre.
- Idle fingers. A 1 I_u cell uses one finger of a pair, and the pair's other finger stays
  drawn with its gate on vss: a poly pad below the active, contacted to Metal1 that joins the
  finger's outer source tie. The active finger so keeps the diffusion, poly and neighbours of
  a unary unit. The two fingers share the middle drain strip, so no other cell can use the
  idle one. The schematic lists it (xi0, xi1), and the rail bench gives it no current.
- Drains and collectors. Each active row carries one Metal2 drain track for each cell in it
  (two a row). Cell i's Metal3 collector runs down at x = 10 i + 2.3 um to its cascode, as in
  the unary array, so cell i's cascode and switch pair stand in column i of five.
- Cascodes and switches. Cell i has a cascode of one 2u/0.5u finger for each I_u (ng 1, 1, 2,
  4, 8) and a switch pair of 1.25 um width for each I_u at L 0.45 um (1.25u to 10u, two
  fingers each, outer strips to the tail, middle strip to the output, as in the unary array).
  The periphery keeps the unary array's heights: the vbc bus, the tail bar, the outp and outn
  buses, the bottom ptap and the bottom edge. The shorter switch fingers reach the tail bar
  and the output buses through their Metal1 strips drawn longer, and the cascodes of one
  finger through their drain comb drawn longer. The gate stubs leave the bottom edge in
  Metal2 at 5.98 um (gp) and 8.44 um (gn) from each column's origin, as in the unary array,
  so that the 21 drivers of a sub-DAC can stand in one row under both arrays.
- Size: 51.46 um x 55.8 um, 2871.5 um2 (the LVS check's area figure).

### Rails and their drop

The vss of the binary array is drawn as in the unary array: a Metal1 rail under each row's
ptap, a 2.54 um Metal2 strap over each active row's rail, between every two collectors a stack
of full cut arrays up to TopMetal2, Metal4, Metal5, TopMetal1 and TopMetal2 straps along each
row, and a 5 um TopMetal2 bar at each side, which is a vss pin. The `rail` bench reads the
drawn vss shapes with the kit's typical resistances (Metal1 110, Metal2 to Metal5 88,
TopMetal1 18, TopMetal2 11 mohm/sq, a Via1 to Via4 cut 9 ohm, a TopVia1 cut 2.2 ohm, a contact
17 ohm) and injects each finger's current at its source contacts.

The bench first refused cells of unequal current: it split each cell's current from the
netlist evenly over the cell's fingers. It now takes each finger's current from its drawn
gate width (I_u for each 5 um), leaves out a finger whose gate lies on the ground net (gate
poly joined to the metal through its contacts), and checks the drawn cells' currents against
those of the netlist's source devices, sorted, within 0.1 % of the largest cell; a netlist
device with its gate on the ground net carries nothing there either. `make rail` printed the
unary array's figures unchanged, its cells being equal, and `pytest tests/test_rail.py` passes
with new cases for unequal cells in both orders and places, for a netlist that disagrees with
the drawn widths, and for an idle finger.

| Binary array, metal | Worst unit rise (mV) | Least unit rise (mV) | Cell spread (mV) | Run |
|---|---|---|---|---|
| typical | 0.0601 | 0.0547 | 0.0044 | `signoff run signoff/rolid_binary.toml` (bench `rail`) |
| high (hrhc) | 0.0873 | 0.0777 | 0.0081 | `python3 benches/rail.py --gds build/gds/rolid_binary.gds --cell rolid_binary --netlist build/extracted/rolid_binary.fingers.spice --metal high` |

The 16 I_u (0.251 mA) of the array are too small to drop much on the straps. Most of each
unit's rise is its own: about 19 uV through the 14 contacts of its source strip and about as
much along its Metal1 source strip and tie to the rail, the same per finger as in the unary
array. With every grid pitch halved the worst rise reads 0.0602 mV, and doubled 0.0590 mV.

### Failures met

- DRC and LVS passed on the first drawing.
- The static bench stopped at tt with `no such vector @n.xcore.xba.xs4.nsg13_hv_nmos[vsat]`:
  it reads the saturation margins of b4's source, cascode and switches by name, and the noise
  bench reads b4's source noise the same way, while the joined extraction names its devices
  X0, X1 and so on. `layout/merge_fingers.py` now takes the schematic as an optional third
  argument and gives each joined device the name of the one schematic device of its model and
  length on the same four nets (xs4, xc4, xp4, xn4, xdum and the rest), and names the others
  Xjoined0, Xjoined1 and so on, apart from Magic's names for resistors and capacitors. The
  Makefile passes the schematic for every drawn leaf; the unary array's joined netlist
  differs from before in its device names only.
- The planted fault `binary_b4_short` of the whole-DAC configuration patched the schematic
  alone and no longer applied to the new schematic. Rewritten to apply, it leaves the
  simulated netlist as it was, since the benches simulate the extraction, and the model bench
  then stops on signoff's own check that the extraction matches the schematic ("xs4 is
  sg13_hv_nmos W=35 L=4 in the schematic and W=40 L=4 in the layout"), a row not measured. A
  slip in the drawing alone is refused by `signoff extract` in the build
  (`make extract-rolid_binary` fails). The fault now builds b4 with seven units in both views
  (one of its pairs drawn with an idle finger, its schematic source 35u with ng=7 and an idle
  device), with `build = "make extract-rolid_binary"`. Run on a copy with the patch applied
  (`signoff sim signoff/rolid.toml model --corner tt --samples 0 -j 1`), the model gives
  sndr_db 40.843 (row `sndr_nominal` at least 45), against 49.046 without it.

### Figures

`signoff run signoff/rolid_binary.toml`: SIGNOFF PASS (DRC, LVS, pex, spec, faults). The
planted fault `binary_plan_swap` (the plan gives b3's right-hand pair to b2) is caught by LVS
("xs2 is sg13_hv_nmos W=10 L=4 in the schematic and W=20 L=4 in the layout").

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| output_capacitance (fF) | 17.86 | 18.01 | 17.73 | 35 (1.2 pF x 20/680) |
| rail_rise (mV) | 0.0601 | | | 1 |
| rail_spread (mV) | 0.0044 | | | 0.1 |

The whole-DAC benches with both arrays extracted (`signoff sim signoff/rolid.toml BENCH
--corner C -j 1 --out build/sim-binary/...`), against the schematic figures of the last
sign-off, which had the binary array as a schematic with estimated wire loads:

| Bench, corner, samples | Figure | Drawn | Schematic |
|---|---|---|---|
| static, tt, nominal | full_scale_current (mA) | 4.00115 | |
| static, ss_cold, nominal | full_scale_current (mA) | 4.00001 | 3.9997 to 4.0032 over the corners (ss_hot to ff_hot) |
| static, tt, 20 samples | static_inl (LSB), worst | 0.1737 | 0.188 |
| static, ss_cold, 20 samples | static_inl (LSB), worst | 0.1883 | |
| static, tt, 20 samples | ab_gain_sigma (%) | 0.0579 | |
| static, ss_cold, 20 samples | ab_gain_sigma (%) | 0.0642 | |
| step, tt | settling (ns) | 1.5092 | 1.508 |
| step, ss_hot | settling (ns) | 2.2318 | 2.231 |
| mismatch, tt, 20 samples | unary_mismatch (%) | 0.1787 | 0.176 |
| noise, tt, nominal | output_noise (pA/rtHz) | 22.88 | |
| model, tt, nominal | sndr_nominal (dB) | 49.046 | |

No row moved beyond its limit, and no row was mended. The drawn array's settling differs from
the schematic's by 1 ps. The sample figures are other draws than the schematic's: the same
seed gives the same draw only for the same netlist in the same order, and the extraction
lists other devices (idle fingers, dummies) in another order. Not run with the binary array
drawn: static and step at the other corners, ramp, power, driver, agree, and the model's
mismatch samples.

## Drawing rolid_driver

### Plan

`layout/rolid_driver.py` draws one driver at the arrays' column pitch, 10 um wide and
44.8 um tall, so that 21 drivers stand abutted in a row under one sub-DAC's switch pairs
(picture: `doc/img/rolid_driver.png`, `make png-rolid_driver`). The gp and gn pins are Metal2
stubs at the top edge at x = 5.98 and 8.44 um, where the unary array brings its gate stubs
out, so the lines run straight up. vdd (top), vss (bottom and middle) and vddd (bottom) are
Metal1 rails over their taps across the whole pitch, strapped in Metal3 and Metal4; ck is a
0.3 um Metal3 rail across the pitch. All of them join from driver to driver by abutment. d
is a Metal2 stub at the bottom edge at x = 0.9 um.

| Port | Layer | Where |
|---|---|---|
| d | Metal2 | bottom edge, x = 0.8 to 1.0 um |
| ck | Metal3 | rail across the pitch, y = 12.06 to 12.36 um |
| gp, gn | Metal2 | top edge, x = 5.98 and 8.44 um |
| vdd | Metal1, Metal3, Metal4 | rail at the top, y = 43.15 to 44.15 um (Metal4 from 36.0 um) |
| vddd | Metal1 | rail at the bottom, y = 0.3 to 1.3 um |
| vss | Metal1, Metal3, Metal4 | rails at y = 6.4 to 7.2 um and 25.9 to 26.7 um |

Everything that carries gp or gn is drawn once, for gp, and mirrored about the axis midway
between the two pins (x = 7.21 um). The mirrored region is x = 4.42 to 10 um, so each half is
2.79 um wide. Its devices are turned on their side (fingers along x, strips stacked in y),
their actives end 0.36 um short of the gate contacts near the axis, and a Metal1 spine along
the half's outer edge carries its supply (vdd beside the PMOS rows, vss beside the NMOS rows).
Five Metal2 columns run from row to row: sb, ap, gp (which is the pin), gpr, and a column near
the axis for the gate of each row (the other output, or l). From the top: the set pull-up
XOPS (ten fingers of 1.6 um), the restore and feedback devices XSK1 and XOPF in one
four-finger stack under one gate bar, the hold device XSH1 and the arming pull-up XAPP, the
middle vss tap, the output pull-down stacks (XONS, XONF, XOLA, XOLS in one four-finger
stack), the arming resistor XRAP, the arming pull-down XAPN, and at the bottom the set stack
(XSI1 and XSA, four fingers each, interleaved). Each output reaches the other half's gate
columns on Metal3, once at the restore stack and once at the pull-down stack, gp and gn at
heights 0.5 um apart, on lines of equal length.

The devices that carry neither output sit left of the halves: the tail XST and the level
shifter's pull-downs XLA and XLB (upright fingers of 4 um) beside the set stacks, the shifter's
pull-ups and the tail precharge in a vdd well island just above them, and the lv input
inverter on its own vddd well under the bottom vss rail. The tail reaches both halves' set
stacks through the half's spine, which carries t beside the set stack.

The schematic is the drawn device list. Finger splits that differ from the earlier schematic
keep each device's total width: XOPS/XOPR 16 um in ten fingers, XSA/XSI1/XSB/XSI2 7 um in
four, XSK1/XSK2 and XOPF/XOPG 3 um in two. XRAP and XRAN are rhigh PCells with 'bar 0', with
EXTBlock and nSD added over them in the GDS. One ThickGateOx box covers every hv device; the
input inverter is outside it.

### Rails and their drop

The driver's peak vdd current is 1.93 mA: the largest peak of `i(vdd_dut)` over the driver
bench's supply runs at sf_cold, 3.86 mA for the two drivers that flip together
(`signoff sim signoff/rolid.toml driver --corner sf_cold`, 2.75 V run); at tt it is 1.26 mA.
The drops below are computed from the drawn shapes with the kit's typical sheet resistances
(Metal1 110, Metal3 and Metal4 88 mohm/sq) and last the 0.1 ns of an edge; no driver draws
a DC current, so every gate settles to its rail.

- Inside one driver, XOPS takes its current from the top rail through its half's Metal1
  spine (0.16 um wide), 1.07 ohm between two of its vdd strips. With the ten fingers' current
  shared by the six strips, the farthest finger's source sags by 1.93 mA x 2.93 ohm = 5.7 mV,
  about 7 mV with its strip and contacts: 0.3 % of the gate drive, during the rising edge only.
  A Metal2 spine beside the Metal1 one halved this but added 1.8 fF to sb, the set node, and
  was taken out.
- Along a row of 21 drivers that all flip at once, the vdd rail (Metal1 1.1 um, Metal3 1.1 um
  and Metal4 8.8 um wide, joined by cut arrays in every driver) is 0.082 ohm a pitch. Fed at
  both ends the middle driver sees 1.93 mA x 0.082 ohm x 21^2 / 8 = 8.7 mV, fed at one end
  36.6 mV. The middle vss rail, which returns the falling gates' charge (Metal1 and Metal3
  0.8 um, Metal4 3.2 um), is 0.18 ohm a pitch: 19 mV in the middle of a row fed at both ends.
  The row must be fed at both ends, and the core's grid should strap it further; these figures
  are for the row alone.
- vddd carries the input inverters' 0.26 mA peaks on a 1.0 um Metal1 rail (1.1 ohm a pitch):
  15.7 mV in the middle of a row fed at both ends, 1.3 % of 1.2 V. It is not strapped.

### Sign-off of the block alone

`signoff run signoff/rolid_driver.toml -j 1` ends SIGNOFF PASS: DRC clean, LVS match, the row
`gate_load_balance` met at tt, ss_hot and sf_cold, and the planted fault
`driver_feedback_gate_on_sb` (XONF's gate run to the sb column) refused by LVS. The bench
`load` (`benches/driver_load.sp`) holds each output of four extracted drivers at its state's
level with 1 V ac on one of them and takes C = Im(I)/(2 pi f):

| Corner | gp high (fF) | gn high (fF) | gp low (fF) | gn low (fF) | Imbalance (fF) |
|---|---|---|---|---|---|
| tt | 31.217 | 31.116 | 35.552 | 35.451 | 0.1017 |
| ss_hot | 31.435 | 31.334 | 35.267 | 35.166 | 0.1017 |
| sf_cold | 30.847 | 30.746 | 35.535 | 35.433 | 0.1019 |

The limit, 0.2 fF, is derived in the configuration: a quarter of the 2 ps random skew budget
(architecture, Budgets, Skew) at about 2.5 ps per fF. The 0.10 fF left are wiring, not
devices: the gp half lies next to the shifter and the island, the gn half next to the cell's
edge. With the vdd spine doubled in Metal2 the imbalance read 0.039 fF.

### Failures met while drawing

- LVS: the set stack's four qs strips were separate nets, since a stack interleaves them with
  sb and t strips. A Metal2 column joins them.
- LVS (signoff's own check): with the spine carrying t beside the set stack, the bottom and
  middle vss rails were joined only through the substrate. The tail's last vss strip now runs
  up to the shifter's, which reaches the spine above the set stack.
- DRC: the ptaps' actives too close to the ThickGateOx edge (TGO.a), pSD notches between
  devices of different widths (pSD.b, one pSD box over each group now), the drawn nBuLay of
  the top ntap notching the buried layer generated from the well (NBL.b, the tap now lies
  inside it), the well too close to the middle ptap (NW.f1), the bottom ptap's pSD within
  0.4 um of the tail's gates (pSD.j1), Metal1 notches between short gate runs and their pads
  (M1.b), and cut enclosures at the cell's edge (V1.c).

### In place

`signoff/rolid.toml` now simulates the extraction in all 42 drivers. The driver bench
(`signoff sim signoff/rolid.toml driver --corner C --out build/sim-driver/...`, nominal
sample, each figure the worst of the corner's three supply runs) against the schematic:

| Run | Corner | ck to crossing (ps) | clk to ck (ps) | Crossing margin (V) | Hold (mV) | Pending (mV) | Flip |
|---|---|---|---|---|---|---|---|
| schematic, last sign-off | tt | 297.6 | | | | | 1 |
| schematic, last sign-off | ss_hot | 466.1 | | | 2.6 (worst corner) | 1.9 | 1 |
| first drawing | ss_hot | 674.9 | 487.1 | 0.228 | 14.3 | 5.0 | 0 |
| second drawing | ss_hot | 571.2 | 466.0 | 0.232 | 10.8 | 4.4 | 0 |
| third drawing | ss_hot | 562.0 | 468.0 | 0.231 | 9.9 | 4.0 | 0 |
| committed drawing | tt | 302.5 | 350.9 | 0.190 | 10.2 | 2.7 | 1 |
| committed drawing | ss_hot | 568.2 | 468.1 | 0.229 | 9.6 | 4.3 | 0 |
| committed drawing | sf_cold | 301.6 | 345.5 | 0.182 | 10.0 | 2.7 | 1 |

The first three drawings at ss_hot were extracted before the rails were strapped; the last
rows are the committed drawing (`build/sim-driver/g-*`). `driver_delay` (500 ps) misses at
ss_hot by 68 ps, `driver_flip` misses at ss_hot, and `driver_hold` (10 mV) misses at tt by
0.2 mV; `clock_delay`, `driver_crossing`, `driver_pending` and `clock_pulse_hold` are met at
all three corners. The miss at ss_hot is in its first supply run (vdd 2.25 V, vddd 1.08 V,
data 1.05 ns after the falling clk): the falling gate is not within 5 % of vss 2 ns after
the clock edge. The runs with vddd at 1.32 V (ck to crossing 477.7 ps) and vdd at 2.75 V
(365.3 ps) flip and meet the row.

The extraction adds about 12 fF of wiring to gp and gn, 13 fF to sb and rb, 9 fF to ap, an
and t, 7 fF to l and lb and 5 fF to ck, where the schematic had none; the schematic was sized
with wire-free internal nodes. Where the time goes was found by running the bench's first
ss_hot supply run by hand on the first drawing's extraction with one group of wiring
capacitors removed at a time (ngspice on the bench's own deck, `build/sim-driver/exp`):

| Wiring removed | ck to crossing (ps) | Flip | Hold (mV) |
|---|---|---|---|
| none (first drawing) | 674.9 | 0 | 11.9 |
| l, lb | 491.7 | 0 | 11.6 |
| t, ck, qs, qr | 527.0 | 0 | 5.6 |
| sb, rb | 586.1 | 0 | 10.9 |
| ap, an, gpr, gnr | 633.9 | 1 | 5.9 |
| gp, gn | 610.1 | 1 | 5.3 |
| all | 351.7 | 1 | 1.2 |

The level shifter's outputs cost most: their weak pull-ups (1 um, 0.8 um long) charge the
wire too, and l is still rising when ck comes with the late data at 1.08 V. The second
drawing moved the pull-ups and the tail precharge into a well island beside the shifter,
parted the risers that ran side by side with ck, and put the pull-down stacks and the arming
resistor next to the middle tap, which shortened the gp column by 6 um. The third drawing
took t off its Metal2 column onto the half's spine. `driver_delay` and `driver_flip` at
ss_hot had their three attempts in the drawing, and the circuit was mended next.

### In place: the circuit mended

The runs below take the bench's own deck at each corner with the driver's joined extraction
edited, device by device or capacitor by capacitor, and ngspice run on it by hand
(`build/exp-drv`, nominal sample, each figure the worst of the three supply runs).

| Change to the committed drawing's extraction | Corner | ck to crossing (ps) | Flip | Hold (mV) |
|---|---|---|---|---|
| none (clock buffer drawn too) | ss_hot | 588.9 | 0 | 9.8 |
| shifter pull-ups 1.5u/0.8u | ss_hot | 484.0 | 1 | 9.9 |
| shifter pull-ups 2u/0.8u | ss_hot | 463.9 | 1 | 9.9 |
| shifter pull-ups 2u/0.8u | tt | 294.8 | 1 | 10.4 |
| and arming inverters 2 um | tt | 286.1 | 1 | 8.0 |
| and arming inverters 3 um | tt | 282.5 | 1 | 6.6 |
| shifter pull-ups 1u/0.4u, arming inverters 1.7 um | tt | 291.5 | 1 | 8.4 |
| the same | ss_hot | 456.6 | 1 | 8.0 |
| the same | sf_cold | 288.9 | 1 | 8.1 |

- Shifter: the pull-ups are 1u/0.4u, about as strong as 2u/0.8u and drawn in the same place
  (the PCell moved 0.4 um so that its vdd strip stays under the island's vdd line). The
  pull-downs of 8 um still win at sf_cold; 4 um lose there and at ss_hot (flip_ok 0) and
  still work at tt.
- Arming inverters: XAPN and XANN 1.7 um, the widest finger beside the half's spine; XAPP and
  XANP 1.4 um, since at 1.7 and 1.5 um their thick-oxide shape crossed the cell's edge
  (TGO.e). A stiffer ap holds the gates against the tail's kick (below).
- At the five corners, with the PMOS at 1.4 um, the committed block gave at the driver bench's
  corners (`signoff sim signoff/rolid.toml driver --corner C`) ck to crossing 293.9,
  336.3, 460.5, 291.4 and 349.8 ps (tt, ss_cold, ss_hot, sf_cold, ff_hot), crossing margin at
  least 0.151 V, flip 1, hold 8.4, 7.9, 8.1, 8.1 and 8.7 mV, pending at most 3.3 mV, clk to ck
  at most 430.6 ps. Every driver row is met.

### The clock edge that brings no new data

At every clock edge the tail t falls from vdd to vss and, on the side whose arming device is
off, pulls qs down with it. qs kicks ap through the arming device's overlap and its own
wiring, ap and t kick sb, and sb (the gate of the 16 um set pull-up, whose drain is gp) and ap
kick gp; the mirrored chain kicks gn. A probe run of the bench's tt deck (`build/exp-drv/probe2`,
a hold edge) read, 40 ps after ck's half-way point: t -2.19 V, qs -1.03 V, l -0.67 V, ap
-110 mV, an -52 mV, sb -42 mV, rb -35 mV, gpr -33 mV, and gp and gn both -6.7 mV. Without any
wiring capacitor the same extraction gives 1.1 mV, the schematic 2.6 mV.

Removing the wiring capacitors of one group of nets at a time (tt, on the mended circuit,
8.4 mV): ap and an 5.3 mV, sb and rb 6.0, gp and gn 6.3, qs and qr 6.5, t 7.3, l and lb 8.0.
Removing only the couplings ap-sb, sb-t and ap-gp (and their mirrors) gives 3.7 mV; ap-gp
alone 7.1 mV. These three couplings come from the ap column, which ran in Metal2 beside the
sb column over the set stack and beside gp from 21 to 28 um, and from the t strips under the
sb column.

- The ap line now leaves its Metal2 column above the arming pull-down and runs in Metal3 over
  the half's vss spine up to just under the middle tap's strap, away from the sb and gp
  columns (`AP_X`, `AP_TOP` in the script). ap-gp fell from 1.36 to 0.72 fF and ap-sb from
  3.15 to 2.23 fF, and the hold figure at tt from 8.4 to 7.4 mV
  (`signoff sim signoff/rolid.toml driver --corner tt`).
- Tried and dropped on the extraction: the tail precharge from vddd instead of vdd (hold 30
  to 83 mV at ss_cold, ss_hot and ff_hot), a tail of 10 um and 12 um (8.0 and 8.2 mV at tt,
  ck to crossing 480.7 and 471.6 ps at ss_hot), restore devices of 4 and 6 um (7.6 mV with
  2 um arming inverters), arming devices of 5 um (6.5 mV with 3 um inverters and 6 um
  restore devices; 2.4 mV with the three couplings also removed), and capacitors from ck to
  gp and gn that cancel the dip (0.25 fF: 4.9 mV; 0.5 fF: 8.8 mV, the other sign). None is
  drawn.

The hold row (10 mV) is met, but the step bench sees the dip. In the full-scale step the
output is measured until the selection changes, two clock edges later; at the edge in
between, which brings no new data, every on-switch's gate dips and I_d moves by about 0.9 LSB
for a few tens of picoseconds (0.95 LSB at tt with the gates at 8.4 mV, against 0.20 LSB with
the schematic driver). The step itself settles in 1.6 ns at tt, and the row `settling` reads the
spike at 4.3 ns: 4.41 ns at tt, 4.60 ns at ss_hot and 4.37 ns at ff_hot
(`signoff sim signoff/rolid.toml step --corner C`, with the drawing before the ap line moved).
The row stands in `signoff/pending` with these figures after the attempts above. A spike under
0.5 LSB needs the gates under about 4.4 mV, which the three couplings' removal reaches; that
wants a drawing of the set stack and its columns with the ap and sb lines apart and shielded,
which is not done.

### Planted faults of the whole DAC

With `extracted =` set for rolid_driver, a patch on `spice/rolid_driver.sp` alone no longer
changes what the benches simulate, and `signoff extract` refuses a drawing that differs from
the schematic. Each driver fault of `signoff/rolid.toml` therefore changes the drawing and the
schematic together, and its build is `make extract-rolid_driver`, which remakes the
extraction in the copy:

- `driver_low_crossing`: the set pull-ups XOPS and XOPR with ten fingers of 0.3 um (3 um in
  all). On the extraction edited the same way the crossing margin reads -0.186 V at tt and
  -0.233 V at ss_cold (row `driver_crossing`, at least 0 V).
- `driver_no_flip_sf_cold`: the shifter's pull-downs XLA and XLB with fingers of 2 um (4 um
  each). Edited the same way: flip 1 at tt, flip 0 at sf_cold and at ss_hot (row
  `driver_flip`). With 2 um each the driver did not flip at tt either, so the patch keeps
  4 um, the slip that only the corners find.

Both patches were applied to a copy and `make extract-rolid_driver` matched their drawing to
their schematic; the sign-off's faults check runs them through the driver bench.

## Kit stimulus cells extracted

The benches drive the DAC's inputs through the kit's sg13g2_buf_1, sg13g2_buf_4 and
sg13g2_buf_16. `signoff/rolid.toml` gives each a `[[cell]]` entry with `parasitics = "c"` and
no schematic, so that signoff extracts the kit's own layout and puts it in every bench's cells
file, and the decks no longer include the kit's standard-cell netlist (ngspice keeps the first
definition of a subcircuit and ignores a later one). The command benches `power` and `model`
list the cells they use. The decoder's transistor run in the power bench still takes its
cells from the kit's netlist: that run judges the decoder's power, and its buffers are part
of the synthesised netlist. At tt the extracted sg13g2_buf_16 moved the driver bench's clk to
ck by 0.7 ps (349.5 against 348.8 ps, `signoff sim signoff/rolid.toml driver --corner tt`).

## Drawn leaves in place: simulation time

The step bench at tt (`signoff sim signoff/rolid.toml step --corner tt`, one ngspice thread,
the machine otherwise lightly loaded), with the drawn driver and clock buffer against their
schematics (the other leaves drawn in both):

| Driver and clock buffer | User time (s) | Transient iterations | Operating point | Transient analysis (s) |
|---|---|---|---|---|
| schematic | 279 | 7643 | dynamic gmin stepping | 234 |
| drawn | 542 | 7552 | dynamic and true gmin stepping failed, source stepping | 310 |

The transient takes the same iterations and about a third more time for its larger matrix
(the driver's 165 wiring capacitors, 42 times). The rest was the operating point. Magic
leaves the body of each rhigh and rppd resistor as a net that only wiring capacitors and a
1e15 ohm resistor touch; `layout/merge_fingers.py` now joins such nets, with their
capacitors, to the block's vss. On a 6 ns copy of the same deck the operating point then
converged by dynamic gmin stepping, and the run took 175 s against 255 s; grounding every
wiring coupling of the driver as well gave 98 s, which would lose the couplings that set the
hold figures above, and is not done.

## Whole-DAC benches: the operating point with the drawn leaves

- Seen: in the clean-clone CI run of bf4ec82 the step bench at ss_cold stopped with
  "Transient op failed, timestep too small" after dynamic gmin, true gmin and source stepping
  had failed; the singular node was inside the clock buffer's output NMOS. At tt the step and
  ramp benches spent about 130 s, and each part of the tone about 120 s, in gmin stepping
  before their transients.
- Cause: the benches set only the 84 switch gates by .ic. With the drawn driver and clock
  buffer, Newton's start left the 42 latches' inner nodes and the clock buffer's pulse
  stage to gmin stepping, which found them at some corners and not at others.
- Fix: `benches/top_fixture.inc` sets the clock buffer's nodes to its clk-low state by
  .nodeset, and the vector generator (`model/tridemrz.py`, `make vectors cosim`) writes a
  .nodeset of every driver's inner nodes (sb, rb and t high, ap and an opposite to the
  outputs, the input low as the decoder's outputs start). The step bench's copy at ss_cold
  with the clock buffer's nodeset converged by dynamic gmin stepping in about 35 s of its
  334 s (settle_ns 4.4848, the spike of the held edge); with both the step bench's
  operating point at tt and ss_cold converged within a minute.

## CI time with every leaf drawn

Clean-clone runs of `.ci/run` on this machine (8 cores, empty HOME) after the leaves were
drawn:

| Commit | Changes | Wall (s) | CPU (min) | Spec check (s) | Faults check (s) |
|---|---|---|---|---|---|
| bf4ec82 | five leaves drawn, kit cells extracted, floating resistor bodies to vss | 1767 | 187.7 | 1374 | not recorded (log overwritten) |
| 432ca53 | as bf4ec82, starts for the operating point in every driver and the clock buffer | 2128 | 218.0 | 1631 | 424 |
| 3e17485 | as 432ca53, the clock buffer's own row at 1.85 pF, review mends | 2322 | 232.3 | 1790 | 438 |
| 012528d | as 3e17485, the arrays' TopMetal2 straps 4.8 um wide | 1119 | 116.4 | 854 | 222 |

In the run of bf4ec82 the step bench's operating point failed at ss_cold, so that run lacks
one step transient. In the run of 432ca53 every bench ran. Summed over its runs (ngspice's
own elapsed time), the power bench took 5312 s (four tone parts of 1127 to 1177 s and the
decoder's transistor run of 705 s), the ramp 2143 s and the step 1190 s; the tone parts took
959 to 982 s in the run of bf4ec82 and 775 to 791 s before the leaves were drawn, so part of
the difference is the load of the machine. The spec check ends with the power bench, which the
queue reaches 8.7 minutes in. Each driver fault now remakes the driver's extraction and runs
the driver bench at five corners. The runs up to 3e17485 are over the architecture's 30
minutes and 180 CPU-minutes. The run of 012528d, on 2026-12-24, is within both: its power
bench's tone parts took 561 to 587 s and the decoder's transistor run 363 s, about half the
time of the same unchanged benches in the run of 432ca53, so the machine was about twice as
fast. On a machine as slow as the earlier runs' the CI is over both limits; the cuts are
open.

## Clock buffer's own row: the drawn driver's ck load

- Seen: the clock buffer's own bench loaded ck with 1.75 pF, from the ck input of the
  schematic driver (36.7 fF at tt). The drawn driver, whose ck rail and tail add wiring, takes
  39.1 fF (`make driver-ck-load`, which now runs on the driver's joined extraction at tt).
- Fix: the bench's load is 210 fF + 42 x 39.1 fF = 1.85 pF. `signoff run
  signoff/rolid_clkbuf.toml` then gave clk to ck 308.9 ps at tt, 429.9 ps at ss_hot and
  272.6 ps at sf_cold (row 500 ps), against 423.4 ps at ss_hot with 1.75 pF. The whole-DAC
  benches load ck with the drawn drivers themselves and were not changed.
