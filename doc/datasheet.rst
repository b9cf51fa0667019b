anktick datasheet
=================

anktick is a 5-bit Vernier fine time-to-digital converter on IHP SG13G2 (sg13_lv MOS, 1.2 V).
It measures the time from a hit (START) to the next edge of a 1 GHz double-data-rate coarse
counter (STOP) in 32 codes of 15.625 ps, so that a coarse-fine time-mode ADC can interpolate one
half period of its counter. START runs down a slow line of 32 current-starved cells of 62.5 ps
and STOP down a fast line of 46.875 ps cells, so STOP gains one LSB a stage, and arbiter k
reports in T[k] whether START still led at tap k. A delay-locked loop holds 16 replica slow cells
to the 1 ns clock period and sets the slow line's current, and a mirror gives the fast line
13/14 of it. The fast/slow delay ratio q comes from a dummy load on every slow node together with
that current ratio, so that the LSB follows the clock period over process, supply and
temperature. DONE rises once both lines have passed tap 32 and registers T in the encoder, which
removes bubbles and counts the ones into CODE[4:0] and OVER.

Every figure below names its view and the run that made it. Schematic figures come from
transistors with junction areas and estimated wire loads, extracted figures from Magic's
extraction of the drawn core, and model figures from the Python model whose parameters come
from schematic block runs at the same corner. Limits are the specification's. A figure that
misses its limit is marked, and stands with its reason in ``signoff/pending``.

Error budget
------------

The LSB is the slow cell's delay times (1 - q), and the loop holds the slow cell at 62.5 ps, so
the budget is split from the top into a gain term, which the loop and the ratio q set for all
32 stages together, and three random terms, which differ from stage to stage and from hit to
hit. Gain moves the full scale but not DNL or end-point INL. The random terms set the step
between adjacent code thresholds, whose sigma is sqrt(s^2 + 2 a^2) for a stage sigma s and an
arbiter offset sigma a, and jitter adds to it as a hit runs down both lines.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - term
     - design target
     - in LSB
     - limit
   * - gain: q within 0.7% over corners
     - 2.1% of full scale
     - 0.67 LSB at code 32
     -
   * - gain: static phase error, 3 ps on 1 ns
     - 0.3% of full scale
     - 0.10 LSB at code 32
     -
   * - gain: wiring difference between the lines
     - 0.3% of full scale
     - 0.10 LSB at code 32
     -
   * - gain, systematic total
     - 2.7% of full scale
     - 0.86 LSB at code 32
     - full scale 470 to 530 ps (6%)
   * - stage mismatch, sigma of the per-stage LSB
     - 0.8 ps
     - 0.05 LSB
     - 1.5 ps
   * - arbiter offset sigma
     - 1.2 ps
     - 0.08 LSB
     - 2 ps
   * - threshold step sigma
     - 1.9 ps
     - 0.12 LSB
     -
   * - even/odd step from rise and fall mismatch
     - 0.8 ps
     - 0.05 LSB
     -
   * - single-shot jitter at full scale, 0.5 ps a cell
     - 4.0 ps
     - 0.26 LSB
     - 0.3 LSB
   * - DNL
     - 0.4 LSB
     - 0.4 LSB
     - 0.5 LSB (0.3 LSB stretch)
   * - end-point INL
     - 0.7 LSB
     - 0.7 LSB
     - 1 LSB

The random part of the full scale, 32 stages of 0.8 ps and the offsets of the first and last
arbiter at 1.2 ps, is 4.8 ps sigma, or 2.9% of full scale at three sigma. It is the margin that
a real part needs around the systematic figure, and the on-chip gain calibration of the
converter that uses anktick removes what remains of both.

Characteristics
---------------

Figures at the four corners of the specification: typical (tt, 1.2 V, 27 C), slow_hot (ss,
1.08 V, 125 C), slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C), with the
kit's worst-case passives at the slow corners and best-case ones at the fast corner. "CI" marks
a figure from the last ``.ci/run`` on a clean clone, and "sim" one from a ``signoff sim`` run of
the same circuit outside CI. Both run the same decks with the same seeds.

