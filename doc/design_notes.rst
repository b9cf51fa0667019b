Design notes
============

Each entry is a design failure met while building anktick, with its cause and the fix or the
reason there is none yet. Figures name the run that gave them. All are schematic figures unless
said otherwise.

Delay cell cannot reach the fast-line delay at the slow corners
---------------------------------------------------------------

The first delay_cell (starving devices 2 um / 0.5 um, switches 0.5 um / 1 um) gave 210 ps at
20 uA and still 84 ps at 120 uA in a chain at typical, so its current-independent part was near
50 ps. Widening and shortening the starving devices and the switches helped little. The cause is
the kit's own speed: a 0.3/0.6 um inverter driving its twin has a delay of 27 ps at typical,
44 ps at ss and 1.08 V (either temperature) and 17.6 ps at ff, 1.32 V and -40 C (a ten-stage
chain, plain ngspice runs outside CI). A starved cell is a stack of two devices each way, so
its unstarved delay is near 35 ps at typical and 55 ps at ss. The current therefore sets only
about half of the 62.5 ps slow-cell delay at typical, and at ss and 1.08 V neither 62.5 ps nor
46.875 ps is reached at any current up to 600 uA (``tables/tau0.csv``). Larger starving devices
(24 um / 0.25 um n) still needed about 1 mA per cell for 62.5 ps at ss.

The cell kept for the first circuit uses starving devices of 12 um / 0.25 um (n) and
24 um / 0.25 um (p) with switches of 1 um / 2 um. Its fitted tau_0 is 37 ps at typical and
26 ps at fast_cold, against the design target of 1.9 ps (3% of 62.5 ps). Because
LSB = (tau_s - tau_0)(1 - r) with tau_s held at 62.5 ps by the loop, the drift of tau_0 over
corners moves the full scale by far more than its budget of 1%. Rows that depend on the line
delays at the slow corners (conversion, full_scale, and the DLL rows, whose replica cannot
reach 1 ns for 16 cells) are listed in ``signoff/pending`` with their figures. This is the first
recorded attempt at those rows.

Tap buffers dominate the matching rows
--------------------------------------

The stage bench gave a per-stage LSB sigma of 6.4 ps at typical and the arbiter bench an offset
sigma of 2.8 ps (odd) and 7.7 ps (even), 20 samples each. Switching the kit's mismatch off group
by group (12 seeds, typical, runs outside CI) showed the cause: the tap buffers' 0.3/0.6 um input
devices switch on delay-cell edges of only 7 to 12 mV/ps, so their threshold mismatch becomes
time. They give 8.8 ps of the stage sigma against 2.2 to 3.2 ps from the delay cells, and 1.35 ps
(odd) and 6.5 ps (even) of the arbiter offset against 0.85 ps from the mutex. The even buffer is
worst because its first inverter switches on the slow tail of the rising line edge. A variant
with a skewed, wider input inverter (four 0.6 um p and one 0.3 um n for the odd buffer, four
0.3 um n and one 0.3 um p for the even one) gave 1.64 and 2.6 ps of arbiter offset and 2.5 and
3.5 ps of stage sigma in the same runs. It is not in the circuit yet, and the delay cell's own
share must also come down.

Odd and even LSBs differ
------------------------

The rising edge of the delay cell jumps to about 0.85 V by charge sharing with the source node
of the p switch and then crawls, because the starving p device leaves saturation. Rise and fall
delays therefore scale differently with current (slow cell 51 and 69 ps, fast cell 42 and 50 ps
at typical with bench references), and the stage bench reads a mean LSB of 19.4 ps on odd
stages and 17.0 ps on even ones against 15.625 ps. This is far above the 0.05 LSB design target
for the even/odd step.

Replica and line cells differ
-----------------------------

At the same bias a replica cell was 61.6 ps and a line cell 60.9 ps (array bench, typical),
because the replica's dummy tap output is almost unloaded while an arbiter's tap drives a mutex.
The loop therefore sets line cells 1.2% fast. The array reads a full scale of 479 ps at typical,
inside the limit, only because this error and the mirror ratio (2.16, where about 2.9 would give
500 ps) partly cancel.

Bench faults met while building the benches
-------------------------------------------

- Vectors made after an analysis belong to that analysis's plot and vanish with the next
  transient, so search state in the stage, arbiter and array decks is made before the first run
  or kept in ``set`` strings.
- ``>`` inside ``let`` is read by ngspice as an output redirect, so comparisons use ``gt``.
- With the mirror bias in the array, the operating point failed at VCTRL near 0.56 V. A
  ``.nodeset`` on the four bias buses fixed it over the whole VCTRL range.
- START and STOP launched during the replica's edge kicked the bias buses and read the replica
  2 to 8 ps short, so the array bench launches the lines after the feedback edge.
- At slow_cold a 5.4 ns final run ended before DONE, and at the slow corners the grants had not
  reset by 3.9 ns. The runs were lengthened to 7 ns and 5 ns.
- A 10 ps step gave up to 0.7 ps of LSB error against a 2 ps step, so the stage and arbiter runs
  use 5 ps (within 0.2 ps and 0.05 ps of 2 ps). In the array bench 5 ps against 2 ps changed the
  full scale by 0.2 ps.
- The arbiter's bias search first found only 35 uA for 62.5 ps, because the driving cells saw a
  sharp buffer edge. A leading stage pair with tap loads now shapes the edges as in the line.
- The convert benches read each register bit with a ``meas`` whose result line
  (``bit = ...``) signoff took for a figure named ``bit`` (convert_fast at typical). The reads
  now send their output to ``/dev/null``, and the codes still come from the echoed lines.
- At slow_cold the array bench finds no operating point on the schematic, and the extracted
  array stops at the transient start at slow_cold and fast_cold (timestep too small, CI run).
  The cause is not isolated, and the fault is not mended yet.

Single-finger starving devices leave the model's width range
------------------------------------------------------------

The delay cell's starving devices are drawn as one finger of 24 um (p) and 12 um (n). In the
kit's models the p current per um collapses above about 14 um: at 24 um it is 41% of the same
width in four fingers, and the gap changes up to twelvefold between corners, while the n current
per um keeps rising with width (runs outside CI, plain ngspice). The 1 um reference units of the
mirror bias therefore do not copy the cell, and the fast/slow current ratio moves from 2.25 (n)
and 2.92 (p) at typical to 1.72 and 2.29 at fast_cold, against a design target of 0.7%. The fix
is to draw the starving devices as fingers and size the reference units as one finger; it is
not made yet.

Bias buses inside the loop
--------------------------

Reference diodes strong enough for the 0.8 ns settling of the slow buses needed about 0.8 mA
and still settled in 0.91 ns (p) and 1.24 ns (n) at 0.7 mA. The slow buses are therefore driven
by n source followers from small reference diodes. The small reference node then became the
slow pole (0.66 ns) until it got more current. An AC run from VCTRL to each bus now gives
0.69 ns (vbp_s) and 0.65 ns (vbn_s) at typical, 0.62 and 0.59 ns at fast_cold (runs outside CI).
The references take 1.18 mW at typical against a design target of 0.6 mW.

Charge pump and PFD
-------------------

- The pump's cascode level was first taken from the replica, which needed that level to start,
  so it never started. It is now derived from the other cascode branch.
- That level was first too low, so the sink ran in triode at 37 uA. The level diodes were
  resized. The pump now delivers 53 uA, and up and down stay within 1.5% of each other from
  0.3 to 0.85 V at typical.
- A PFD of static flip-flops had a 320 ps reset pulse. Dynamic edge cells give 94 ps at
  typical, 64 ps at fast_cold and 133 ps at slow_hot, which is over the 100 ps limit of the plan.
- The PFD's input capacitance changed with its state, so the replica delay dipped 3.5 ps at the
  release and broke the monotonic check. Both inputs are now buffered, and the feedback input
  carries a copy of the synchroniser's clock load.
- With 0.73 pF the loop rang and overshot by 19 ps, because the pump carries about three times
  its settled current in its first 100 ps. 1.95 pF still overshot by 4 ps at fast_cold, so the
  capacitor is 3.6 pF (49 um square).
- A static phase error of -11.7 ps came from unequal switch charge injection. The sink switch
  is now 2 um, as wide as the source switch, and the error is +0.5 ps at typical.
