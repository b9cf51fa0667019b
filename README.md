# anktick

anktick is a 5-bit Vernier fine time-to-digital converter on IHP SG13G2 (sg13_lv MOS, 1.2 V). It measures the time from a hit (START) to the next edge of a 1 GHz double-data-rate coarse counter (STOP) in 32 codes of 15.625 ps, for the coarse-fine time-mode ADCs that interpolate one half period of that counter. A delay-locked loop sets the slow line's current from the clock period, and a mirror bias gives the fast line 13/14 of it. The fast/slow delay ratio q comes from a dummy load on every slow node together with that current ratio, so that q, and with it the LSB, holds over process, supply and temperature. The block delivers a raw thermometer (T[32:1]) and the DONE strobe that registers it. The Vernier core is drawn (`layout/`), and the thermometer-to-binary encoder is SystemVerilog (`rtl/`), while the error model is not built yet.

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
| full_scale | 470 to 530 ps | 497 typical, 501 slow_hot, 543 fast_cold; no operating point at slow_cold (CI) | schematic | array, every corner | pending |
| full_scale (drawn core) | 470 to 530 ps | 550 typical, 612 slow_hot; slow_cold not finished in 40 minutes, fast_cold voided by an ngspice error after printing 615 (CI) | extracted | array in `signoff/vernier_array.toml`, every corner | pending |
| lsb_sigma | at most 1.5 ps, 20 samples | 2.89 typical, 2.16 slow_hot (14 samples gave a figure), 2.03 slow_cold, 3.47 fast_cold (CI) | schematic | stage, every corner | pending |
| arbiter_offset_sigma | at most 2 ps, 20 samples | 2.06 typical, 2.10 slow_hot, 1.91 slow_cold, 1.81 fast_cold | schematic | arbiter, every corner | pending |
| dll_lock | at most 200 cycles | 79 typical, 70 fast_cold; no lock at slow_hot, slow_cold | schematic | dll, every corner | pending |
| dll_monotonic | 1 | 1 typical, fast_cold; 0 slow_hot, slow_cold | schematic | dll, every corner | pending |
| dll_cycle_slip | 0 | 0 typical, fast_cold; 1 slow_hot, 174 slow_cold | schematic | dll, every corner | pending |
| dnl, dnl_stretch, inl, jitter | 0.5 (0.3) LSB, 1 LSB, 0.3 LSB | not built | model | model | pending |
| model_agreement | at most 0.3 LSB | not built | model against extracted | model, typical | pending |
| encoder_bench, encoder_reset | 0 failures, 0 unknowns | 0 failures in 5000 vectors, 0 unknowns | RTL in Icarus | encoder | met |
| encoder_setup_slack, encoder_hold_slack, encoder_route | at least 0 ns, 0 violations | setup 0.080 ns, hold 0.504 ns (both at fast), 0 violations | routed, nominal extraction | flow | met |

Project rows hold the even stages to the same limits as the odd ones: `lsb_sigma_even` reads 1.83, 2.24, 1.96 and 1.58 ps at typical, slow_hot, slow_cold and fast_cold (CI), and `arbiter_offset_sigma_even` 1.81, 2.66, 2.81 and 1.22 ps at typical, slow_hot, slow_cold and fast_cold.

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
| en | input | DLL enable, asynchronous, active high |
| start | input | hit, rising edge, held high 3 to 6 ns |
| stop | input | next counter edge, 0 to 500 ps after START, held high 3 to 6 ns |
| t1 to t32 | output | thermometer, T[k] high when START led at tap k |
| done | output | rises when T is complete, falls after START and STOP fall |

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 or newer, GNU make, and `signoff`, the sign-off tool of this workplace, which runs every bench at every corner and judges each figure against the specification. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

On a fresh clone:

    make          # builds the Python environment and runs the whole circuit at the typical corner, printing its codes
    make test     # pytest, then signoff run on every configuration in signoff/

`make tables` regenerates the gm/ID and delay tables in `tables/` (about 2 minutes on three cores). `make layout` draws the Vernier core into `build/gds/` from the schematics (`layout/anktick_layout.py`, with gdstk), `make drc` runs the kit's KLayout deck on one thread on every leaf, tile and the core, and `make layout-png` plots `doc/layout_stage.png` and `doc/layout_core.png`. `make crossings` runs the dll bench beyond the specification's corners, the relock after EN is pulsed low for 3 and 30 ns, the loop with the pump's up or down current 5% strong, and the array over ten seeded mismatch runs (`signoff/crossings/crossings.toml`), outside CI. `.ci/run` installs what CI needs and calls `make test`, which draws the core before signoff runs. `make encoder` runs the encoder's benches into `build/encoder/`, and `make flow` takes it through the stock OpenROAD flow in `build/flow/` on two cores.

`signoff/anktick.toml` holds every locked row on the schematic, and `signoff/vernier_array.toml` judges the drawn core (DRC, LVS, extraction and the full scale of the extracted array) with its planted layout slip.

