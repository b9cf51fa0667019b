# anktick

anktick is a 5-bit Vernier fine time-to-digital converter on IHP SG13G2 (sg13_lv MOS, 1.2 V). It measures the time from a hit (START) to the next edge of a 1 GHz double-data-rate coarse counter (STOP) in 32 codes of 15.625 ps, for the coarse-fine time-mode ADCs that interpolate one half period of that counter. A delay-locked loop sets the slow line's current from the clock period, and a mirror bias gives the fast line 13/14 of it. The fast/slow delay ratio q comes from a dummy load on every slow node together with that current ratio, so that q, and with it the LSB, holds over process, supply and temperature. The block delivers a raw thermometer (T[32:1]) and the DONE strobe that registers it. The Vernier core is drawn (`layout/`), and the thermometer-to-binary encoder is SystemVerilog (`rtl/`).

```
          IBIAS            CLK (1 GHz)               EN
            |                   |                     |
      +-----v------+   +--------v-------------------+ |
      | mirror     |   | input cell -> 16 replica   | |
      | bias, Icp  |   | node 0          node 16    | |
      | and clamp  |   |   |               |        | |
      +-----+------+   |  tap buffer    tap buffer  | |
            |          |   +--> PFD <------+        |<+ synchroniser
            |          +--------|-------------------+
            +------> charge pump -> VCTRL (cap_cmim)
                                     |
                               mirror bias: replica bus, slow line bus,
                                            fast line bus = slow x 13/14
 START -> input buffer -> slow line s1 .. s32 -> end detect --+
 STOP  -> input buffer -> fast line f1 .. f32 -> end detect --+-> DONE
          arbiter k compares tap k of both lines -> T[k]
 T[32:1] registered on DONE -> encoder -> CODE[4:0], OVER
```

## Results

Every row of the specification with its figure, from `signoff sim` runs of the circuit as it stands (outside CI, one bench at one corner) and from CI where named. Schematic figures are transistors with junction areas and estimated wire loads; extracted figures come from the drawn core. A row that is not met stands in `signoff/pending` with its reason.

| row | limit | figure | view | run | status |
|---|---|---|---|---|---|
| conversion_typical | at most 1 LSB | 0 LSB (codes 2 6 10 14 18 22 26 29) | schematic | convert, typical | met |
| conversion | at most 1 LSB, every corner | 0 typical, 0.48 slow_hot, 0.56 slow_cold, 0.48 fast_cold (CI) | schematic | convert, every corner | met |
| conversion_lock | at most 200 cycles | 65 typical, 69 fast_cold; no lock at slow_hot and slow_cold (CI) | schematic | convert, every corner | pending |
| power | at most 3 mW, typical | 6.72 mW | schematic | convert, typical | pending |
| conversion_250msps (stretch) | at most 1 LSB | 0 typical (codes 2 6 10 14 18 22 26 29, lock in 65 cycles), 0.48 slow_hot, 0.56 slow_cold, 0.78 fast_cold (CI) | schematic | convert_fast, every corner | printed |
| full_scale | 470 to 530 ps | 497 typical, 543 fast_cold (CI); no figure at slow_hot, where the search ends at the supply (replica 1015 ps), nor at slow_cold, where the operating point fails (CI) | schematic | array, every corner | pending |
| full_scale (drawn core) | 470 to 530 ps | 549.8 typical; no figure at slow_hot (search at the supply, replica 1089 ps), nor at slow_cold and fast_cold, where the operating point fails (CI) | extracted | array in `signoff/vernier_array.toml`, every corner | pending |
| lsb_sigma | at most 1.5 ps, 20 samples | stage to stage: 2.29 typical, 2.60 slow_cold (17 samples), 2.63 fast_cold; 1 of 20 samples at slow_hot, where the search ends at the supply (CI) | schematic | stage, every corner | pending |
| arbiter_offset_sigma | at most 2 ps, 20 samples | 2.06 typical, 2.10 slow_hot, 1.91 slow_cold, 1.81 fast_cold | schematic | arbiter, every corner | pending |
| dll_lock | at most 200 cycles | 79 typical, 70 fast_cold; no lock at slow_hot, slow_cold | schematic | dll, every corner | pending |
| dll_monotonic | 1 | 1 typical, fast_cold; 0 slow_hot, slow_cold | schematic | dll, every corner | pending |
| dll_cycle_slip | 0 | 0 typical, fast_cold; 1 slow_hot, 174 slow_cold | schematic | dll, every corner | pending |
| dnl | at most 0.5 LSB | 0.616 typical, 0.533 fast_cold, 0.631 slow_cold (CI); no figure at slow_hot | model | model, every corner | pending |
| dnl_stretch | at most 0.3 LSB | as dnl | model | model, every corner | printed |
| inl | at most 1 LSB | 0.638 typical, 0.526 fast_cold, 0.745 slow_cold (CI); no figure at slow_hot | model | model, every corner | pending |
| jitter | at most 0.3 LSB | 0.045 typical, 0.052 fast_cold, 0.032 slow_cold (estimate from .noise, CI); no figure at slow_hot | model | model, every corner | pending |
| model_agreement | at most 0.3 LSB | 3.34 LSB (CI) | model against extracted | model, typical | pending |
| encoder_bench, encoder_reset | 0 failures, 0 unknowns | 0 failures in 5000 vectors, 0 unknowns | RTL in Icarus | encoder | met |
| encoder_setup_slack, encoder_hold_slack, encoder_route | at least 0 ns, 0 violations | setup 0.380 ns (fast), hold 0.426 ns (slow), 0 violations, with T valid from 0.35 ns before to 0.7 ns after the DONE rise | routed, nominal extraction | flow | met |