- A first PFD with weak precharge devices ignored the early replica edge and locked even with
  the synchroniser removed. Wider precharge devices fixed it, and the planted fault now fails
  (typical: the delay stays near 0.69 ns).

Clamp and start delay
---------------------

The IBIAS-set clamp never acts at typical: the V-to-I levels off by itself near 0.44 mA, 4.7
times its lock current, and that sets the 0.70 ns start delay (0.47 ns at fast_cold). A clamp
at 1.6 times the lock current would start at about 0.86 ns at typical, outside the 0.4 to
0.8 ns window, because of the cell's large tau_0.

Conversions disturb the lock record
-----------------------------------

In the convert bench at typical the loop settles at 1000.6 ps after about 110 cycles, but each
burst of conversions moves the replica delay by up to 2.5 ps, because the slow line shares the
replica's bias buses. The delay never stays within 2 ps of its settled value, so
``lock_cycles`` is 999 and conversion_lock fails although the codes are right (0.48 LSB, CI
run). Stronger bus drivers or a separate bias for the replica are the candidate fixes.

No operating point at slow_cold
-------------------------------

The whole circuit finds no operating point at slow_cold (gmin and source stepping fail, then
the transient start stops with 'timestep too small' at ibias), so the convert run stops there.
The array bench met the same failure with the mirror bias and cured it with a ``.nodeset`` on
the four bias buses. The convert benches now power the circuit up from a supply ramp and need no
operating point, so they run at slow_cold (convert_fast took 24 CPU minutes), where the loop
does not lock and the codes read 0 to 7.

Time step of the convert benches
--------------------------------

The convert benches run the whole circuit for 174 ns (convert_fast) and 242 ns (convert), so
their step sets most of the CI time. With KLU, convert_fast on the first circuit at typical took
23.0 CPU minutes at a 5 ps step, 17.9 at 10 ps, 15.5 at 20 ps with ``trtol=1`` and 8.9 at 20 ps
(``signoff sim`` runs outside CI). The 5 ps run read codes 2 6 11 15 19 23 28 31. Every coarser
step changed the code at 22.5 LSB to 24, and 20 ps also changed the code at 18.5 LSB to 20.
With a full scale of 479 ps the stop at 22.5 LSB lies within 0.01 LSB of a code edge, so these
changes are of about 1 ps, but they change the rows. Both convert benches keep the 5 ps step.

Convert benches start from a supply ramp
----------------------------------------

The convert benches now ramp the supply, the bias supply and IBIAS from 0 V in 2 ns with EN
low, so that no operating point is needed. On the first circuit the parked replica then passed
no edges from 9.2 ns to 20 ns (convert_fast at typical), so counting feedback edges from the
start of the run paired each reference edge with the feedback edge of a clock ten periods
earlier. The lock record now pairs edges from the release on. The first circuit's replica still
passes no edge for 7.4 ns after its release at 12.7 ns, so its lock record reads no lock
although the codes are right.

Pairing from the release first counted the last reference edge of the run, whose feedback
edge falls after the end, as a slip, and the dll bench at typical read ``cycle_slips = 1``.
Reference edges within two periods of the end of the run now need no partner, and the same
run reads 0 again (``signoff sim``, schematic).

Cell sized for its hit edge and the fast/slow ratio
---------------------------------------------------

A new cell was designed so that the slow line reaches 62.5 ps at ss and 1.08 V. It is not in
the circuit yet, for the reasons in the next three entries. Each parity has
its own cell (``delay_cell_odd`` passes a falling hit edge, ``delay_cell_even`` a rising one),
and the starving devices are 4 um / 0.18 um fingers, so the mirror's units can be one finger
each. A p finger carries about half an n finger's current at the same gate drive (23 uA/um at
ss, 1.08 V and 0.3 V from the rail), so the p side has twice the fingers: 12 n and 24 p in the
odd cell, 14 n and 30 p in the even cell. The ratio q of fast to slow delay is set by the
mirror ratio r and by a dummy load on each slow node (``line_load``, the drains of two off
devices of 8.9 um). The ratio bench locks the slow cell at 62.5 ps with ideal references of the
cell's fingers and reads q at each corner (``signoff sim`` runs outside CI).

.. list-table:: q at lock, typical / slow_hot / slow_cold / fast_cold
   :header-rows: 1

   * - attempt
     - q
     - result
   * - inverter dummy (1.9/3.8 um at 0.25 um), r 0.86
     - 0.766 / 0.756 / 0.761 / 0.739
     - spread 3.6%, fast_cold lowest
   * - inverter dummy, r 0.92
     - 0.740 / 0.747 / 0.750 / 0.710
     - spread 5.4%; with a gate dummy fast_cold falls furthest as r rises
   * - drains of 8 um, r 0.92
     - 0.778 / 0.768 / 0.776 / 0.777
     - spread 1.3%, mean high
   * - drains of 10 um, r 0.92
     - 0.734 / 0.723 / 0.732 / 0.731
     - spread 1.5%, mean low
   * - drains of 8.9 um, r 0.93, 24 and 30 p fingers (kept)
     - 0.7535 / 0.7453 / 0.7536 / 0.7514
     - within +0.48% and -0.62% of 0.75

The remaining 1.1% between slow_cold and slow_hot barely moves with the dummy type or r, so
the design sits within 0.7% by a thin margin. At the clamp (n gate 0.3 V below the supply, p
gate 0.3 V above ground) the p units carry 1.25 times the lock current at slow_cold and 1.44
times at slow_hot, so 15% more current shortens the slow cell by only 2.4% at ss, where tau_0
is about 82% of the cell. The step between odd and even LSBs is at most 0.04 LSB except at
fast_cold, where the slow fall (67.1 ps) and rise (57.9 ps) differ and the step is 3.2 ps
(0.2 LSB, against a design target of 0.05 LSB). The starving gates load each bus with about
55 fF (n) and 128 fF (p) per cell at the lock bias, so the replica's 18 cells put about 1.0 pF
and 2.3 pF on its buses and each line's 35 cells about 2.0 pF and 4.5 pF.

Bias and loop for the new cell
------------------------------

A mirror for the new cell was built of single 4 um / 0.18 um fingers, with twice the units in
each p diode. Its V-to-I (two 4 um / 0.5 um units) is capped at 42 times IBIAS, 210 uA per n
finger or 1.6 times the slow_cold lock current. An n source follower on the replica's n bus had
no headroom at ss and 1.08 V, where the bus sits near 0.67 V, so the replica stopped at
slow_cold, and the n buses are now driven by diodes. The PFD never armed its down cell on the
short, shallow low phase of the feedback tap, so VCTRL ran to the rail until its input threshold
was raised to about 0.9 V. The results on the dll bench, revised for the new cell (``signoff
sim`` runs outside CI):

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - fast_cold
     - slow_hot, slow_cold
   * - lock_cycles
     - 77, then 999 after the last cell change (settles at 1016.7 ps)
     - 77
     - 999, the PFD is never released
   * - static phase error
     - +1.2 ps
     - -3.7 ps
     - none
   * - K at lock, lag vbn_r / vbp_r
     - 0.15, 0.60 / 0.95 ns
     - 0.18, 0.58 / 0.60 ns
     - none
   * - DLL power (bias, replica, control, pump)
     - 5.4 mW (3.04, 1.98, 0.24, 0.10)
     - 6.1 mW
     - 6.0 and 6.9 mW

The DLL alone draws 5.4 mW at typical against 3 mW for the whole circuit. A reference finger
carries about 70 uA at the typical lock, which puts the bias at 3 mW, and the replica's cells
draw 2.0 mW at 1 GHz. At ss the fastest replica cell is 52.6 ps, so the start delay stays at or
above 0.84 ns. At both slow corners the even tap buffer's 0.15 um reset pull-up cannot follow the
replica's 1 GHz clock, the feedback tap never falls below 1.03 V, and the synchroniser never
clocks. The planted fault gave 999 at typical and fast_cold, where the loop locked in 77 cycles.
With diode-driven n buses the line cells moved by up to 0.48 ps within a conversion at
250 MS/s and drifted 0.30 ps over a burst (a scratch run of 32 stage pairs against ideal
buses), against 0.3 ps.