.. list-table::
   :header-rows: 1
   :widths: 20 14 30 12 24

   * - parameter
     - limit
     - typical / slow_hot / slow_cold / fast_cold
     - view
     - run
   * - LSB, full scale / 32
     - 14.7 to 16.6 ps
     - 15.5 / none / none / 17.0 ps
     - schematic
     - array (CI)
   * - full scale
     - 470 to 530 ps
     - 497 / none, search at the supply / no operating point / 543 ps
     - schematic
     - array (CI)
   * - full scale, drawn core
     - 470 to 530 ps
     - 549.8 / none, search at the supply / no operating point / no operating point
     - extracted
     - array in the drawn core's configuration (CI)
   * - code error against the end-point line, 100 MS/s
     - 1 LSB
     - 0 / 0.48 / 0.56 / 0.48 LSB
     - schematic
     - convert (CI and sim)
   * - code error at 250 MS/s (stretch)
     - 1 LSB
     - 0 / 0.48 / 0.56 / 0.78 LSB
     - schematic
     - convert_fast (CI and sim)
   * - codes of the stops at 2.5, 6.5 ... 29.5 LSB
     -
     - 2 6 10 14 18 22 26 29 / 2 6 9 13 17 21 24 27 / 2 6 10 15 19 23 27 30 /
       2 6 9 13 17 21 24 27
     - schematic
     - convert (sim)
   * - lock from EN, whole circuit
     - 200 cycles
     - 65 / no lock / no lock / 69 cycles
     - schematic
     - convert (CI and sim)
   * - lock from EN, DLL alone
     - 200 cycles
     - 79 / no lock / no lock / 70 cycles
     - schematic
     - dll (CI)
   * - DNL, code density
     - 0.5 LSB (0.3 LSB stretch)
     - 0.616 / none / 0.631 / 0.533 LSB
     - model
     - model (CI)
   * - end-point INL, code density
     - 1 LSB
     - 0.638 / none / 0.745 / 0.526 LSB
     - model
     - model (CI)
   * - single-shot jitter at full scale, estimate
     - 0.3 LSB
     - 0.045 / none / 0.032 / 0.052 LSB
     - model
     - model (CI)
   * - mean transfer of the model against the drawn core
     - 0.3 LSB
     - 3.34 LSB
     - model against extracted
     - model (CI)
   * - per-stage LSB sigma, stage to stage, odd / even stages, 20 samples
     - 1.5 ps
     - 2.29 / none / 2.60 / 2.63 ps; 2.02 / none / 2.11 / 1.90 ps (17 samples at slow_cold)
     - schematic
     - stage (CI)
   * - arbiter offset sigma, odd / even, 20 samples
     - 2 ps
     - 2.06 / 2.10 / 1.91 / 1.81 ps; 1.81 / 2.66 / 2.81 / 1.22 ps
     - schematic
     - arbiter (CI)
   * - power at 100 MS/s with the DLL
     - 3 mW at typical
     - 6.72 / 6.76 / 7.33 / 7.63 mW
     - schematic
     - convert (CI at typical, sim)
   * - T valid before the DONE rise, stops 2.5 to 29.5 LSB
     - 0.35 ns (encoder timing)
     - 408 / 641 / 380 / 491 ps
     - schematic
     - convert (CI)
   * - T valid after the DONE rise, START and STOP held 3.95 ns
     - 1.7 ns (register_hold)
     - 1930 / 1718 / 1801 / 1963 ps
     - schematic
     - convert (CI)
   * - T valid after the DONE rise, START and STOP held 3 ns
     - 0.7 ns (encoder timing)
     - 930 / 718 / 801 / 964 ps
     - schematic
     - convert_fast (sim)

The slow corners do not lock, because the mirror bias's V-to-I runs in triode there and the replica's least delay stays
above one period (1.05 ns at slow_hot, dll). Their codes stay within 0.56 LSB only because the
replica rests within about 5% of a period. The model bench gives no figure at slow_hot, since the
array's replica cannot reach 1 ns there. Power is twice the limit, because the replica's 17 nodes switch at 1 GHz
and the bias copies whole cell fingers. Each open row stands in ``signoff/pending`` with its
reason.

The model's figures come from one mismatch sample of the 32-stage array and of 32 arbiters
(fixed seeds), simulated on schematic transistors at each corner by the model bench. At typical
that sample has odd and even stage LSBs of 16.97 and 15.59 ps with sigmas of 1.12 and 1.82 ps,
arbiter offset sigmas of 1.36 ps (odd) and 1.67 ps (even), and a full scale of 521 ps. Its
threshold step sigma of 0.19 LSB is over the 0.12 LSB of the budget, and the 1.4 ps step between
odd and even LSBs adds to it, so DNL misses its limit. The jitter is an estimate. ngspice has no
periodic noise analysis and its devices are silent in transient, so each line cell and each tap
buffer's input stage is held at its switching point, its output noise from ``.noise`` is
integrated from 1 kHz to 1 THz, and the result is divided by the slew rate of its edge at lock.
Flicker noise dominates that integral. The mutex's own decision noise is not included.

The drawn core is 3.3 LSB slower at its top threshold (543.8 ps against 491.7 ps) than the
model, whose stage delays come from schematics with 2 fF of wire a node, against 9 to 18 fF on
the drawn nodes. The model follows the drawn core once the drawn leaves are simulated extracted
in every bench.

Area
----

.. list-table::
   :header-rows: 1

   * - block
     - size
     - area
     - source
   * - Vernier core (32 stages, 17 replica cells, end detect, clock buffer)
     - 1361.5 x 83.5 um
     - 0.114 mm2
     - bounding box of ``make layout``
   * - encoder, 468 cells
     -
     - 5975 um2 of cells, fillers excluded
     - flow bench (sim)

The mirror bias, charge pump, loop capacitor, PFD and DLL control are not drawn yet, so the
area of the whole IP is not given.

Plots
-----

The plots are made by ``make datasheet-plots`` (``anktick/plots.py``) from kept ``signoff sim``
run folders at typical, and each names its run and view in its title and caption.

.. figure:: plots/transfer_convert_typical.png

   Transfer of the eight stops at 100 MS/s and their code error against the end-point line
   (convert, typical, schematic).

