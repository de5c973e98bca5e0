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
       in kit transistors for 33 clocks of the test tone beside the tone of ``rolid_top``, and
       adds its vddd power over the last 32 (1.81 mW at tt) to ``p_mw``. The tone itself runs
       with the decoder in d_cosim.
     - Row ``power`` (``p_decoder_mw`` printed apart); the decoder run's selection is checked
       against the vectors in 32 cycles.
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
       ``settling``.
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

