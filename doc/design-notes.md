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

## Unary source as eight drawn devices: lower output noise

- Seen: with the unary source of a cell as eight 2-finger devices (the drawn array) the noise
  bench gives 21.70 pA/rtHz at tt, against 22.88 pA/rtHz with one 16-finger device. The
  source devices' share is 21.56 pA/rtHz in both. The schematic of the new structure and the
  extraction give the same figure, so the change comes from the device split, not from the
  wiring.
- Not traced further. Both figures are well inside the 35 pA/rtHz row.