Tap buffers and arbiters for the new cell
-----------------------------------------

The first stage on each line node was skewed against the line edge, with 0.25 um devices on the
strong side (odd: p 2.9 um, n 0.3 um; even: n 2.5 um, p 0.6 um, then p 3 um, n 1 um). Small
repeated units were worse, because the kit draws width and length mismatch for each device.
Each tap loads its node with 9.4 fF. Stage-bench mismatch runs at two sizes (``signoff sim``,
sigma of the odd / even LSB, before the last cell change):

.. list-table::
   :header-rows: 1

   * - corner
     - 9.4 fF taps
     - twice the input width (23 to 25 fF)
   * - typical
     - 3.53 / 2.36 ps (20 samples)
     - 2.94 / 2.75 ps (10 samples)
   * - fast_cold
     - 3.92 / 2.61 ps (18 of 20 locked)
     - 3 of 10 locked, no sigma
   * - slow_hot, slow_cold
     - no sample locked
     - no sample locked

Doubling the input hardly moves the sigma. With mismatch switched on in one group at a time (12
seeds, typical, fixed bias, plain ngspice runs) the taps gave 0.92 / 0.88 ps, the mutex 0.26 /
0.23 ps, the delay cells 2.27 / 1.44 ps and the mirror 2.62 / 0.34 ps, so the cells and the
mirror's ratio now dominate. The arbiter offset sigma with the last cell was 2.10 / 1.20 ps at
typical, 2.10 / 1.71 ps at slow_hot, 1.92 / 1.72 ps at slow_cold and 1.83 / 0.86 ps at
fast_cold (20 samples each), so the odd arbiter is just over 2 ps at typical and slow_hot.

First whole-circuit run of the new cell
---------------------------------------

convert_fast at typical, on the new cell with a mirror ratio of 6/7 (the ratio bench wants 0.93)
and before the last PFD and tap changes, locked in 66 cycles with a static phase error of
-0.36 ps and K of 0.13, and read codes 2 7 12 16 21 25 30 32. The LSB is about 13.4 ps, as the
low mirror ratio predicts, and the last code is out of range, so ``code_error_lsb`` is 32. The
run took 27 CPU minutes.

The new cell in the circuit
---------------------------

Before this change the PFD's tap buffers at nodes 0 and 16 sat beside each replica stage's own
tap, so node 16 carried two taps and its cell ran slower than the others. The dll bench on the
new cell then settled at 1016.7 ps at typical, outside the 5 ps lock window. Each replica stage
now passes its tap out as a port, and the taps at nodes 0 and 16 feed the PFD. With that
change convert_fast at typical (old mirror ratio) locked in 65 cycles with a static phase
error of -0.46 ps (``signoff sim``, schematic).

The circuit now uses the new cell. The mirror gives the fast line 13/14 of the slow line's
current (13 p copies into 7 n diodes), the replica's taps at nodes 0 and 16 are the PFD's
inputs, so those nodes carry no more load than the others, and a start dummy pair sits before
stage 1. The even tap buffer's reset pull-up is 0.9 um and its output stage is skewed low
(1.5 um p, 3 um n), because with the 0.6 um pull-up and a 3 um / 1 um output stage the
feedback tap never fell below 0.83 V at ss, so the PFD was never released. The dll bench on
this circuit (``signoff sim`` runs outside CI):

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - fast_cold
     - slow_hot
     - slow_cold
   * - lock_cycles
     - 79
     - 70
     - 999
     - 999, 174 slips
   * - static phase error, K at lock
     - -0.59 ps, 0.134
     - -3.55 ps, 0.191
     - no lock
     - no lock
   * - lag vbn_r / vbp_r
     - 0.58 / 0.80 ns
     - 0.58 / 0.61 ns
     - 0.42 / 0.87 ns
     - not meaningful
   * - start delay
     - 666 ps
     - 444 ps
     - 1048 ps
     - over 1 ns (read as 2023 ps, one period off)
   * - node 16 high / low phase
     - 676 / 312 ps
     - 626 / 333 ps
     - 801 / 159 ps
     - 750 / 151 ps
   * - DLL power (bias, replica, control, pump)
     - 5.74 mW (3.25, 2.14, 0.25, 0.10)
     - 6.38 mW
     - 6.04 mW
     - 6.68 mW

On the whole circuit at typical the convert bench locked in 65 cycles (static phase error
-0.59 ps, K 0.135), read codes 2 6 10 14 18 22 26 29 for the eight stops and 31 and 32 past
full scale, so ``code_error_lsb`` is 0, and drew 6.72 mW. convert_fast read the same codes.
The array bench gave a full scale of 497 ps at typical, 501 ps at slow_hot and 543 ps at
fast_cold, where the mirror's copy of 13/14 differs from the ratio bench's ideal references.

In CI the convert bench read a code error of 0.48 LSB at slow_hot, 0.70 LSB at slow_cold and
0.48 LSB at fast_cold (lock in 69 cycles there), so the conversion row holds at every corner
although the loop does not lock at ss. The replica then rests at its least delay, about 5%
over one period, and the lines follow it.

At both slow corners the least replica delay, with VCTRL at the clamp, is above one period,
so the loop cannot lock. The ratio bench, on ideal references, reaches 62.5 ps at ss with 1.25
to 1.44 times the lock current to spare, so the mirror does not deliver the current that the
cells could take there. In the 1 um variant of the next entry a VCTRL sweep at slow_cold found
its two-unit V-to-I in triode, because it drains into a p reference that sits 0.3 V above
ground at the ss lock. The cause in the mirror of the circuit is not isolated yet.
The low-skewed even tap costs arbiter matching: the even arbiter's offset sigma rose from
1.20 / 1.71 / 1.72 / 0.86 ps to 1.81 / 2.66 / 2.81 / 1.22 ps at typical / slow_hot /
slow_cold / fast_cold (arbiter bench, 20 samples), while the odd arbiter read 2.06 / 2.10 /
1.91 / 1.81 ps.

Power of the DLL, three attempts
--------------------------------

The power row (3 mW at typical for the whole circuit) is missed by the DLL alone. Each of the
17 replica nodes carries the cell's switches, the slow node's dummy drains and a tap, about
80 fF, and switches at 1 GHz. Three designs were tried (``signoff sim`` runs outside CI,
schematic):

.. list-table::
   :header-rows: 1

   * - attempt
     - DLL at typical (bias, replica)
     - result
   * - 4 um fingers, mirror with source followers on the p buses (in the circuit)
     - 5.74 mW (3.25, 2.14)
     - locks at typical and fast_cold, not at ss
   * - 1 um fingers, p units at 0.4 of an n finger's current, one diode a bus, six V-to-I
       units, 7.1 pF loop capacitor
     - 3.58 mW (0.96, 2.23)
     - the replica's buses lag VCTRL by 1.3 to 2.8 ns, the delay falls for about 10 cycles
       after the release, so phase_monotonic is 0 at typical and fast_cold and typical counts
       no lock; slow corners do not lock
   * - half-size cell (switches and dummy drains halved, same taps and bias)
     - 2.99 mW (1.46, 1.53)
     - the slow cell cannot reach 62.5 ps at ss at any current (66.7 ps at slow_hot, 66.1 ps
       at slow_cold with the gates at the rails), and q rises to 0.78 to 0.80, because the
       taps and wires do not scale with the cell

The second attempt is kept on the branch ``bias`` of the repository. Its bias shows that a
mirror of 1 um units can copy the cell at a third of the power, but its weak replica buses
break the loop's monotonic approach. With the replica at about 2.1 mW and the lines near
0.8 mW at 100 MS/s, the 3 mW row needs a replica node well under the present 80 fF, and the
half-size cell shows that the taps and wires then take the reach at ss.

Lock at the slow corners
------------------------

At slow_hot and slow_cold the loop does not lock (dll bench, CI). A DC sweep of VCTRL on the
mirror alone, with one starving finger on each bus, showed why: at slow_cold the p reference
diode, eight cell fingers at half an n finger's current, takes 0.79 V of the 1.08 V supply at
the clamp, which leaves the two-unit V-to-I 0.3 V of drain and puts it in triode. The current
then levels off near 159 uA an n finger at any VCTRL, where the replica needs more. A replica
driven from ideal bus levels at slow_cold gave 1.02 ns at 0.70 V / 0.35 V (n / p bus), 0.97 ns
at 0.75 V / 0.30 V and 0.93 ns at 0.80 V / 0.25 V, so the p bus matters as much as the n bus
there, because the even cells' hit edge is starved from it.

