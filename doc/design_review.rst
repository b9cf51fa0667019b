Design review
=============

The plan of anktick was reviewed before design work by reading and hand calculation, and a
second reading of the plan and the specification added five cases (S1 to S5). The first
circuit showed that the kit's cells are far slower than the plan assumed, so the cell and the
way the fast/slow ratio is set were revised, and a review of the revision added R14 to R19. Each finding
below has its failing case, its severity, the fix and the test or run that covers it. A
covering item is marked done when it exists in the project and runs, and planned when it
belongs to a part that is not built yet. Planned items are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 27 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A mutex holds its grant only while both inputs are high, so a free-running encoder clock
       read wrong codes for most random hits.
     - serious
     - DONE is made by ``end_detect`` from the later line end plus two slow cells, and T is
       registered on DONE. START and STOP are held 3 to 6 ns.
     - done: the convert bench reads the code from 32 flip-flops clocked by DONE.
       Planned: a convert case with the shortest pulses at the slow cold corner.
   * - R2
     - Node 16 reached the PFD through a buffer while the reference came from the clock buffer,
       so the loop locked 16 cells plus the difference, 3 to 5% of full scale.
     - serious
     - The reference is replica node 0 behind a input cell, the feedback is node 16, and both
       pass through equal ``tap_buffer_even`` instances.
     - done: the dll bench prints ``static_phase_error_ps`` at every corner.
   * - R3
     - A 2 ps lock band around 1 ns is tighter than the static error that pump mismatch allows,
       so a working loop would never report lock.
     - serious
     - Lock is judged against the settled delay (mean of the last 20 cycles), and the static
       error is a figure of its own.
     - done: tests of the lock measurement on made-up records.
       Planned: a dll run with the pump currents skewed by 5%.
   * - R4
     - Taken between adjacent thresholds or at the line nodes alone, the per-stage LSB row
       either cannot be met or leaves the arbiter out.
     - serious
     - The row is the slow minus fast delay of one stage at its arbiter's inputs, with the stage
       pair, tap buffers and arbiter under mismatch.
     - done: the stage bench, 20 samples at every corner, for both parities, and the model
       bench's threshold step sigma (``step_sigma_lsb``) beside DNL at every corner.
   * - R5
     - With VCTRL parked at VDD the delay is flat there, and lock took 125 to 210 cycles.
     - serious
     - The V-to-I is clamped, VCTRL is parked at the clamp, Icp is 60 uA from IBIAS 1:3, and K
       is bounded at lock only.
     - done: the dll bench prints ``lock_cycles``, ``vctrl_lock_v`` and ``k_lock`` at every
       corner. Planned: the crossing runs.
   * - R6
     - The crossing runs were paired the wrong way for the largest and smallest K.
     - serious
     - Crossings are fast with best-case capacitors at 1.08 V and -40 C, slow with worst-case
       capacitors at 125 C, and fast and hot at 1.08 V.
     - done for the dll bench: ``make crossings`` runs it at those three corners
       (``signoff/crossings/crossings.toml``). It locks in 71, 88 and 94 cycles with K of
       0.152, 0.096 and 0.094 (fast_bcs_cold_low, fast_hot_low, slow_wcs_hot_high), so K falls
       just under 0.1 at the two hot crossings (design notes, Crossings of the DLL).
   * - R7
     - A slow reference diode on a bias bus of about 3 pF makes a pole inside the loop, and the
       delay overshoots.
     - serious
     - Every bias bus inside the loop settles within 0.8 ns.
     - done: ``phase_monotonic`` of the dll bench at every corner, and the AC run from VCTRL to
       each bus recorded in the design notes.
   * - R8
     - The no-synchroniser fault was caught only for some release phases, and a run with no
       lock gave no figure.
     - serious
     - The dll bench raises EN 0.5 ns after a clock edge, and a run with no lock prints the
       failing values.
     - done: tests of the measurement on a record stuck at 0.22 ns, and the planted fault runs in
       CI (999 cycles at every corner). Its catch counts only once dll_lock passes clean at every
       corner, so it is listed in ``signoff/pending``.
   * - R9
     - At a full scale of 472 ps the top stop read 32, and a part inside the full-scale limit
       failed the conversion row.
     - serious
     - Stops at 2.5 to 29.5 nominal LSB in steps of 4. The codes at 31.5 LSB and beyond 500 ps
       are printed apart.
     - done: tests of ``code_error_lsb`` on transfers of 470, 500 and 530 ps.
   * - R10
     - The full-scale budget summed to 7.4% against 6%.
     - serious
     - tau_0 at most 3% of tau_s, current ratio within 0.7% over corners, mirror ratio sigma
       0.15% at 3 sigma, reference devices repeated four times or more.
     - done: the array bench at every corner, and tau_0 at every corner in ``tables/tau0.csv``.
       Planned: a mismatch run of the mirror ratio.
   * - R11
     - Lock plus conversions overran the default time-out, and the CI sum left out fault reruns.
     - serious
     - Faster lock, the convert run sized from the worst recorded lock, 45 minutes on that
       bench.
     - done: the CPU time of every bench at every corner is recorded in the README.
   * - R12
     - The power lines did not close at realistic node capacitance.
     - minor
     - References scaled down and the table split again.
     - done: ``power_mw`` of the convert bench at typical.
   * - R13
     - Synchroniser flip-flops clocked by CLK release the PFD before reference edge n arrives,
       and the loop runs to its least delay.
     - serious
     - The synchroniser is clocked by the PFD's own reference input.
     - done: the dll bench at every corner from the planted fault's phase, and the planted fault
       (listed until dll_lock passes at every corner).
   * - S1
     - Swapped bias buses (every code 32) or a T bus stuck low (every code 0) give a flat
       transfer with no error against its own end points, and the conversion rows pass.
     - serious
     - ``code_error_lsb`` returns the whole range, 32 LSB, unless the first code is 1 to 3 and
       the last is 27 to 31.
     - done: tests on flat and stuck transfers.
   * - S2
     - A loop that settles away from 1 ns (stuck at its start delay, or at 960 ps) passes the
       lock rows, and a convert run that never locks passes ``conversion_lock``.
     - serious
     - Lock counts only when the settled delay is within 5 ps of 1 ns, else ``lock_cycles`` is
       999, in both the dll and convert benches.
     - done: tests on records settled at 960 ps, 994.9 ps and 1004.9 ps.
   * - S3
     - The full-scale budget leaves out the mismatch accumulated over 32 stages, 1.1% of full
       scale at 1 ps per stage, so the total exceeds 6% at 3 sigma.
     - serious
     - Add accumulated stage and replica mismatch to the budget and record full scale over
       seeded mismatch runs of the array and mirror.
     - run, not met: ``make crossings`` ran the array over ten seeded mismatch samples at
       typical. The full scale spread by 23.1 ps sigma (453 to 531 ps), three samples outside
       470 to 530 ps, because each line's bus copy errs by one to two percent (design notes,
       Full scale over seeded mismatch). Listed in ``signoff/pending``.
   * - S4
     - T is captured by the DONE edge that announces it, but a flow told only "100 MHz on DONE"
       does not count the clock tree's insertion delay against T's valid window.
     - serious
     - Constrain T in the flow with its measured valid window around the capturing DONE edge,
       for setup and hold at the slow and fast corners.
     - done: the convert benches print T's window around the DONE rise (``t_setup_ps``,
       ``t_hold_ps``), the flow times T with the least setup of convert and the least hold of
       convert_fast, and the rows ``register_setup`` and ``register_hold`` hold the convert
       bench to 0.35 and 1.7 ns at every corner.
   * - S5
     - Odd and even stages are different circuits, but one arbiter leaf was to be drawn and one
       instance sampled, so an even arbiter could miss the offset limit unseen.
     - serious
     - Two arbiter leaves, ``arbiter_odd`` and ``arbiter_even``, and the stage and arbiter
       benches sample both parities, the even one held to the same limits by project rows.
     - done for the schematics and benches. Planned: both leaves drawn, with LVS and extraction.
   * - R14
     - Matched loads at equal current held the slow/fast ratio only to 1.24 to 1.36 over corners
       and currents. A ratio 2% off its centre gives 470 or 529 ps, so q alone uses the whole
       full-scale limit, and a fixed r moves the mean of q but not its spread.
     - serious
     - The cell, its node loads and r are designed together on a ratio bench, with q at each
       corner's lock current as the first figure of the design (0.75 within 0.7%). No servo on
       r.
     - done on the schematic: the ratio bench gives q of 0.7453 to 0.7536 at the four corners
       on ideal references. The array bench with the mirror reads 497 ps at typical, 501 ps at
       slow_hot and 543 ps at fast_cold (``signoff sim``), so the mirror's copy of 13/14 still
       moves over corners, and the extracted core reads 547 ps at typical.
   * - R15
     - The replica carries both clock edges. An unstarved reset edge moves a clock phase by
       t_r - t_m at each of 17 cells, so the low phase closes at ss and 1.08 V, or a runt is
       left at fast_cold.
     - serious
     - The reset edge is starved from the same bus, so that both phases at node 16 stay at least
       150 ps wide and 32 (t_r - t_m) stays under 0.9 ns for 250 MS/s.
     - done on the schematic: the dll bench prints both phases at node 16, and the narrowest is
       312 ps at typical, 333 ps at fast_cold, 159 ps at slow_hot and 151 ps at slow_cold
       (``signoff sim``).
   * - R16
     - Tap inputs large enough for 0.8 ps of stage sigma load each node with 66 to 220 fF, and
       the 17 replica nodes at 1 GHz alone would draw about 2.3 mW.
     - serious
     - The tap input is sized from stage-bench mismatch runs at two sizes, and its node
       capacitance is carried into the cell current, the start delay and the power.
     - runs recorded: stage-bench mismatch runs at two tap sizes and three variants of the bias
       copies are in the design notes (2.89 ps odd and 1.83 ps even at typical as the circuit
       stands, schematic). The power row is missed: the DLL alone draws 5.7 mW at typical.
   * - R17
     - With 0.8 ns of summed lag from VCTRL to the replica's gates the loop's roots turn complex
       above K = 0.23, and the delay overshoots inside the allowed K window.
     - serious
     - The replica gets bus drivers of its own. The summed lag stays at most 0.4 ns, or K at
       lock at most 0.2 where it is longer.
     - done where the loop locks: the replica has buses of its own, and the dll bench reads K at
       lock of 0.134 with lags of 0.58 and 0.80 ns at typical and 0.191 with 0.58 and 0.61 ns at
       fast_cold (``signoff sim``), and K 0.152 with 0.55 and 0.75 ns at fast_bcs_cold_low,
       the crossing of the largest K.
   * - R18
     - EN raised 0.5 ns after a CLK edge releases an unsynchronised PFD before replica edge n,
       so the planted fault pairs the right edges and locks in 40 to 80% of cases.
     - serious
     - The dll bench raises EN so that an unsynchronised release falls after replica edge n and
       before reference edge n+1 at every corner, and prints the release against both edges.
     - done at typical and fast_cold: EN rises just after a feedback edge, and the dll bench
       prints the release 27.6 ps after feedback edge n and 306 ps before reference edge n+1 at
       typical, 26.6 and 529.5 ps at fast_cold (``signoff sim``). At the slow corners the start
       delay exceeds one period, so there is no such window yet.
   * - R19
     - The CPU table summed to about 300 CPU minutes without the 250 MS/s conversions.
     - minor
     - The 250 MS/s conversions get a bench of their own (``convert_fast``), and each convert
       bench is held to 12 CPU minutes a corner.
     - done: ``convert_fast`` has its own bench. Not met: convert took 34 and convert_fast 29
       CPU minutes at typical (``signoff sim`` outside CI), against 12 and 10, and no means that
       kept the line arrivals within 0.2 ps came close (design notes).
   * - R21
     - The array bench's VCTRL search ended at the supply at slow_hot with the replica at
       1016.8 ps and still printed a full scale, and the stage bench took figures with the
       replica up to 20 ps off one period.
     - serious
     - Every bias search fails when it ends at a bound, and block figures are printed only with
       the replica within 5 ps of 1 ns.
     - done: array, stage, ratio and arbiter benches; at slow_hot the array and stage benches
       now give no figure (``signoff sim``).
   * - R22
     - The per-stage LSB sigma counted the fast line's bias copy error, which all 32 stages
       share.
     - serious
     - The stage bench takes the difference of two stages of the same parity in one sample,
       divided by the square root of 2.
     - done: 2.29 ps odd and 2.02 ps even at typical, 20 samples (stage, ``signoff sim``).
       The seeded full-scale spread of the array with its bias is still the run of ``make
       crossings`` recorded in the design notes.
   * - R23
     - T's window held for 3.95 ns pulses alone, and EN had no wait, while a plain IBIAS source
       parks in 38 ns.
     - serious
     - Window stated per pulse width, SDC hold 0.7 ns, EN after 100 ns.
     - done: flow, dll_park.