T is valid from 0.35 ns before the DONE rise that registers it, for stops from 2.5 to 29.5 LSB at every corner (convert, 379.7 ps at slow_cold, schematic). A stop nearer full scale leaves the last arbiter near balance, so its last bit resolves later than that. How long T stays valid after the rise follows the width of START and STOP, because T[k] falls when the line reset reaches tap k. With both held 3.95 ns it is 1.7 ns (convert, 1717.9 ps at slow_hot), and with both held 3 ns, the shortest that the ports allow, it is 0.7 ns (convert_fast, 717.9 ps at slow_hot). The encoder's flow times T from 0.35 ns before to 0.7 ns after the DONE rise (`flow/encoder.sdc`), and the project rows `register_setup` and `register_hold` hold the convert bench to 0.35 ns and 1.7 ns at every corner. Setup is least at the 29.5 LSB stop, whose last bit rises latest, and hold at the first stops, whose T[1] falls first after START. The tables give the least over the eight conversions of each bench at each corner, convert first (schematic, `signoff sim` runs outside CI).

| corner | t_setup_ps | t_hold_ps | codes |
|---|---|---|---|
| typical | 408.3 | 1930.0 | 2 6 10 14 18 22 26 29 |
| slow_hot | 640.8 | 1717.9 | 2 6 9 13 17 21 24 27 |
| slow_cold | 379.7 | 1800.7 | 2 6 10 15 19 23 27 30 |
| fast_cold | 490.8 | 1962.5 | 2 6 9 13 17 21 24 27 |

At 250 MS/s (convert_fast) the hold shrinks with the 3 ns pulses, and from the second conversion on the setup is set by T[32] falling at the end of a pulse that the previous conversion's reset left on the losing taps, not by the conversion's own last bit.

| corner | t_setup_ps | t_hold_ps | codes |
|---|---|---|---|
| typical | 412.0 | 930.0 | 2 6 10 14 18 22 26 29 |
| slow_hot | 639.0 | 717.9 | 2 6 9 13 17 21 24 27 |
| slow_cold | 389.4 | 800.8 | 2 6 10 15 19 23 27 30 |
| fast_cold | 496.7 | 963.6 | 2 6 9 13 17 21 25 27 |

While START and STOP fall, the fast line's reset edge overtakes the slow line's, so losing arbiters from tap 8 (fast_cold) to tap 18 (slow_cold) up, fewer at the later stops, see the slow input high alone and raise T[k] between 0.7 and 3.0 ns after START falls, for 70 to 450 ps at typical (convert, every corner). DONE registers T only on its rise, so the codes are unaffected, but T is not a clean output after START falls.

Project rows hold the even stages to the same limits as the odd ones: `lsb_sigma_even` reads 2.02, 2.11 and 1.90 ps stage to stage at typical, slow_cold and fast_cold (stage, CI), and `arbiter_offset_sigma_even` 1.81, 2.66, 2.81 and 1.22 ps at typical, slow_hot, slow_cold and fast_cold.