A mirror with more headroom was tried (branch ``mirror`` of the repository, ``signoff sim``
outside CI, schematic). The V-to-I drains into a master diode of copy units, each four starving
fingers in one device, so that the master runs at a quarter of the cell's p density. The master
copies into the replica's and the lines' n diodes as before, and a separate n copy feeds the p
reference of cell fingers that the p buses follow. With three V-to-I units and a limit device of
32 fingers, the replica reached 955 ps at slow_cold and 953 ps at slow_hot with VCTRL at
1 V, against 1.0 ns and over with the mirror of the circuit.

.. list-table:: dll bench with the master mirror
   :header-rows: 1

   * - variant
     - slow_cold
     - typical
     - fast_cold
   * - three V-to-I units, pump as in the circuit
     - start 941 ps, approaches monotonically with K near 0.02, 995 ps at 200 ns, no lock
     - not run
     - replica lag 1.37 / 1.66 ns (n / p), overshoots, settles at 994 ps, no lock
   * - pump sink and its replica leg gated from the replica's n bus (5 um / 0.18 um)
     - lock in 143 cycles, monotonic, no slip, -1.5 ps, K 0.018
     - settles 15 ps short, no lock
     - settles 21 ps short at a VCTRL of 0.36 V, no lock
   * - the same with 12 um / 0.5 um sinks
     - 995 ps at 200 ns, no lock
     - lock in 36 cycles, K 0.32, overshoot 10 ps
     - lock in 58 cycles, K 0.16, overshoot 122 ps, ringing
   * - two V-to-I units, 12 um / 0.5 um sinks
     - start 952 ps, 995 ps at 200 ns, no lock
     - lock in 31 cycles, K 0.34, not monotonic
     - lock in 46 cycles, K 0.25, not monotonic

The master's copy units load the master node with about 1 pF, and the lag from VCTRL to the
replica's buses rose to 1.1 to 1.7 ns at typical and fast_cold. The cause of the slow approach at
ss is the cell: with tau_0 near 84% of the 62.5 ps slow cell, the replica delay moves about four
times less for the same share of current than at fast_cold, and the V-to-I runs near triode, so
its gm over current is lower as well. K at ss, measured or read from the slope of the approach, came
out 12 to 15 times smaller than at typical. With K at typical held near 0.2 for a monotonic approach behind the buses' lag,
K at ss is near 0.015, and the final approach from 30 ps to within 2 ps alone takes some 180
cycles, so a loop of fixed gain cannot hold dll_lock (200 cycles) at ss and at the other corners
together. A pump current that tracks the bias raised K at ss, but raised it at typical by as much. This is the third recorded design for the slow-corner lock, after the mirror of the
circuit and the 1 um bias of the previous entry, and the circuit is left as it was.

Crossings of the DLL
--------------------

``make crossings`` runs the loop past the specification's corners, outside CI
(``signoff/crossings/crossings.toml``, schematic, ``signoff sim`` one corner at a time). The
dll bench ends with an AC run from VCTRL to all six bias buses, with VCTRL held at its mean over
the last 20 cycles and the clock stopped, and prints the group delay of each bus between 1 and
21 MHz, which sums the time constants on its path. The enable deck (``dll_enable_pulse``) drops
EN for at least 3 ns or 30 ns after lock and raises it again just after a feedback edge, the
phase at which an unsynchronised release would pair the wrong edges, and counts the relock from
the second release as ``lock_cycles`` counts the first. The pump deck (``dll_pump_skew``) uses a
copy of the charge pump whose source or sink is 5% wider, and a test keeps the copy's other
devices equal to the pump's.

.. list-table:: Crossing runs on the circuit as it stands
   :header-rows: 1

   * - run
     - corner
     - result
   * - dll
     - fast_bcs_cold_low (largest K)
     - lock in 71 cycles, monotonic, no slip, -1.85 ps, K 0.152, replica lag 0.55 / 0.75 ns
   * - dll
     - fast_hot_low
     - lock in 88 cycles, monotonic, no slip, -0.98 ps, K 0.096, start 695 ps, replica lag
       0.70 / 0.90 ns
   * - dll
     - slow_wcs_hot_high (smallest K)
     - lock in 94 cycles, monotonic, no slip, +2.09 ps, K 0.094, start 719 ps, replica lag
       0.62 / 0.89 ns
   * - dll_enable_pulse, 3 ns (3.49 ns measured)
     - typical
     - VCTRL 0.926 V at the release (park 0.983 V), relock in 71 cycles from 674 ps, monotonic,
       no slip, -0.59 ps, K 0.136
   * - dll_enable_pulse, 30 ns
     - typical
     - relock in 79 cycles from 664 ps, as from power-up, -0.61 ps, K 0.137
   * - dll_enable_pulse, 3 ns
     - fast_bcs_cold_low
     - relock in 68 cycles, -1.85 ps, K 0.154
   * - dll_pump_skew, up 5% strong
     - typical
     - lock in 79 cycles, -0.71 ps, K 0.134
   * - dll_pump_skew, down 5% strong
     - typical
     - lock in 76 cycles, -0.08 ps, K 0.140
   * - dll_pump_skew, down 5% strong
     - fast_bcs_cold_low
     - lock in 68 cycles, -1.27 ps, K 0.156

At typical the replica's buses lag VCTRL by 0.58 ns (n) and 0.80 ns (p) with K 0.134, so the
lag is over 0.4 ns and the budget is held by K under 0.2. The lines' buses lag by 1.2 to 6.2 ns
behind their decoupling capacitors, which lie outside the loop. At fast_hot_low and
slow_wcs_hot_high K falls to 0.096 and 0.094, just under the loop's window of 0.1 to 0.35,
although both lock within 94 cycles. A 5% skew over a reset pulse of 60 to 100 ps would predict
3 to 5 ps of static phase error, but the runs moved it by 0.1 to 0.6 ps. The cause was not
analysed. Not run: the enable and pump decks at fast_cold and slow_wcs_hot_high, the 30 ns
pulse and the strong up current at fast_bcs_cold_low, and all crossings at ss with 1.08 V,
where the loop does not lock.

Full scale over seeded mismatch
-------------------------------

``make crossings`` runs the array bench over ten seeded mismatch samples of the array and the
mirror at typical (``signoff sim``, schematic, outside CI). With the replica locked by the
bench's bias search in every sample (999.4 to 1000.6 ps), the full scale read 482, 497, 487,
453, 469, 531, 520, 482, 482 and 505 ps (samples 1 to 10), a sigma of 23.1 ps or 4.6% of the
nominal 497 ps, and three samples fell outside 470 to 530 ps. The slow cell's delay spread by
1.08 ps sigma about 62.5 ps and the fast cell's by 0.75 ps, so each line's bus carries its own
copy error of one to two percent. The plan's budget allows 0.15% sigma for each copy of the
reference, and the mirror's diodes of 4 to 8 cell fingers cannot reach it (next entry).

Stage sigma and the copies of the bias
--------------------------------------

With the new cell, its 4 um mirror and the 9.4 fF taps, the stage bench gave a per-stage LSB
sigma of 2.96 ps (odd) and 2.13 ps (even) at typical, and the arbiter bench an offset sigma of
2.10 ps (odd) and 1.20 ps (even), 20 samples each. Variants were run against that state
(``signoff sim`` at typical, schematic, outside CI):

.. list-table::
   :header-rows: 1

   * - variant
     - stage sigma, odd / even
     - other figures
   * - both lines on the slow line's buses (r = 1)
     - 1.88 / 2.12 ps
     - q on the ratio bench 0.730 / 0.741 / 0.748 / 0.721 at typical / slow_hot / slow_cold /
       fast_cold, a spread of 3.7%
   * - one bus, fast cells with fewer starving fingers (11 of 12 and 22 of 24 odd, 13 of 14
       and 28 of 30 even)
     - not run
     - q 0.769 / 0.753 / 0.762 / 0.773, a spread of 2.6%
   * - every starving finger a device of its own
     - 2.52 / 1.86 ps (17 samples)
     - 3 of 20 samples did not finish within 5 minutes
   * - odd tap buffer's reset pull-down 0.9 um / 0.39 um in place of 0.3 um / 0.13 um
     - not run
     - arbiter offset 2.18 ps (odd), one sample at 8.5 ps

