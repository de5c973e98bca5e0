Design review
=============

Findings of the reviews of the plan and of the first cut, each with its failing case, its
severity, the fix (or the reason for none) and the test or run that covers it. "Bench" is a
bench of the sign-off configuration, judged by ``signoff run signoff/rolid.toml`` at the corners
its rows name. "Test" is a pytest test under ``tests/``, run by ``make test``. "Crossing run"
is a run of ``make crossings`` outside CI, recorded in the design notes.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A holds even samples and B odd ones, so a gain difference between them leaves an image
       at fs/2 - f_in of (g_A - g_B)/2 that randomization does not remove. At a unary sigma of
       0.4 to 0.5 % it reaches about -53 dBc at the worst of 20 seeds.
     - high
     - Unary cell of 320 um2 of source, drawn common-centroid. The static bench of the
       clean-clone CI run of 2470a72 measures sigma(g_A - g_B) = 0.054 % over 20 samples at tt
       against the 0.09 % budget.
     - Bench ``static`` (``ifs_ma`` with A and with B holding, ``ab_gain_pct``); own row
       ``ab_gain_sigma``; bench ``model`` prints ``image_dbc`` beside ``sfdr_db`` at every
       corner and sample; test ``tests/test_model.py`` (a 0.2 % A/B gain difference gives its
       image within 0.5 dB).
   * - DR2
     - 50 um2 at Vov 0.4 V gives 0.50 % unary sigma, not 0.40 %, and cold lowers Vov.
     - high
     - Area from DR1, sigma stated with its formula in the design notes.
     - Row ``unary_mismatch`` at tt and own row ``unary_mismatch_ss_cold``.
   * - DR3
     - The test tone's mean I_d is -1 I_u, a DC spur at -45 dBc that would set SFDR.
     - high
     - The DC bin is the offset and is reported apart. SFDR and SNDR start above DC.
     - Tests ``tests/test_spectrum.py`` and ``tests/test_model.py`` (an ideal 8-bit tone
       measures quantisation-limited SFDR and SNDR, on 128 and on 4096 samples).
   * - DR4
     - The power row could not see the decoder, which d_cosim does not load.
     - medium
     - The power bench synthesises the decoder with the kit's typical Liberty, runs its netlist
       in kit transistors for 9 clocks of the test tone beside the four parts of the tone of ``rolid_top``, and
       adds its vddd power over the last 8 (1.850 mW at tt, against 1.849 mW over 16 and
       1.807 mW over 32) to ``p_mw``. The tone itself runs with the decoder in d_cosim.
     - Row ``power`` (``p_decoder_mw`` printed apart); the decoder run's selection is checked
       against the vectors in 8 cycles.
   * - DR5
     - An LFSR reset to 1 leaves the random bits mostly 0 for hundreds of clocks.
     - medium
     - Dense seed 31'h6A09E667, 4 clocks of preamble, latch states from the first vector.
     - Test ``tests/test_tridemrz.py`` (bits balanced from the first clock); bench ``rtl``
       (row ``decoder_bench``: the RTL against the golden rows bit for bit, with resets in the
       middle of the run); planted fault ``decoder_lfsr_tap`` caught by ``decoder_bench``.
   * - DR6
     - The corners missed the level shift's worst case, and settling taken to the held level
       passed a cell that never steered.
     - high
     - Corner sf_cold; settling to the DC level of the same selection in ``rolid_core``; the
       driver bench runs each corner with each supply at its other extreme.
     - Row ``settling`` at every corner; planted fault ``driver_no_flip_sf_cold`` caught by
       ``driver_flip`` in CI, and by ``settling`` in a recorded step run at sf_cold (L7).
   * - DR7
     - The decoder's half-period path was never timed at the slow library.
     - medium
     - Full-period stage and a falling-edge retime; the flow at the slow and fast libraries.
     - Rows ``decoder_slack`` and ``decoder_route`` (bench ``flow``: the stock flow, then
       OpenSTA at the slow and fast libraries with a 5 % derate; the sel budget comes from the
       drivers' measured set-up time).
   * - DR8
     - A whole sign-off with four corners, 20 seeds and long transients would take about
       10 hours on 2 cores.
     - high
     - Long transients at tt only, step at most 30 ns, KLU, 50 ps largest step on long decks.
     - ``.ci/run`` prints its wall time; the README records the last run's wall and CPU time.
   * - DR9
     - NMOS switches driven with a low crossing turn both off at each edge.
     - high
     - The driver's outputs cross high.
     - Row ``driver_crossing`` at every corner and supply extreme; planted fault
       ``driver_low_crossing`` caught by ``driver_crossing``.

Case 1 of the second review of the plan
---------------------------------------

The ramp's codes 0, 4, .., 252 never exercise the low binary cells: A holds only codes 8j
(L is 0 or 8) and B only 8j + 4, so a model with the weights of b0 and b2 exchanged would pass
an agreement run on them. Severity medium. The golden selection gives the agreement run its
own 64 codes, ``code_i = (5 floor(i/2) + 127 (i mod 2)) mod 256``, with which each sub-DAC meets
all 16 values of L, each with both values of s. Covered by a test of that coverage, and a test
that the codes 0, 4, .., 252 fail it. The ramp bench keeps 0, 4, .., 252 because it shows
conversion, not agreement.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ``driver_hold`` and ``driver_pending`` were judged on the first edge only, which follows
       no flip. A cell that holds right after a flip was never judged.
     - medium
     - The driver bench drives the two drivers with 0,1,1,0,0,1,0,1 and its complement, and
       judges hold over every period whose edge brings no new data and pending from every data
       change to its edge. This found a 14.2 mV tail on the falling gate at ss_hot, mended by
       late pull-down stacks (design notes).
     - Rows ``driver_hold`` and ``driver_pending`` at every corner.
   * - R2
     - The driver bench varied only ``vddd``. At ss, 85 C, vdd 2.75 V the clock buffer took
       536.7 ps against the 500 ps row.
     - high
     - Three runs a corner: its own supplies, vdd at its other extreme, vddd at its other
       extreme. The clock buffer now cuts its pull-down with a series device gated by its own
       pulse end: 417.9 ps at ss_hot.
     - Rows ``clock_delay``, ``driver_delay`` and every driver row at every corner; crossing runs
       of the driver bench at 14 crossed corners.
   * - R3
     - The model's parameters and the agreement levels from two netlists are two mismatch
       draws; the bias reference's gain sigma alone gives about 0.25 LSB rms.
     - high
     - One ngspice run on one netlist gives both: the ``agree`` bench sweeps each cell alone,
       the two admittance extremes and the 64 agreement selections in one .dc of one
       ``rolid_core``, and fits nothing.
     - Row ``model_agreement`` at five corners, five samples each.
   * - R4
     - A 16 ns ``rolid_top`` transient per seed would cost about 30 minutes of CI in the model.
     - medium
     - Per seed only .dc, .ac and .noise of ``rolid_core`` and a 10 ns transient of four
       drivers on their cells (about 20 s of one core at tt).
     - Bench ``model``; the CPU time of ``.ci/run``.
   * - R5
     - The driver bench loaded the driver with estimated wire and tail capacitance.
     - medium
     - The driver bench loads the drivers with ``rolid_unary`` fed by ``rolid_bias``, which
       signoff replaces by the extracted array: 479.5 ps from ck to the crossing at ss_hot.
     - Driver bench at every corner.
   * - R6
     - Benches fed ``clk`` and the 42 selection bits from ideal sources with no delay after the
       falling clock.
     - medium
     - A kit sg13g2_buf_16 on ``clk`` and an sg13g2_buf_4 for each selection bit, on
       ``vddd``, the selection changing 0.25 ns after the clock root (0.15 ns in the driver
       bench, the fast library).
     - Step, ramp and power benches; driver bench. In the step, ramp and power benches the
       decoder itself, in d_cosim, drives the kit cells, its selection checked against the
       vectors in every cycle, and ``sel`` changes as late as the routed decoder's at the
       library of the corner's ``vddd`` (finding F4).
   * - R7
     - The lock lacked the rows for the main function at tt and at every corner, and the
       decoder's bench, reset, slack and routing.
     - high
     - Rows ``conversion_tt``, ``conversion``, ``decoder_bench``, ``decoder_reset``,
       ``decoder_slack``, ``decoder_route`` in the lock; the own row that ``conversion_tt``
       duplicated is gone.
     - The rows, all measured.
   * - R8
     - Two review tables in two folders, and files that named work items by number.
     - low
     - One documentation folder, ``doc/``, and this table.
     - Reading.
   * - R9
     - The power bench ran the binding power row at reltol 1e-3, shown only on the first-cut
       driver.
     - medium
     - Shown: with KLU, reltol 1e-4 and itl4 = 50 the tone ran through (4019 CPU-s) and gave
       30.178 mW, 55.817 dBc and 48.228 dB against 30.190 mW, 55.765 dBc and 48.206 dB at
       1e-3 in the CI run of 9b6f9b1 (rolid_top's share, decoder run apart). The bench stays
       at 1e-3.
     - Power bench at tt, a pair of runs.
   * - R10
     - ``rolid_bias`` claimed 0.15 V of saturation margin at every corner, and its own
       comment gave 0.13 V with the resistor at the corner opposite to the transistors.
     - low
     - The claim is corrected: the static bench measures 0.129 V (source, ss_hot_bcs) and
       0.133 V (reference cascode, ff_hot_wcs), and I_FS stays within 0.1 % there. The
       architecture asks 150 mV at ss_cold only, where the margin is 0.23 V.
     - Crossing runs of the static bench.
   * - R11
     - The static bench fell back to gmin stepping at nearly every code at ss, -40 C,
       vdd 2.75 V, with singular-matrix warnings at the bias reference's cascode, and did not
       finish within its 5 minutes.
     - medium
     - The sweep steps a quarter of a code and moves the changing gates linearly between two
       codes. Quarters give the same figures as thirds to the last printed digit at tt over
       21 runs (``signoff sim signoff/rolid.toml static``, before and after, design notes,
       Static bench: quarter-code steps).
     - Bench ``static`` at every corner; crossing runs.
   * - R12
     - Magic's extraction writes every gate finger as a device: 680 MOS an array, and the
       step bench on it took more than twice the schematic's time.
     - medium
     - ``layout/merge_fingers.py`` joins the fingers into the drawn devices; the
       configuration simulates that netlist, which the pex check accepts.
     - Every row that reads ``rolid_unary``; its own configuration's LVS.
   * - R13
     - With a cell's source as eight parallel devices the static bench's DC sweep needed gmin
       stepping at many points, and 2 of 20 mismatch samples passed the 5-minute limit.
     - medium
     - Each cell's source is simulated as one 16-finger device; LVS compares the drawn pairs
       merged in parallel.
     - Bench ``static`` at every corner and its 20 samples.
   * - R14
     - The step bench at ss_hot_bcs (ss, 85 C, passives at bcs) stopped with a too-small time
       step at a driver's set-stage tail on the schematic array.
     - low
     - None needed: on the extracted array it settles in 2.022 ns.
     - Crossing run of the step bench at ss_hot_bcs.
   * - R15
     - With the stimulus cells the power bench takes 31.9 CPU-minutes at tt, over the
       architecture's 25 minutes for one run.
     - medium
     - Open, in the pending list. A 100 ps largest step did not shorten the run (33.8
       CPU-minutes); the time-out is 60 minutes.
     - ``.ci/run`` wall and CPU time in the README.

Findings while the model and the decoder were built
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The routed decoder changed ``sel`` 1.53 ns after the falling ``clk`` at the slow
       library, and its constraints assumed the drivers need under 0.6 ns of set-up. At ss_hot
       the drivers miss ``driver_delay`` with data 1.2 ns after the falling ``clk`` and do not
       flip at 1.6 ns, so the whole DAC would not have taken its data.
     - high
     - The drivers' set-up need measured at five corners (1.08 ns after the falling ``clk`` at
       ss_hot sets the budget); the SDC asks ``sel`` to settle 1.02 ns after the falling
       ``clk``; a three-level clock tree with a buf_16 root and unbuffered outputs close it
       (latest ``sel`` 1.015 ns at slow).
     - Row ``decoder_slack`` (+0.0054 ns); the set-up table in the design notes.
   * - F2
     - The model's transient measured the rise on the first clock edge after the operating
       point, 14 ps slower than on later edges, so the rise/fall asymmetry read 17 to 27 ps and
       SNDR fell to 44.98 dB in one ss_cold sample.
     - medium
     - A clock edge without new data first; rise and fall measured on the next two edges.
     - Bench ``model`` at every corner and sample.
   * - F3
     - Any XSPICE event instance in a ``rolid_top`` deck costs about 70 % more time points, so
       the decoder in d_cosim doubles the step and ramp benches and would put the power tone
       past 70 CPU-minutes.
     - medium
     - The cause was ngspice lowering ``trtol`` from 7 to 1 once an XSPICE device is present;
       the d_cosim decks set ``xtrtol=7``, the vector benches' default (step at tt 253 against
       470 CPU-s, figures within 3 ps). The tone runs with the decoder in d_cosim, in four
       parts side by side, each started at its first cycle's decoder state.
     - Step, ramp and power benches (logs print "Override trtol to 7"); the design notes
       compare the figures. CPU time of the whole CI: pending item ``ci_time``.
   * - F4
     - In the whole-DAC benches ``sel`` reached the drivers 0.26 ns after the falling ``clk``
       at every corner, while the routed decoder gives it up to 0.66, 1.02 and 0.45 ns at the
       typical, slow and fast libraries.
     - medium
     - d_cosim's output delay follows ``vddd`` (1.2, 1.08, 1.32 V), so ``sel`` reaches the
       pins at the routed decoder's latest time for that library.
     - Step bench prints ``sel_after_clk_ns`` (0.659 at tt, 1.053 at ss_hot, settling
       2.046 ns there); ramp and power benches at every corner they run.
   * - F5
     - The model's glitch charge took the ideal step as a ramp across the time step that holds
       its crossing, so the figure followed the time step (up to half a step times the 2 mA
       of four cells, several fC, against 1 to 3 fC of glitch).
     - medium
     - The ideal step is integrated exactly; the block transient runs at ``trtol=15``, within
       0.1 fC of the default.
     - Test ``tests/test_model.py`` (glitch known answer on a coarse grid); bench ``model``.