The slow corners (ss, 1.08 V) do not lock, although the codes there stay within 0.56 LSB (convert, schematic, CI) because the replica rests within about 5% of one period at the clamp. There the mirror's p reference takes 0.79 V of the supply at the clamp and leaves the V-to-I in triode, so the replica's least delay is 1.05 ns at slow_hot (dll, schematic, CI). A mirror with a quarter-density master brought it to 941 ps at slow_cold (dll, schematic, `signoff sim` on a branch), but the loop gain at ss is then 12 to 15 times smaller than at typical, because the cell's current-independent delay is about 84% of the slow-cell delay there, and no fixed loop gain locked ss within 200 cycles without overshooting at typical (design notes). The DLL alone draws 5.7 mW at typical, because the 17 replica nodes of about 80 fF switch at 1 GHz and the reference branches copy whole cell fingers. `doc/design_notes.rst` records the attempts.

## Blocks

| block | file | description |
|---|---|---|
| delay_cell_odd, delay_cell_even | `design/delay_cell_*.sp` | current-starved inverter sized for the hit edge of its node (falling at odd nodes, rising at even ones), starving devices as 4 um / 0.18 um fingers |
| line_load | `design/line_load.sp` | drains of two devices held off, the matched dummy on every slow node and replica node |
| tap_buffer_odd, tap_buffer_even | `design/tap_buffer_*.sp` | first stage on a line node, skewed against the edge that it passes, so that every tap rises on a hit |
| input_buffer | `design/input_buffer.sp` | two inverters for START, STOP and CLK |
| stage_pair_odd, stage_pair_even | `design/stage_pair_*.sp` | one slow cell with its dummy load and one fast cell |
| arbiter_odd, arbiter_even | `design/arbiter_*.sp` | two tap buffers, a cross-coupled NAND mutex and a metastability filter |
| vernier_stage_odd, vernier_stage_even | `design/vernier_stage_*.sp` | a stage pair with the arbiter of its parity |
| replica_stage_odd, replica_stage_even | `design/replica_stage_*.sp` | a slow cell loaded like a line node, whose tap feeds the PFD at nodes 0 and 16 |
| end_detect | `design/end_detect.sp` | the later of both line ends, two slow cells of wait, and the DONE driver |
| vernier_array | `design/vernier_array.sp` | 32 stages between a start and an end dummy pair, the clock path, 17 replica cells and end detect |
| pfd | `design/pfd.sp` | tri-state phase-frequency detector with a reset delay |
| dll_control | `design/dll_control.sp` | two-flop synchroniser clocked by the PFD's reference input, VCTRL park switch |
| flip_flop | `design/flip_flop.sp` | static flip-flop with asynchronous reset, also the encoder's input register in the benches |
| charge_pump | `design/charge_pump.sp` | cascoded 60 uA source and sink, mirrored 1:3 from IBIAS |
| loop_filter | `design/loop_filter.sp` | cap_cmim from VCTRL to VSS |
| mirror_bias | `design/mirror_bias.sp` | clamped V-to-I, park voltage, reference diodes of single cell fingers, separate bus drivers for the replica and both lines |
| anktick | `design/anktick.sp` | the whole circuit |

### Ports of anktick

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V, 1.08 to 1.32 V |
| ibias | input | 20 uA sunk by the IP |
| clk | input | 1 GHz coarse-counter clock |
| en | input | DLL enable, asynchronous, active high, low while VDD and IBIAS come up and raised no sooner than 100 ns after both have reached their values |
| start | input | hit, rising edge, held high 3 to 6 ns |
| stop | input | next counter edge, 0 to 500 ps after START, held high 3 to 6 ns |
| t1 to t32 | output | thermometer, T[k] high when START led at tap k |
| done | output | rises when T is complete, falls after START and STOP fall |

While EN is low, the park charges the loop capacitor from IBIAS and holds the replica at its least delay, and EN may rise once the park has settled. With IBIAS from a plain current source (no capacitor across it) and both supply and IBIAS ramped in 1 ns, the replica settles within 1% of its parked delay 30.7 ns (fast_cold) to 37.9 ns (slow_hot) after the ramp ends (dll_park, every corner, schematic, `signoff sim` outside CI). EN therefore rises no sooner than 100 ns after VDD and IBIAS have reached their values. The loop then starts from its least delay (665 ps at typical, 448 ps at fast_cold) and locks monotonically in 75 and 68 cycles (dll_park with EN at 100 ns, schematic). At the slow corners it starts from its park (1039 ps at slow_hot, 1013 ps at slow_cold) and does not lock, as dll_lock. When EN rises 15 ns after the ramp, the loop starts from a longer delay (1300 ps at typical, 723 ps at fast_cold), its approach is not monotonic, and at typical the replica drops three reference edges after the release (dll_park with EN at 15 ns, schematic). The project's other dll and convert benches put 0.5 pF across their IBIAS source, which couples the supply ramp into the bias and shortens the park, so their earlier EN does not carry over to a plain source.

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or newer, GNU make, and `signoff`, the sign-off tool of this workplace, which runs every bench at every corner and judges each figure against the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh clone:

    make          # builds the Python environment and runs the whole circuit at the typical corner, printing its codes
    make test     # pytest, then signoff run on every configuration in signoff/