The separate diodes that copy the bias to the fast line account for about 2.3 ps of the odd
sigma in quadrature. A shared line bus removes that part but loses the tracking of q that a
current ratio below 1 gives, and a ratio set by finger counts does not restore it, because the
fast cells then run at the slow cells' overdrive. The kit draws length and width mismatch once
a device, so a starving device of twelve fingers carries one length draw of 2 nm on 180 nm
(1.1%). A device a finger lowered the sigma by about 15% but made the bench too slow for CI.
Halving the copy error would need four times the reference current, which the power row does
not leave, so lsb_sigma stays unmet. The odd arbiter's offset sigma is set by one sample of
the twenty in both runs and did not follow the tap's pull-down.

CPU time of the convert benches
-------------------------------

The convert benches run the whole circuit (about 2000 MOS) through the supply ramp, the park,
the lock and the conversions at a forced 5 ps step, and their CPU time is far over the budget of
12 minutes (convert) and 10 minutes (convert_fast) a corner. The means below were tried on
convert_fast at typical, schematic view, in plain ngspice runs of the deck that ``signoff sim``
generates (scratch runs under ``build/cpu``, outside CI, one thread each). Each run also saved
the hit edge at taps 1, 16 and 32 of both lines and DONE for every stop, and the replica delay
of every cycle came from its lock record. A means was to be kept only if none of these moved by
more than 0.2 ps against the 5 ps reference (run ``ref``) and the lock cycle count and static
phase error stayed the same.

The CPU time of each phase was read at pauses of the reference run:

.. list-table:: Reference run, convert_fast at typical, 5 ps step
   :header-rows: 1

   * - phase
     - simulated time
     - CPU time
     - CPU per simulated ns
   * - ramp and park
     - 0 to 11 ns
     - 98 s
     - 8.9 s
   * - acquisition
     - 11 to 80 ns
     - 669 s
     - 9.7 s
   * - locked wait
     - 80 to 141 ns
     - 688 s
     - 11.3 s
   * - conversions
     - 141 to 174 ns
     - 388 s
     - 11.8 s

The replica's 1 GHz edges keep every time point busy, so a lock ns costs nearly as much as a
conversion ns, and the wait for lock takes three quarters of the run. Writing the lock record
and a raw file of 59 vectors and reading the 256 register bits took 0.3 s in all. Saving every
node instead of the ``.save`` list changed neither the step count nor the CPU time of a 20 ns
run beyond the scatter of the machine, but raised its memory from 210 to 490 MB, so the list is
kept for memory. The CPU time of one Newton iteration varied from 15.6 to 20 ms with the load of
the shared machine, so the table gives the iteration count as well. Every run shared the eight
cores with up to five others.

.. list-table:: Means tried on convert_fast at typical
   :header-rows: 1

   * - run
     - means
     - CPU min
     - iterations
     - largest arrival movement
     - replica delay movement
     - lock cycles, static phase error, codes
   * - ref
     - forced 5 ps step (``tran 5p 174n``)
     - 30.8
     - 118030
     -
     -
     - 66, -0.356 ps, 2 7 12 16 21 25 30 32
   * - a20
     - error control, 20 ps cap (``tran 5p 174n 0 20p``)
     - 13.2
     - 47331
     - DONE +8.4 ps, f32 +5.2 ps, s32 +2.4 ps
     - +6.6 ps in acquisition, +0.43 ps settled
     - 69, +0.07 ps, first code 3
   * - a20t1
     - the same with ``trtol=1``
     - 26.1
     - 97988
     - f32 +0.80 ps, s32 -0.79 ps, DONE +0.67 ps
     - +1.9 ps in acquisition, +0.01 ps settled
     - 65, -0.343 ps, as ref
   * - a100
     - error control, 100 ps cap (``tran 100p 174n``)
     - 10.8
     - 44720
     - DONE +18.1 ps, f32 +9.8 ps
     - +16.3 ps
     - no lock, +0.36 ps, first code 3
   * - lw100
     - forced 5 ps step, lock wait 100 ns (``tran 5p 144n``)
     - 28.9
     - 98017
     - DONE -0.07 ps, s32 -0.07 ps
     - 0.03 ps on the conversions, -0.004 ps settled
     - 66, -0.360 ps, as ref
   * - s_reltol2
     - ``reltol=2e-3``, first 20 ns only
     -
     - 2.3% fewer
     -
     -
     -
   * - s_vntol
     - ``vntol=1e-5 abstol=1e-10``, first 20 ns only
     -
     - 2.9% fewer
     -
     -
     -

Error control lets the step grow on the slow edges of the starved cells, and the delay error
then adds up along the lines, so the arrival at tap 32 and DONE move by picoseconds. With
``trtol=1`` the error is near 0.8 ps and 7090 time points are rejected, so it saves only 17% of
the iterations. Looser Newton tolerances save almost nothing, because a 5 ps step needs about
three iterations a point in any case. Both benches therefore keep the forced 5 ps step.

The lock wait is the one means kept. The release comes at 12.55 ns and the slowest recorded lock
is 90 cycles (the first circuit in CI), so a wait of 100 ns puts the first stop at 110.95 ns,
about 8 ns after it. At 110 ns the replica delay is within 0.03 ps and the line buses within 10
uV of their values at 140 ns. The runs are 30 ns shorter (convert 212 ns, convert_fast 144 ns),
and the iteration count falls by 17%.

A shorter park was not tried. When EN rises at 10.95 ns the park has not settled (VCTRL is at
0.80 V and still rising), so an earlier enable would change the start of the lock and with it
the lock record.

.. list-table:: Kept means, ``signoff sim`` runs outside CI
   :header-rows: 1

   * - bench, corner
     - CPU min
     - budget
     - figures
   * - convert, typical
     - 34.0 (run ``sim-cpu-convert-typical``, 212 ns)
     - 12
     - lock in 66 cycles, static phase error -0.358 ps, codes 2 7 12 16 21 25 30 32, overrange 32 32, 6.68 mW
   * - convert_fast, slow_cold
     - 21.7 (run ``sim-cpu-convert_fast-slow_cold``, 144 ns)
     - 10
     - no lock (999 cycles, 126 slips), codes 2 7 12 16 21 25 30 32

The budget is not met. At the 5 ps step the whole circuit costs about 10 CPU s a simulated ns,
so 12 minutes would cover some 70 ns, less than the release and the lock alone. A means that
meets it must either shorten the lock itself or accept movements of about a picosecond in the
line arrivals.

Three means were kept after the runs above, each checked by ``signoff sim`` runs at typical
(convert and convert_fast) and fast_cold (convert_fast) against the unchanged benches. A pulse
clock sets four breakpoints a period, and each cut the step to as little as 0.5 ps, so the
benches now take the same 50 ps trapezoid from a behavioural source. The lock wait is 85 ns,
which covers the slowest recorded lock (79 cycles, dll bench at typical) with 4 ns to spare, and
the two stops past full scale in convert follow at 250 MS/s after the power window, so the run
ends at 185 ns. Together these cut convert from 30.5 to 26.0 CPU minutes (45135 to 37257 time
points) and convert_fast from 21.2 to 18.3, and the dll bench from 3.9 to 3.5. Codes, lock
cycles and power did not change, and the static phase error moved by at most 0.015 ps. Device
loading takes 91% of the CPU time at 3.1 Newton iterations a point, and no point is rejected at
the forced 5 ps step, so step-control options cannot help. The budget stays out of reach at this
step. The 85 ns wait was not run at the slow corners, where the loop does not lock. The two
configurations of CI now run side by side, the drawn core on two cores and the rest on six.

Layout
------