| bench | deck | what it runs |
|---|---|---|
| convert | `benches/convert.sp` | whole circuit from a supply ramp with EN low: lock, eight stops at 100 MS/s with codes registered on DONE, two stops past full scale |
| convert_fast | `benches/convert_fast.sp` | the same start, then eight stops at 250 MS/s |
| dll | `benches/dll.sp` | replica, loop and bias with the lines' cells as bus load, 240 cycles from EN, then the lag from VCTRL to every bias bus |
| dll_enable_pulse | `benches/dll_enable_pulse.sp` | the same circuit locked, EN low from 140 ns for `en_low` (3 or 30 ns), relock (crossing) |
| dll_pump_skew | `benches/dll_pump_skew.sp` | the same circuit with a copy of the pump whose up current exceeds its down current by `pump_skew` (5% either way, crossing) |
| array | `benches/array.sp` | the array with the replica locked by a VCTRL search, full scale with the replica within 5 ps of 1 ns |
| stage | `benches/stage.sp` | a replica-locked bias search, a start stage and two stages of each parity, stage-to-stage LSB sigma of each parity with the replica within 5 ps of 1 ns |
| arbiter | `benches/arbiter.sp` | odd and even arbiters driven by delay cells, offset search |
| ratio | `benches/ratio.sp` | two short chains of the line cells on ideal references at the slow line's lock current, q and the current to spare at the clamp |

A bias search that ends at either of its bounds gives no figure, because the lock then lies outside its range, and signoff counts the missing figure as a failure. The stage bench takes each parity's figure as the difference of the LSBs of its two stages divided by the square root of 2, so that the bias copies, which all stages share, leave only the stage-to-stage part. An LSB is the growth of the skew between a stage's arbiter inputs over that of the stage before.

The dll benches share `benches/dll_loop.sp` and add their own enable source and pump. The convert and dll benches write waveforms that `anktick/figures.py` reads, and the lock and code figures are computed by `anktick/measure.py` (tests in `tests/test_measure.py` and `tests/test_figures.py`).

## Run times

Wall time of one run on one thread, from `signoff sim` runs outside CI while six to ten other runs shared the eight cores. Sampled benches give the time of one sample.

| bench | typical | slow_hot | slow_cold | fast_cold | plan's budget |
|---|---|---|---|---|---|
| convert (whole circuit, 185 ns) | 26 min | | | | 12 min |
| convert_fast (whole circuit, 129 ns) | 18 min | | | 19 min | 10 min |
| dll (200 ns) | 3.5 min | 4 min | 4 min | 4 min | 4 min |
| array, schematic | 10 min | 9 min, the search alone (it ends at the supply) | | 10 min | 4 min |
| array, extracted core | 17 min; 35 min (CI) | 35 min (CI) | | | 4 min |
| stage, one sample (five stages) | 41 to 44 s | 29 to 40 s, the search alone (it ends at the supply) | 41 s | 43 s | 15 s |
| arbiter, one sample | 10 s | 12 s | | | 9 s |

Both convert benches share `benches/whole_circuit.sp` and run with KLU and a forced 5 ps step. Error control with a 20 ps maximum step halved the CPU time but moved the line arrivals at tap 32 and DONE by 2 to 8 ps, so the step stays (design notes). The whole circuit costs about 10 CPU s a simulated ns at that step, so 12 minutes cover about 70 ns, less than the release and the lock. One whole `.ci/run` on a clean clone took 58 minutes (3506 s) on eight cores, with `signoff/anktick.toml` on six cores and `signoff/vernier_array.toml` beside it on two; the extracted array's slow_cold run reached its 40-minute time-out there. The convert times above are CPU times of `signoff sim` runs on a shared machine. `.ci/run` prints `CI time` when it passes.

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
| T valid before the DONE edge | 0.05 ns, until the convert bench's measured figure replaces it |
| T valid after the DONE edge | 2.5 ns, likewise |
| CODE, OVER | output delay 2.0 ns max and 0 ns min against DONE, 10 fF load |
| RST_N | at most 5 ns to every register, no removal check |
| derate | 5% early and late on cells and nets |
| inputs | driven by sg13g2_buf_4 |

T and DONE leave the core together, so T's window counts from DONE at the encoder's port, and the clock tree's insertion delay (0.36 ns at slow) is timed against it. The window that the routed design needs is the given window less the slack of the paths from T.

| figure (flow, routed) | slow | fast |
|---|---|---|
| worst setup slack | 0.116 ns | 0.080 ns |
| worst hold slack | 1.234 ns | 0.504 ns |
| T needed valid before the DONE edge | -0.066 ns | -0.030 ns |
| T needed valid after the DONE edge | 0.274 ns | 0.111 ns |
| CODE and OVER settle after DONE | 5.21 ns | 2.05 ns |

A negative figure before the edge means that T may still settle that long after DONE rises. The routed encoder has 468 cells in 5975 um2 (fillers excluded) and no router or antenna violation. Two runs took 90 and 108 s of wall time and 116 and 141 CPU s on two cores. Both corners read the same nominal extraction, and the 5% net derate is the only RC margin.