`make tables` regenerates the gm/ID and delay tables in `tables/` (about 2 minutes on three cores). `make layout` draws the Vernier core into `build/gds/` from the schematics (`layout/anktick_layout.py`, with gdstk), `make drc` runs the kit's KLayout deck on one thread on every leaf, tile and the core, and `make layout-png` plots `doc/layout_stage.png` and `doc/layout_core.png`. `make crossings` runs the dll bench beyond the specification's corners, the relock after EN is pulsed low for 3 and 30 ns, the loop with the pump's up or down current 5% strong, and the array over ten seeded mismatch runs (`signoff/crossings/crossings.toml`), outside CI. `make park` runs the dll_park bench at the four corners with EN low and with EN raised 100 ns after the supply ramp, and at typical and fast_cold with EN raised 15 ns after it, outside CI. `make datasheet-plots` draws the transfer and the lock transient of each kept convert run under `build/sim/convert_*` (`signoff sim ... --out build/sim/convert_CORNER`), and DNL and INL from the `density.csv` of the model runs named in `MODEL_RUNS`, into `build/plots/` (`anktick/plots.py`); each plot names its bench, corner and view. `.ci/run` installs what CI needs and calls `make test`, which draws the core before signoff runs. `make encoder` runs the encoder's benches into `build/encoder/`, and `make flow` takes it through the stock OpenROAD flow in `build/flow/` on two cores.

`signoff/anktick.toml` holds every locked row on the schematic, and `signoff/vernier_array.toml` judges the drawn core (DRC, LVS, extraction and the full scale of the extracted array) with its planted layout slip.

| bench | deck | what it runs |
|---|---|---|
| convert | `benches/convert.sp` | whole circuit from a supply ramp with EN low: lock, eight stops at 100 MS/s with codes registered on DONE and the window of T around each DONE rise, two stops past full scale |
| convert_fast | `benches/convert_fast.sp` | the same start, then eight stops at 250 MS/s |
| dll | `benches/dll.sp` | replica, loop and bias with the lines' cells as bus load, 240 cycles from EN, then the lag from VCTRL to every bias bus |
| dll_enable_pulse | `benches/dll_enable_pulse.sp` | the same circuit locked, EN low from 140 ns for `en_low` (3 or 30 ns), relock (crossing) |
| dll_pump_skew | `benches/dll_pump_skew.sp` | the same circuit with a copy of the pump whose up current exceeds its down current by `pump_skew` (5% either way, crossing) |
| dll_park | `benches/dll_park.sp` | the same circuit with IBIAS from a plain source and EN low, the time at which the replica settles at its park, and the lock from an EN raised at `en_time` (outside CI) |
| array | `benches/array.sp` | the array with the replica locked by a VCTRL search, full scale with the replica within 5 ps of 1 ns |
| stage | `benches/stage.sp` | a replica-locked bias search, a start stage and two stages of each parity, stage-to-stage LSB sigma of each parity with the replica within 5 ps of 1 ns |
| arbiter | `benches/arbiter.sp` | odd and even arbiters driven by delay cells, offset search |
| ratio | `benches/ratio.sp` | two short chains of the line cells on ideal references at the slow line's lock current, q and the current to spare at the clamp |
| model | `anktick/model_bench.py` with the decks in `benches/model/` | its own block runs at the corner, then the error model's code density: DNL, end-point INL, jitter, and at typical the mean transfer against the extracted core |

A bias search that ends at either of its bounds gives no figure, because the lock then lies outside its range, and signoff counts the missing figure as a failure. The stage bench takes each parity's figure as the difference of the LSBs of its two stages divided by the square root of 2, so that the bias copies, which all stages share, leave only the stage-to-stage part. An LSB is the growth of the skew between a stage's arbiter inputs over that of the stage before.