The Vernier leaves are drawn by ``layout/anktick_layout.py`` (``make layout``), which reads each
leaf's schematic under ``design/`` (or another folder with ``--design``), flattens it and draws
every sg13_lv device as ``ng`` fingers of ``w/ng`` by ``l``, so a resized schematic redraws
without a change to the script. Each leaf has an n row on a VSS rail at the bottom and a p row
in an n-well under a VDD rail at the top, with substrate and well ties under both rails. Every
source, drain and gate comes out on a Metal1 strip into a routing channel beside its own row,
where Metal2 tracks run across the tile, and Metal3 joins the two channels. The line nodes run
on Metal4 and the line taps leave on Metal5. ``make drc`` runs the kit's KLayout deck (main and
extra rules, one thread, density left out because no leaf alone can meet it) on each leaf, on
the row-end tiles, on both stage tiles and on the core, and fails on any error.
``make layout-png`` plots the odd stage tile and the core into ``doc/layout_stage.png`` and
``doc/layout_core.png``.

The line tiles (stage pairs, replica stages, end detect and the row-end tiles) share one frame,
so they abut in any order. Its fixed tracks, counted from each row, are:

.. list-table::
   :header-rows: 1

   * - track
     - n channel
     - p channel
   * - 0
     - slow line (s_in, s_out; in, out; s0), on Metal4 with Metal2 stubs at the cell, and s32
       on Metal2
     - fast line (f_in, f_out; f0), on Metal4 with Metal2 stubs at the cell, and f32 on Metal2
   * - 1
     - empty
     - empty
   * - 2
     - vss
     - vdd
   * - 3
     - vbn_s (vbn in a replica tile)
     - vbp_s (vbp in a replica tile)
   * - 4
     - vbn_f
     - vbp_f

A line net is drawn on Metal2 only across its own cell's switch gates or drains (and the slow
cell's line_load). It rises to Metal4 on the Metal3 wire that joins its two channels and runs on
Metal4 above its Metal2 track to the tile edge, where it meets the next tile's input. Metal4
holds nothing else in the line tiles. Each slow and fast output leaves upwards to its arbiter on
Metal5, at the same distance either side of the tile centre, over the arbiter's input gates.

In a stage pair the slow cell, then the fast cell, are drawn side by side in one orientation,
the slow cell's line_load between its switch and its starving device. The arbiter is drawn with
its start half mirrored onto its stop half about the tile centre and is placed above the pair,
flipped so that the two VDD rails meet, which makes the vernier_stage tile. A replica tile is as
wide as the stage pair of its parity, has its dummy tap buffer past the cell and carries a Metal5
stub where the slow line rises to its arbiter, so that a replica node and a slow line node carry
nearly the same wire. The dummy tap's output is the replica's ``tap`` port.

The core is drawn against the array schematic in which the replica's taps at node 0 and node 16
are the PFD's inputs and a start dummy stands before stage 1. It holds two rows, whose VSS rails
meet:

.. list-table::
   :header-rows: 1

   * - row
     - tiles, from the left
   * - lines
     - start tile (START and STOP buffers, then the start dummy pair with its inputs on VSS and
       its outputs left inside), 32 stage tiles, end tile (the end dummy pair with end_detect
       placed above it, flipped as an arbiter is)
   * - replica, mirrored below
     - clock buffer, input cell, 16 replica cells, dummy replica cell

The buffers drive s0 and f0 on the line tracks that leave the start tile at its right edge, so
stage 1 sees its input and a dummy neighbour as every other stage does. In the end tile node 32
rises on Metal3 from the inputs of the end dummy pair into end_detect, and vbn_s and vbp_s rise
beside it, because end_detect has no neighbour that carries the slow buses at its height. The
start tile and the clock buffer each carry a Metal5 VDD strap from their VDD rail to their VSS
edge, where the two meet, because the two rows have separate wells. Every wire between leaves
lies inside the leaves, and the core's top cell holds only its ports' labels (the leaves are
placed as copies without labels).

.. list-table:: Drawn leaves and tiles, DRC with the kit's deck and the match of ``signoff extract``
   :header-rows: 1

   * - cell
     - size (um)
     - DRC errors
     - extracted against schematic
   * - stage_pair_odd
     - 35.73 x 27.82
     - 0
     - match
   * - stage_pair_even
     - 42.45 x 27.82
     - 0
     - match
   * - arbiter_odd
     - 35.73 x 12.16
     - 0
     - match
   * - arbiter_even
     - 42.45 x 12.16
     - 0
     - match
   * - replica_stage_odd
     - 35.73 x 27.82
     - 0
     - match (with and without the tap port)
   * - replica_stage_even
     - 42.45 x 27.82
     - 0
     - match (with and without the tap port)
   * - end_detect
     - 62.10 x 27.82
     - 0
     - match
   * - start_tile
     - 48.49 x 27.82
     - 0
     - in the core
   * - end_pair_odd
     - 35.73 x 27.82
     - 0
     - in the core
   * - clock_buffer
     - 4.32 x 27.82
     - 0
     - in the core
   * - vernier_stage_odd
     - 35.73 x 39.98
     - 0
     - match (against vernier_stage_odd, which includes its two children)
   * - vernier_stage_even
     - 42.45 x 39.98
     - 0
     - match (as the odd tile)
   * - vernier_array (core)
     - 1361.47 x 83.46
     - 0
     - match, against the array schematic with the replica tap ports and the start dummy

The line frame is 0.42 um taller than before, since the start tile needs an eighth track in
its p channel for the VSS that holds its dummy's p switch off. The configuration
``signoff/vernier_array.toml`` checks the core. It lists the cells that the array instantiates
with ``layout = ""``, so that their schematics serve as subcircuits, and runs the array bench on
the extracted core with the bias block from its schematic. Its fault ``stage_tile_slip`` drops
the Via3 between the slow output's Metal4 run and its riser, which lvs of the core must catch.

Failures met while drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~

The substrate tie first ran the full tile width under pSD of the same width, and the deck
reported pSD.c1 (pSD enclosure of P+ Activ) at the tile ends. The tie's Activ now stops 0.15 um
short of each end while its pSD stays full width, so abutted ties merge their pSD and keep
0.3 um between their Activ.

Strips from the n row and the p row ended face to face where the two channels met, 0.13 um
apart (two M1.b errors in arbiter_even). A 0.1 um gap now separates the channels.

The first extraction of stage_pair_odd left s_in's gates and f_out's drains open, because no
Via1 was drawn where a Metal3 wire landed on the same column as a strip. Every strip now keeps
its Via1 and the Metal3 wire stacks its Via2 on it, which the deck accepts.

The two lines first ran on adjacent tracks of one channel across the whole tile, and the
extraction gave 3.7 fF between f_in and s_out and 4.7 fF between f_out and s_out in
stage_pair_odd, which couples the two edges that each arbiter compares. The lines now lie in
different channels, each beside an empty track and then a supply track. The coupling between
the lines fell to 0.15 fF in either pair, and the empty track cut the slow node's wire
capacitance from 18.3 to 13.6 fF on s_out.

The arbiter's mutex nodes first extracted at 11.1 fF (q_s) and 15.8 fF (q_f) in arbiter_odd,
because the mirrored devices kept their source and drain order instead of reversing it and the
tracks were taken in order of their left ends. With those mended, 7.7 fF remained between the
two nodes, because the mutex sat outside the tap stages and both nodes crossed the whole
arbiter on adjacent tracks. The mirrored half now reverses its columns, each vertical wire of
the start half has its mirror image in the stop half, the mutex and its filters sit innermost
with the tap stages outside, under the line taps, and the nets that cross the axis take the
first tracks of each channel. Of a mirror pair, the start net takes the inner track in the n
channel and the outer one in the p channel, with one track between them and an empty track
beyond. Left with a neighbour on the outer track in one channel only, q_f was 1.2 fF above q_s.
The mutex nodes now differ by 0.14 fF.

When the line nets first moved to Metal4, each riser was reserved as a column of its own before
the vertical wires were placed. That pushed s_in's channel join 0.9 um to the right, so its
Metal2 stub reached s_out's on track 0 and the router found the fixed track taken. The line now
rises on the Metal3 wire that already joins its two channels.

Short line stubs were first stretched about their middle to the minimum length, which left
f_in and f_out 0.11 um apart on track 0, under the 0.25 um that the router keeps between
segments. A short stub now grows towards the edge where its Metal4 run leaves.