Review of the landed design
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drawn ``rolid_unary`` returned its 4.0 mA through eight 0.94 um Metal1 row rails
       joined by one 0.6 um Metal1 strip to a single vss pin: 19 to 43 mV of source rise, and
       with each cell's source lifted by its mean rise the static bench at tt gave I_FS
       3.48 mA and INL 1.31 LSB. The extraction holds capacitance only, so every row passed.
     - high
     - Each row's rail strapped to TopMetal2 through Metal2 to TopMetal1 by full cut arrays
       between the cells' collectors (17 stacks a row), the TopMetal2 straps joined by a vss
       pin bar at each side of the array. Worst unit rise 0.077 mV, cell spread 0.003 mV at
       typical metal; lifted by these rises the static bench moves I_FS by -0.03 % and INL by
       +0.0025 LSB at most at tt and ss_cold.
     - Bench ``rail`` of ``signoff/rolid_unary.toml`` with rows ``rail_rise`` (at most 1 mV)
       and ``rail_spread`` (at most 0.1 mV); planted fault ``unary_single_cut_stack`` caught
       by ``rail_rise`` (1.24 mV); test ``tests/test_rail.py``; the lifted static runs
       (``make rail-static``) in the design notes.
   * - L2
     - The systematic A/B difference that sets the worst SFDR had no figure: one extraction
       stands for both arrays, one ideal ck node feeds all 42 drivers, and ``ab_gain_sigma``
       removes any mean A/B offset. On the worst sample a systematic 0.10 % A/B gain or 6 ps of
       A/B skew takes SFDR to about 56 dBc.
     - high
     - The model has channel terms for sub-DAC B, a gain on every B cell and a delay on every B
       edge. The model bench adds the budget of 0.02 % and 2 ps in the signs that lower SFDR
       most, and reports the skew and the gain that each sample tolerates alone. On the driver
       before the repairs of L5 and P3 (``signoff sim signoff/rolid.toml model --corner C
       --samples 20``, each corner) the worst budgeted SFDR was 60.04 dBc (ss_cold sample 14),
       and the least tolerated skew and gain 5.5 ps (ss_hot sample 12) and 0.146 % (ss_cold
       sample 14). The block runs write both terms as zero until the floorplan gives them.
     - Own row ``sfdr_budgeted`` (55 dBc, five corners, 20 samples) and report rows
       ``ab_skew_tolerance`` and ``ab_gain_tolerance``; tests ``tests/test_model.py`` (image
       of a 0.2 % B gain, the worse gain sign taken, tolerance of an ideal DAC).
   * - L3
     - ``model_agreement`` compares levels built from the same .dc sweep, so it tests
       superposition only; the model's delay, glitch, skew and tail-charge terms never meet
       the whole DAC.
     - medium
     - Open. The comparison of the model with the power bench's transistor tone, cycle by cycle,
       comes with the floorplan of the core, whose drawn ck tree and A/B placement give the
       model its channel terms.
     - None yet; the architecture's order of work places it with the floorplan.
   * - L4
     - The measurements that make binding rows and the readers of the model's block runs had no
       tests.
     - medium
     - One test file a script, on small written tables: known answers, the worst picked in both
       orders, garbled and missing input failing. Five scripts took a garbled input as a figure
       and now fail it (a non-finite table, a step record cut short, a falling ramp, a supply
       or decoder power of the wrong sign, swapped admittance extremes).
     - Tests ``tests/test_static.py``, ``test_mismatch.py``, ``test_noise.py``,
       ``test_step.py``, ``test_ramp.py``, ``test_power.py``, ``test_blocks.py``,
       ``test_ngwave.py``.
   * - L5
     - The driver bench changed its data 150 ps after the falling clk while the routed
       decoder's ``sel`` comes up to 1.02 ns after it, so ``driver_delay`` never saw its
       tightest case (497.0 ps at ss_hot against 500).
     - high
     - Every data change but the first comes at the routed decoder's latest time for the run's
       ``vddd``; the first stays at 150 ps for ``clock_pulse_hold``. ``ab_skew_ps`` is now
       ``rise_fall_skew_ps``, which it measures.
     - Driver rows at every corner, three supply runs each (``data_late_ns`` printed, 1.049 ns
       at ss_hot).
   * - L6
     - Claims that were not true: one ngspice session a sample in the model's block runs, the
       DR1 and R11 figures without their runs, the lock's reason for ``conversion_tt``.
     - low
     - ``model/blocks.py`` says that the model bench runs two ngspice sessions a sample (two
       mismatch draws) and the agreement bench one; DR1 and R11 name their runs; the lock's
       reason for ``conversion_tt`` gives 57.4 dBc on the sampled codes and 55.9 dBc on the
       held output.
     - Reading.
   * - L7
     - The no-flip fault's text said the driver bench prints ``flip_ok`` = 0 at sf_cold, which
       no fault entry checked.
     - low
     - The fault entry now names ``driver_flip``, the shortest bench that sees it; its text
       says what each bench shows.
     - Planted fault ``driver_no_flip_sf_cold`` caught by ``driver_flip``; the step bench at sf_cold with the fault settles in 5.27 ns,
       a recorded run (design notes, Faults aimed at short benches).
   * - L8
     - The power bench's tone is four parts stitched end to end, each from an operating point
       and four preamble cycles, and the stitching was tested on written data only.
     - medium
     - None needed: the 132 cycles run once as one transient give p_top_mw within 0.0007 mW,
       SFDR within 0.045 dB and SNDR within 0.088 dB of the four parts, so the parts keep
       their four preamble cycles.
     - Recorded pair of runs at tt (``make tone``, then ``make tone-continuous``), design
       notes, Power bench: the four parts against one continuous tone.
   * - L9
     - The decoder's input bridge in d_cosim switched at a fixed 0.6 V, about 3 ps late at
       1.08 V.
     - low
     - It switches at ``vddd``/2.
     - Step, ramp and power benches.
   * - L10
     - ``rolid_top`` carried no wire loads: the ck net reached 42 drivers with no wire, and
       the gp/gn and ``sel`` lines had none.
     - medium
     - Estimated capacitors from the floorplan's lengths in ``rolid_top`` (README, Floorplan
       and wire loads): 210 fF on ck, 50 fF on each ``sel`` line, 8 fF on each gp/gn line; the
       driver bench takes the same.
     - Rows ``settling``, ``conversion``, ``conversion_tt`` and the driver rows at their
       corners.