The dll benches share `benches/dll_loop.sp` and add their own IBIAS source, enable source and pump. The dll_park bench pairs its replica edges from the end of the run backwards (`measure.delays_before`), because its delays pass one period while the park settles. The convert and dll benches write waveforms that `anktick/figures.py` reads, and the lock and code figures are computed by `anktick/measure.py` (tests in `tests/test_measure.py` and `tests/test_figures.py`). The convert benches also record START, DONE and T[1..32] (`convert_thermometer.txt`), from which `t_setup_ps` is the least time, over their eight conversions, from the last transition of any T[k] to the DONE rise that registers it, and `t_hold_ps` the least time from that rise to the next transition of any T[k], both at mid-rail. A conversion without one DONE rise, or with a bit away from both rails when DONE rises, fails the bench.

The model bench is one command that takes every parameter of the model from ngspice runs that it makes itself at the corner, through the header and cells that signoff supplies. A bisection of VCTRL on the array's clock path and replica (`benches/model/replica.sp`) finds the lock. One mismatch run of the whole array (fixed seed) then gives 32 stage LSBs from the mid-rail arrivals at the line nodes, with a second run at a secant step of VCTRL so that the arrivals are interpolated to a replica of exactly 1 ns. One mismatch deck of 16 odd and 16 even arbiters, each driven by delay cells on the line buses, gives 32 offsets referred to the same nodes, all bisected in one loop, with the decision read 0.2 ns after the latest arrival. A bisection that ends on the last step of its bracket fails the bench. The model places threshold k at the sum of the first k stage LSBs plus the offset of arbiter k, adds the jitter of both lines' cells as a random walk and the arbiter's own, and counts the codes of about 70,000 uniformly random stops (2000 hits a code on average), from which it reports the worst DNL of codes 1 to 31 and the worst end-point INL. At typical it also runs the array without mismatch, locked the same way, and the drawn core extracted by Magic (`make extracted`). The drawn replica runs about 80 ps slow at the schematic lock, so a short run that stops after the replica's second edge reads it first, and the one whole run at the secant step is moved to a replica of 1 ns along the arrivals' sensitivity that the two mismatch runs measured. It then reports the largest distance between the model's mean transfer (mean LSB and offset of each parity) and the extracted transfer. It writes `code_density.csv`, `thresholds.csv` and, at typical, `transfer.csv` into its run folder. The measurements are in `anktick/model.py` and `anktick/linearity.py` (tests in `tests/test_model.py`).

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so each line cell and each tap buffer's input stage is held at its switching point (input set where the output rests at mid-rail, buses at lock), its output noise from `.noise` is integrated from 1 kHz to 1 THz, and the result is divided by the slew rate of the same node's edge at lock in a transient. The mutex's own decision noise is not included.

## Run times

CPU time of one run on one thread, from `signoff sim` runs outside CI while six to ten other runs shared the eight cores. Sampled benches give the time of one sample.

| bench | typical | slow_hot | slow_cold | fast_cold | plan's budget |
|---|---|---|---|---|---|
| convert (whole circuit, 185 ns) | 33 min | 31 min | 32 min | 35 min | 12 min |
| convert_fast (whole circuit, 129 ns) | 23 min | 21 min | 21 min | 24 min | 10 min |
| dll (200 ns) | 3.5 min | 4 min | 4 min | 4 min | 4 min |
| array, schematic | 10 min | 9 min, the search alone (it ends at the supply) | | 10 min | 4 min |
| array, extracted core | 17 min; 35 min (CI) | 35 min (CI) | | | 4 min |
| stage, one sample (five stages) | 41 to 44 s | 29 to 40 s, the search alone (it ends at the supply) | 41 s | 43 s | 15 s |
| arbiter, one sample | 10 s | 12 s | | | 9 s |
| model (its own block runs and the code density) | 7.5 min; 6.6 min (CI) | 0.5 min, no figure | 4.0 min | 3.9 min | 8 min |
| encoder (Icarus) | 2 s, no corners | | | | |
| flow (stock OpenROAD flow, two cores) | 116 CPU s, 90 s wall, no corners | | | | |

The model bench's 7.5 minutes at typical are its two mismatch runs and one nominal run of the schematic array (1.7 min), the probe and one whole run of the extracted core (3.1 min), the 32 arbiters (1.8 min), the bias search and the noise runs.