.. figure:: plots/lock_convert_typical.png

   Replica delay per reference cycle from the rise of EN (convert, typical, schematic).

.. figure:: plots/linearity_model_typical.png

   DNL and end-point INL from the code density of about 70,000 uniformly random stops (model,
   typical, parameters from schematic block runs).

.. figure:: layout_core.png

   The drawn Vernier core (``make layout-png``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - port
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.2 V, 1.08 to 1.32 V
   * - ibias
     - input
     - 20 uA sunk by the IP
   * - clk
     - input
     - 1 GHz coarse-counter clock
   * - en
     - input
     - DLL enable, asynchronous, active high. EN is held low while VDD and IBIAS come up, and
       rises no sooner than 100 ns after both have reached their values. The loop then starts
       from its least delay and locks within the cycles given above.
   * - start
     - input
     - hit, rising edge, held high 3 to 6 ns
   * - stop
     - input
     - next counter edge, 0 to 500 ps after START, held high 3 to 6 ns
   * - t1 to t32
     - output
     - thermometer, T[k] high when START led at tap k
   * - done
     - output
     - rises when T is complete, falls after START and STOP fall

While EN is low, the park charges the loop capacitor from IBIAS and holds the replica at its
least delay. The park follows IBIAS as it comes up. With IBIAS from a plain current source (no
capacitor across it) and the supply and IBIAS ramped in 1 ns, the replica settles within 1% of
its parked delay 30.7 ns (fast_cold) to 37.9 ns (slow_hot) after the ramp ends, and the 100 ns
wait leaves more than twice that. With EN raised 100 ns after the ramp, the loop starts from
665 ps at typical and 448 ps at fast_cold and locks monotonically in 75 and 68 cycles. At the
slow corners it starts from its park too and does not lock, as the lock rows above. With EN
raised 15 ns after the ramp, it starts from a longer delay (1300 ps at typical, 723 ps at
fast_cold), its approach is not monotonic, and at typical the replica drops three reference
edges after the release. All of these come from the dll_park bench on schematic transistors
(sim).

.. list-table::
   :header-rows: 1

   * - figure
     - typical / slow_hot / slow_cold / fast_cold
     - run
   * - parked replica delay
     - 664 / 1038 / 1013 / 446 ps
     - dll_park, EN low, schematic (sim)
   * - replica within 1% of its park, after the ramp ends
     - 34.8 / 37.9 / 36.9 / 30.7 ns
     - dll_park, EN low, schematic (sim)
   * - lock with EN 100 ns after the ramp
     - 75 cycles, monotonic / no lock from 1039 ps / no lock from 1013 ps / 68 cycles,
       monotonic
     - dll_park, schematic (sim)
   * - lock with EN 15 ns after the ramp
     - 31 cycles, not monotonic, 3 slips / not run / not run / 33 cycles, not monotonic
     - dll_park, schematic (sim)

Encoder
-------

The encoder (``rtl/encoder.sv``) registers T[32:1] on the rising edge of DONE, replaces each bit
by the majority of itself and its two neighbours (a one below T[1] and a zero above T[32]), and
counts the ones into {OVER, CODE[4:0]}, so code 32 reads OVER high. The input register is the
only register, so CODE and OVER settle after the DONE edge that captured T, 5.21 ns after it at
the slow corner and 2.05 ns at the fast one, and hold until the next DONE edge. RST_N clears the
register asynchronously.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - port
     - direction
     - description
   * - done
     - input
     - clock, T is captured on its rising edge
   * - rst_n
     - input
     - asynchronous reset, active low, released while no hit arrives
   * - t[32:1]
     - input
     - thermometer from the arbiters
   * - code[4:0]
     - output
     - ones after the bubble filter, modulo 32
   * - over
     - output
     - high for a count of 32

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - value
     - run
   * - failing vectors of 5000 from the model (195 with bubbles)
     - 0
     - 0
     - encoder, Icarus (sim)
   * - unknown outputs after reset
     - 0
     - 0
     - encoder, Icarus (sim)
   * - worst setup slack at 100 MHz, slow / fast, 5% derate
     - 0 ns
     - 0.416 / 0.380 ns
     - flow, routed (sim)
   * - worst hold slack, slow / fast, 5% derate
     - 0 ns
     - 0.426 / 0.504 ns
     - flow, routed (sim)
   * - router and antenna violations
     - 0
     - 0
     - flow, routed (sim)

T is timed as valid from 0.35 ns before to 0.7 ns after the DONE rise at the encoder's ports,
and the clock tree's insertion delay to the input register is counted against it. The hold is
the least that the convert benches measured, with START and STOP held 3 ns, the shortest that
the ports allow (718 ps at slow_hot, convert_fast, schematic). T[k] falls when the line reset reaches tap k,
so longer pulses hold T longer. The setup holds for stops up to 29.5 LSB. A stop nearer full
scale leaves the last arbiter near balance, and its last bit resolves later than 0.35 ns before
the rise. The routed encoder needs T only from 0.066 ns after to 0.274 ns after the DONE rise at
the slow corner (flow, routed, sim).