The first extraction with the Metal4 runs found f_in and f_out open in stage_pair_odd. Their
labels were placed at the p channel's height of the track number that the net holds in the n
channel, so they sat on no Metal4. A lifted port is now labelled on its own Metal4 run.

The first match of the core found vdd open between its two labels, because the line row and
the replica row have separate wells and VDD rails, and found end_detect's vbn_s and vbp_s
gates open. The Metal5 straps at the start of both rows and the bus columns up from the end pair
mend both. ``signoff extract`` at first found no subcircuit input_buffer for the array, because
the array's schematic includes none, and the cells listed with an empty layout supply them.

Extracted wire capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~

Wire capacitance per node from ``signoff extract`` (Magic, capacitance only), in fF, summed by
``layout/node_caps.py`` over every capacitor on the node's nets, each counted once. A line node
is the outgoing net of one tile plus the incoming net of the next. The first cut ran the line
nodes on Metal2 and its arbiter taps on Metal3.

.. list-table::
   :header-rows: 1

   * - node
     - first cut, odd
     - first cut, even
     - now, odd
     - now, even
   * - slow line node (s_out + s_in of the pair)
     - 16.0
     - 17.1
     - 14.1
     - 14.8
   * - fast line node (f_out + f_in of the pair)
     - 11.1
     - 12.3
     - 8.9
     - 9.6
   * - line input inside the arbiter (s, f)
     - 1.7, 1.7
     - 2.3, 2.3
     - 1.9, 1.9
     - 2.4, 2.4
   * - slow line node with its arbiter input
     - 17.7
     - 19.4
     - 16.0
     - 17.2
   * - replica node (out + in, dummy tap included)
     - 15.3
     - 16.8
     - 16.7
     - 18.2
   * - mutex nodes (q_s, q_f)
     - 9.1, 9.3
     - 9.1, 9.3
     - 9.1, 9.3
     - 9.1, 9.3

A replica node now carries 0.7 fF (odd) and 1.0 fF (even) more than a slow line node with its
arbiter input, where it carried 2.4 and 2.6 fF less. With the dummy tap beside the switch the
replica node fell to 12.9 fF, 3.1 fF under the slow node, so the dummy tap stays past the cell.

The runs themselves are now cheap. Metal4 costs about 0.07 fF/um (f_in, with 18 um more run
than s_in, carries 1.2 fF more), so the run of a whole tile pitch is near 2.5 fF. The rest, 7
to 12 fF a node, sits at the cells. s_out alone couples 4.3 fF to vss, 2.2 fF to the slow
cell's pmid, 2.2 fF to vdd and 1.0 fF to its nmid, from the strips of the switch and of the
line load's 8.9 um fingers, the Metal3 join across both channels and the gate strips. Moving
the taps from Metal3 to Metal5 saved only 0.2 fF. The target of 5 fF a node is therefore not
met, and folding the starving fingers into two rows would shorten only the cheap part.

Ratio bench on the extracted pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn leaves named in ``signoff/anktick.toml``, the ratio bench simulates the extracted
stage pairs and replica stages. At typical:

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
   * - slow cell (ps), held by the lock
     - 62.50
     - 62.50
   * - fast cell (ps)
     - 47.35
     - 44.84
   * - q (fast over slow)
     - 0.758
     - 0.717
   * - lsb_ps (odd, even)
     - 15.15 (15.35, 14.94)
     - 17.66 (17.37, 17.94)
   * - full scale from 32 LSB (ps)
     - 485
     - 565
   * - lock current (uA)
     - 62.0
     - 68.6
   * - replica cell (ps)
     - 62.92
     - 64.97

The lock needs 11% more current to hold the slow cell against its extra wire, and the fast
line, which takes a fixed share of that current, gains more speed from it than its own extra
wire costs (a fast node with its arbiter input carries about 9 fF more than estimated, a slow
node about 14 fF). The LSB therefore grows by 17%, and the estimate of the full scale leaves
the 470 to 530 ps window. The array bench below, which biases the lines through the mirror
block and runs them on the whole extracted core, measures 502 ps, so the ratio bench's estimate
is not the figure to tune against until the two benches agree.

Array bench on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array bench on the whole extracted core (``signoff/vernier_array.toml``, drawn and matched
against the array schematic with the replica tap ports and the start dummy) locked the replica
to 1000.3 ps at a VCTRL of 0.606 V at typical, with slow and fast cells of 61.40 and 45.73 ps
and a full scale of 502.1 ps, inside the 470 to 530 ps window. The end detect raised DONE 399 ps
after the later of its two taps. The run took about 20 minutes. The same bench on the
schematics alone (``--schematic``, which have neither the start dummy nor the replica tap
ports yet) gave 439.4 ps, with cells of 62.33 and 48.61 ps at a VCTRL of 0.568 V, so the
extracted wire moves the full scale up by 63 ps.

Wire estimates and lvs of the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

lvs refuses the estimated wire loads (``cparasitic``) that the drawn leaves and the core's
schematic carry. With them removed, and the wires outside the core (ref, fb and T) moved to the
whole circuit and the decks, lvs of the core found two devices that reached their net only
through the substrate: the arbiter row's and the end detect's VSS rails had no metal path to
VSS. A Metal3 riser from each line tile's VSS track to the rail above joins them, and ``make
drc`` stays clean. ``signoff run signoff/vernier_array.toml --only lock,drc,lvs,pex`` then
passed, and the planted slip in the stage tile failed lvs of the core (672 nets against 640).

With the drawn leaves given their layout key in anktick.toml (a branch run at typical, outside
CI), every bench simulated Magic's extraction of them, which splits every finger into a device
of its own (4904 devices in the core against 1384 in the schematic). The arbiter bench took 4.1
times its CPU time, the stage bench 4.0 and the array bench 1.7, and convert would take about
two hours a corner. A 7 ns array run with the fingers merged back took the schematic's time but
moved the replica delay by 3.6%, and capacitors cost almost nothing. On the extracted leaves at
typical the arbiter offset read 1.75 / 1.70 ps, lsb_sigma 2.18 / 1.63 ps and the full scale
548 ps.

The leaves were then kept on their schematics in anktick.toml without the estimates, and a CI
run of that state (convert, schematic, stopped after the convert runs) read codes 2 6 9 13 16 20 24 26 at fast_cold in convert, a last code under 27,
so code_error_lsb was 32 there, and 0.44 LSB at typical. The lighter nodes move q, and the mirror
ratio was set with the estimates. The estimates were therefore restored, so lvs of the core
fails on them again and the planted slip cannot be counted. The risers stay. Both want the
mirror ratio set on the extracted leaves and a faster extracted view before the estimates go.

Open items
~~~~~~~~~~

- The line nodes carry 9 to 15 fF of wire against the schematics' 2 fF estimate, most of it at
  the switch and load strips, as above. The ratio bench gives an LSB of 17.7 ps on the
  extracted pairs, while the array bench on the extracted core measures 15.7 ps.
- The two halves of an arbiter are not exact mirror images. t leaves the tile on Metal3 while
  grant_f drives its dummy load inside, so grant_f carries 3.8 fF against 2.2 fF on t, and the
  mutex nodes differ by 0.14 fF.
- The line load's single 8.9 um finger sets the height of both rows. With two fingers each row
  would be 4.45 um lower, but the drain junction that the load is sized for would halve.
- The core matches the array schematic only once the replica has its tap port, the PFD's tap
  buffers are the replica's own and the start dummy is in place. Until then ``make layout``
  still draws every leaf from ``design/``, and each leaf matches it.

Model bench, encoder and the window of T
----------------------------------------

The model bench first ran its searches and array runs on the replica's first clock edge, which
leaves a rested replica and reads about 8 ps fast (1000.0 ps against 1007.7 ps on the second
edge and 1008.2 ps in steady state, typical). The search and the array runs now measure the
second edge, within 0.5 ps of the steady state. A 10 ps step against 5 ps moved the stage LSBs
by at most 0.21 ps, the full scale by 0.7 ps and the replica by 1.0 ps at about 60% of the CPU
time, so the model's decks use 10 ps (``signoff sim`` runs of the model bench, typical).