Both convert benches share `benches/whole_circuit.sp` and run with KLU and a forced 5 ps step. Error control with a 20 ps maximum step halved the CPU time but moved the line arrivals at tap 32 and DONE by 2 to 8 ps, so the step stays (design notes). The whole circuit costs about 10 CPU s a simulated ns at that step, so 12 minutes cover about 70 ns, less than the release and the lock. One whole `.ci/run` on a clean clone took 63 minutes (3751 s) on eight cores, with `signoff/anktick.toml` on six cores (3135 s of benches and 571 s of planted faults) and `signoff/vernier_array.toml` beside it on two (2781 s for the extracted array at four corners). In that run the model bench took 428 CPU s at typical, 220 s at slow_cold and 255 s at fast_cold. The convert times above are CPU times of `signoff sim` runs on a shared machine. `.ci/run` prints `CI time` when it passes.

## Encoder

The encoder (`rtl/encoder.sv`) registers T[32:1] on the rising edge of DONE, replaces each bit by the majority of itself and its two neighbours, with a one below T[1] and a zero above T[32], and counts the ones. {OVER, CODE} is that count, so a full thermometer reads OVER high and CODE 0. The input register is the only register. CODE and OVER follow the DONE edge that captured T through logic and hold until the next DONE edge, so each conversion's code comes out after its own DONE edge, 5.2 ns after it at the slow corner and 2.1 ns at the fast one (flow). A second register on DONE would hold each code until the next hit, because DONE rises once a hit. RST_N clears the input register asynchronously, and the outputs then read 0 until the first DONE edge.

| port | direction | description |
|---|---|---|
| done | input | clock, T is captured on its rising edge |
| rst_n | input | asynchronous reset, active low, released while no hit arrives |
| t[32:1] | input | thermometer from the arbiters |
| code[4:0] | output | number of ones after the bubble filter, modulo 32 |
| over | output | high for a count of 32 |

The `encoder` bench (`anktick/encoder_bench.py`) writes 5000 vectors with the model's `write_vectors` (seed 4, 195 of them with bubbles) and runs two Icarus testbenches. `benches/encoder_tb.sv` applies each vector before a DONE edge, changes T right after the edge, and compares CODE and OVER with the model. `benches/encoder_reset_tb.sv` counts every output bit that is x or z, in reset with T unknown and DONE toggling, after the release before any DONE edge, after DONE edges, and through a reset asserted while DONE is high. It also compares the values with those expected. The bench stops with an error when a tool is missing, a source does not compile, a vector line does not parse or fewer vectors were checked than written. Its planted fault, `tests/cases/bubble_filter_off_by_one.patch`, shifts the majority window up by one bit and gives 4601 failing vectors.

The `flow` bench (`anktick/flow_bench.py`) calls `flow/run.sh`, which copies the RTL, `flow/config.mk`, the SDC and the track scripts into the run folder and takes the encoder through the stock OpenROAD flow for ihp-sg13g2 on two cores, repairing at the slow and fast corners. `flow/report.tcl` then times the routed design with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, the flow's own extraction at both corners and the clock propagated, and fails if a driver lacks parasitics. Router violations are those left after detailed routing plus nets that break the antenna rule.

| constraint (`flow/encoder.sdc`) | value |
|---|---|
| DONE | 10 ns period, no uncertainty |
| T valid before the DONE edge | 0.35 ns (convert measured 379.7 ps at slow_cold on the schematic, its least) |
| T valid after the DONE edge | 0.7 ns (convert_fast measured 717.9 ps at slow_hot on the schematic with START and STOP held 3 ns, its least) |
| CODE, OVER | output delay 2.0 ns max and 0 ns min against DONE, 10 fF load |
| RST_N | at most 5 ns to every register, no removal check |
| derate | 5% early and late on cells and nets |
| inputs | driven by sg13g2_buf_4 |

T and DONE leave the core together, so T's window counts from DONE at the encoder's port, and the clock tree's insertion delay (0.36 ns at slow) is timed against it. The window that the routed design needs is the given window less the slack of the paths from T. The figures below come from the `flow` bench (`signoff sim`, outside CI) with the measured window.

| figure (flow, routed) | slow | fast |
|---|---|---|
| worst setup slack | 0.416 ns | 0.380 ns |
| worst hold slack | 0.426 ns | 0.504 ns |
| T needed valid before the DONE edge | -0.066 ns | -0.030 ns |
| T needed valid after the DONE edge | 0.274 ns | 0.111 ns |
| CODE and OVER settle after DONE | 5.21 ns | 2.05 ns |

A negative figure before the edge means that T may still settle that long after DONE rises. The routed encoder has 468 cells in 5975 um2 (fillers excluded) and no router or antenna violation. A run takes about 90 s of wall time and 116 CPU s on two cores. Both corners read the same nominal extraction, and the 5% net derate is the only RC margin.