Review of the repair plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A block's own rail bench cannot show an A/B difference, and a "Kelvin" line to the bias
       reference carries iref, so 11 ohm of it moves every cell by 0.55 %.
     - high
     - The reference ground sits where equal returns of A and B meet, tied there by at most
       0.8 ohm (README, Connecting vss). The core's rail solve, A against B, comes with the
       floorplan.
     - README, Connecting vss; the core's rail solve (A against B at most 25 uV) is open
       until the core is drawn.
   * - P2
     - Cuts dominate the rise, and a fault of strap vias left out on one side moves the worst
       rise by only 63 uV.
     - medium
     - The rail bench takes the kit's cut and contact resistances; the planted fault is one cut
       a level where the straps change metal.
     - Bench ``rail`` (cut and contact resistances read from the kit's extraction tech
       file); planted fault ``unary_single_cut_stack`` caught by ``rail_rise``.
   * - P3
     - ``driver_delay`` had no room for the gp/gn wire and the drawn driver's wiring with the
       data at the decoder's latest time.
     - high
     - The driver's tail is 16 um and its output feedback 2 um, and the clock buffer's output
       240 um: 457.1 ps at ss_hot with the wires, 43 ps under the row. The flow prints the
       mean arrival of ``sel_a`` against ``sel_b``: 0.74 ps against the 10 ps budget.
     - Row ``driver_delay`` at every corner; bench ``flow`` (``sel_ab_mean_ps``); the attempts
       in the design notes.
   * - P4
     - The spec check could not end before about 1812 s while the decoder's transistor run was
       one 33-clock run.
     - high
     - The decoder's transistor run measures 16 clocks and runs beside the tone's four parts;
       the no-flip fault is judged on the driver bench; the ramp converts 8 codes; the step
       and driver benches run at a 50 ps largest step; ``.ci/run`` runs the tests and both
       sign-offs side by side. The clean-clone CI run of 1fb977f took 1537 s and 160.5
       CPU-minutes. With every leaf drawn, the step bench at tt took 542 s of one core against
       279 s with the schematic driver and clock buffer, most of the difference in its
       operating point; the floating resistor bodies joined to vss and a start for the
       operating point in every driver and the clock buffer took that part back, and the
       clean-clone CI run of 432ca53 took 2128 s and 218.0 CPU-minutes, over both limits
       (open).
     - ``.ci/run`` wall and CPU time in the README.
   * - P5
     - The image of a B delay dt was expected at about pi f_in dt; delaying B's pulses gives
       pi (fs/2 - f_in) dt sinc((fs/2 - f_in)/fs) / sinc(f_in/fs).
     - medium
     - The model's test takes the right expression. It was checked against B's output
       shifted by exactly 2 ps outside the model (-66.03 and -73.67 dBc) and against the model
       (-66.19 and -73.72 dBc for the delay's part). The check found the model's edge charges
       0.25 ns after their edges; they are now centred on them.
     - Test ``tests/test_model.py`` (a B delay of 2 ps at 5.07 and 99.55 MHz within
       0.5 dB, both signs, and the edge charge half before and half after its edge).

Findings while the leaves were drawn
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The drawn driver, with its wiring on the shifter's outputs, took 589 ps from ``ck`` to
       the crossing at ss_hot and did not flip there.
     - high
     - Shifter pull-ups 1u/0.4u; arming inverters 1.7 and 1.4 um; the ap line moved to
       Metal3 over the half's vss spine. 457 ps at ss_hot, every driver row met.
     - Rows ``driver_delay``, ``driver_flip``, ``driver_hold`` at every corner.
   * - D2
     - At a clock edge that brings no new data the drawn driver's gates dip 6.5 to 7.6 mV
       through the couplings of ap and sb into gp and gn, and I_d spikes by about 0.9 LSB,
       which the definition of settling counts: 4.36 to 4.49 ns against 2.5 ns.
     - high
     - Open: the three couplings' removal on the extraction gives 3.7 mV; the set stack's
       columns need drawing with ap and sb apart and shielded. Attempts in the design notes.
     - Row ``settling`` at every corner, in ``signoff/pending``.
   * - D3
     - With the drawn driver and clock buffer the whole-DAC benches' operating point went
       through gmin and source stepping for minutes and failed at ss_cold (step bench).
     - high
     - Floating resistor-body nets joined to vss in the joined extraction; a .nodeset start
       for every driver's inner nodes and the clock buffer's nodes.
     - Test ``tests/test_merge_fingers.py`` and ``tests/test_vectors.py``; the step bench at
       every corner in the clean-clone CI run of 432ca53.
   * - D4
     - A planted fault on a leaf's schematic alone no longer changes what the whole-DAC
       benches simulate, and ``signoff extract`` refuses a drawing that differs from it.
     - medium
     - The driver and binary faults change the drawing and the schematic together and
       rebuild the extraction.
     - The faults check of ``signoff/rolid.toml`` (4 of 4 caught in the run of 432ca53).
   * - D5
     - ``.ci/run`` took 2128 s and 218.0 CPU-minutes with every leaf drawn.
     - high
     - Open: the power bench's four parts and the driver faults' ten driver runs are the
       largest shares.
     - ``.ci/run`` wall and CPU time in the README.
   * - D6
     - The drawn ``rolid_unary`` ran its TopMetal2 row straps 5.6 um wide and 2.0 um apart
       over the 171.5 um between its pin bars, against the kit's TM2.bR (5.0 um beside a
       line wider than 5.0 um over a run of more than 50 um), at seven places. The
       sign-off's DRC passed it: the kit's deck measures the rule between TopMetal2 and its
       own wide part, and the straps and pin bars form one polygon.
     - medium
     - TopMetal2 straps 4.8 um wide and 2.8 um apart in both arrays; worst unit rise
       0.077 mV at typical metal.
     - Test ``tests/test_wide_space.py``: the five drawn leaves through
       ``layout/wide_space.py``, and the planted patch ``unary_wide_tm2_strap`` found at all
       seven places.