The first jitter estimate held each whole tap buffer at its switching point, and the even tap
read 38 mV rms, because its second stage multiplies the first stage's noise by its DC gain. Only
the tap buffers' input stages are now held, so the arbiter's share leaves out the even tap's
second stage and the mutex. Flicker noise dominates the integral from 1 kHz to 1 THz, whose
lower end is near the length of a code-density record. Starting it at 1 MHz reads about 16%
lower. The estimate follows the cell's current as it should: the slow odd cell read 0.077,
0.090, 0.0995 and 0.108 ps at VCTRL of 0.65, 0.60, 0.5705 and 0.55 V (typical). The delay
cells hold no resistor. A 2 um / 0.5 um rsil into 1 pF integrated to 63.8 uV against 64.3 uV
for kT/C, so the kit's poly resistors make noise in ``.noise``. Further ngspice traps met here:
a noise input source without ``ac 1`` skips the analysis without an error, ``meas ... deriv``
is not supported (the slew comes from the 40% and 60% crossings in Python), and every analysis
opens a new plot, so each spectrum is read with ``setplot previous``.

At typical the model misses dnl (0.616 LSB, model bench), because the threshold step sigma of
its sample is 0.19 LSB against the 0.12 LSB of the budget, and the odd and even stage LSBs
differ by 1.4 ps (4.7 ps at fast_cold). This follows the stage and arbiter sigmas that are
already over their rows. At fast_cold dnl read 0.489 LSB with the arbiters' decision at a fixed
0.45 ns and reads 0.533 LSB with the later reading described below, and at slow_cold it reads
0.631 LSB. The planted fault with minimum-length starving devices read 0.691 LSB at fast_cold in
a patched copy, but signoff counts a fault only on a row that passes without it, so it cannot
count this one while dnl fails at every corner that has a figure. At slow_hot the array's replica cannot reach
1 ns (1016.9 ps with VCTRL at the supply), as on the dll bench, and the model bench gives no
figure there.

At slow_cold the first mismatch run of the array read 1005.6 ps, and the second, at a secant step
to 1.052195 V, stopped in its operating point with timestep too small at the mirror's p bias, as
the array bench's own run did in CI. ngspice tried dynamic gmin stepping, true gmin stepping and
source stepping there, and all three failed, also with gear and reltol=1e-4, with itl1=500 and
with 100 gmin and source steps. The same deck at 1.052000 V converged and read 1001.4 ps, so the
solver failed and not the circuit. The schematic array decks now leave gmin stepping out, so that
plain Newton iteration runs first with source stepping behind it, and every array deck carries a
1 Tohm shunt on each node, with which source stepping finishes at that point. Either change alone
let the run converge, and each read the replica at 1001.40 ps. Plain Newton also finds the
typical schematic operating point in 7 s against 32 s, and moved the typical replica by less than
0.05 ps. The drawn core keeps gmin stepping, because plain Newton fails there and source stepping
took longer. The arbiter deck fails the same way without gmin stepping at slow_cold, and keeps it.

That slow_cold run then showed that the arbiter deck read its nands at a fixed 0.45 ns, only
30 ps after the arrivals at that corner. No arbiter had resolved, so every bisection ended on the
last step of its skew bracket, and the edge check let this through because it compared with the
wrong inequality. The check now fails on that step, and the nands are read 0.2 ns after the
latest arrival of the centre run, 0.54 ns at typical. Read 0.11 ns after it, three even arbiters
still ended at the edge at slow_cold. An arbiter that has not resolved counts as a late STOP, so
reading later moved 12 of the 32 typical offsets by one step of 0.625 ps and the step sigma from
0.185 to 0.193 LSB, while dnl, inl and jitter kept their typical figures.

The drawn replica reads 1083.7 ps at the schematic lock, so the extracted core's first whole run
only served to find the step. A probe that stops after the replica's second edge now reads it,
and the one whole run at the secant step (1004.5 ps) moves to 1 ns along the arrivals' sensitivity
that the two mismatch runs measured, in place of an interpolation across 80 ps. With the plain
Newton start this brought the typical run from 547 to 453 CPU s under a similar load, and
transfer_error reads 3.343 LSB against 3.334 LSB before these changes.

The model's mean transfer reaches 491.7 ps at its top threshold and the drawn core 543.8 ps, so
model_agreement reads 3.34 LSB (typical). The model's stage delays come from the schematics,
whose wire estimate is 2 fF a node, and the cause is the drawn wire of the full-scale entry
above, not the model.

The convert benches now record T and DONE. While START and STOP fall, the fast line's reset
edge overtakes the slow line's, so the losing arbiters from tap 8 (fast_cold) to tap 18
(slow_cold) up see their slow input high alone and raise T[k] for 70 to 450 ps (typical),
0.7 to 3.0 ns after START falls. DONE registers T only on its rise, well before, so no code
changes. At 250 MS/s the T[32] pulse of one conversion ends about 2.26 ns into the next one at
slow_hot and sets that conversion's setup window, with about 0.4 ns to spare. The fix would keep
the order of the lines' reset edges or make the arbiter ignore a lone slow input, and is not
made. The encoder's flow first timed T with a window of 0.05 ns before the DONE rise, and before the
clock tree was built it logged that it could not repair every setup path, because only the
tree's insertion delay (0.36 ns at slow) closes a window that short. The routed design met
setup and hold even then. The flow now times T with the window that the convert benches measured
(0.35 ns before the DONE rise, and 0.7 ns after it with the 3 ns pulses of convert_fast), and
no longer logs the miss.

Searches that end at a bound
----------------------------

At slow_hot the array bench's VCTRL search ended at the supply with the replica at 1016.8 ps,
and the bench still printed a full scale of 501 ps, while the stage bench took figures with the
replica up to 20 ps off one period (CI). A bisection whose bound never moves converges on that
bound and reports it as a bias. Every bias search (array, stage, ratio and arbiter benches) now
records whether each bound moved and gives no figure when one did not, and the array and stage
benches print their figures only with the replica within 5 ps of 1 ns. At slow_hot both now give
no figure (replica 1015 and 1022 ps at the supply, ``signoff sim``). The stage search's old
floor of 0.4 V lay just under the fast_cold lock (403 to 429 mV), so it now spans ground to the
supply in seven halvings and interpolates its last bracket, which put the replica within 1.2 ps
of 1 ns in every sample. One fast_cold stage sample then found no operating point at VCTRL
0.423 V (gmin and source stepping and the transient start all stopped at the IBIAS node), and
a bench ``.nodeset`` of that node at its diode's level cures it without moving the typical
figures.

Stage-to-stage sigma
--------------------

The per-stage LSB sigma counted the copy error of the fast line's bias, which every stage
shares and which belongs to the full scale as a gain error. The stage bench now runs a start
stage and two stages of each parity on one bias search, and takes each parity's figure as the
difference of its two stages' LSBs divided by the square root of 2. At typical (20 samples,
schematic, ``signoff sim``) this reads 2.29 ps odd and 2.02 ps even, against 2.75 and 2.90 ps for
single odd stages and 1.85 and 2.04 ps for single even ones in the same runs, so the common part
is about 1.7 ps on odd stages and too small to show on even ones. At fast_cold it reads 2.63 and
1.90 ps. The mean LSB depends on the stage's position (15.9, 18.4, 13.6 and 15.5 ps for stages 2
to 5 at typical, 15.6, 20.9, 12.2 and 16.5 ps at fast_cold). It does not enter the sigma, and its
cause is not found yet.

Replica delays over one period
------------------------------

The first cut of the dll_park figures paired replica edges from the release, as the lock record
of the convert benches does. With EN raised 15 ns after the supply ramp the delay at the release
is over one period, so each feedback edge went with the next clock edge. At typical the replica
also passed no edge from 13 to 23 ns, and the record read delays of several nanoseconds and
negative ones (``signoff sim``, schematic). The park record now pairs from the last feedback
edge of the run backwards, with the last delay taken between 0.3 and 1.3 ns, and starts after
the last gap of more than 1.5 periods between feedback edges. Reference edges after the release
that come before that gap count as slips. The lock record of the convert and dll benches still
pairs from the release, which holds only while the start delay is under one period. That is
true at typical and fast_cold but not at the slow corners, where the loop does not lock.
