# anktick

anktick is a 5-bit Vernier fine time-to-digital converter on IHP SG13G2 (sg13_lv MOS, 1.2 V). It measures the time from a hit (START) to the next edge of a 1 GHz double-data-rate coarse counter (STOP) in 32 codes of 15.625 ps, for the coarse-fine time-mode ADCs that interpolate one half period of that counter. A delay-locked loop sets the slow line's current from the clock period, and a mirror bias gives the fast line a fixed multiple of it, so the LSB follows supply and temperature. The block delivers a raw thermometer (T[32:1]) and the DONE strobe that registers it. The thermometer-to-binary encoder, the layout and the error model are not built yet.

```
          IBIAS            CLK (1 GHz)               EN
            |                   |                     |
      +-----v------+   +--------v-------------------+ |
      | mirror     |   | lead cell -> 16 replica    | |
      | bias, Icp  |   | node 0          node 16    | |
      | and clamp  |   |   |               |        | |
      +-----+------+   |  tap buffer    tap buffer  | |
            |          |   +--> PFD <------+        |<+ synchroniser
            |          +--------|-------------------+
            +------> charge pump -> VCTRL (cap_cmim)
                                     |
                               mirror bias: slow bias (lines, replica)
                                            fast bias = slow x 1/r
 START -> input buffer -> slow line s1 .. s32 -> end detect --+
 STOP  -> input buffer -> fast line f1 .. f32 -> end detect --+-> DONE
          arbiter k compares tap k of both lines -> T[k]
 T[32:1] registered on DONE (encoder input register)
```

## Results

Every row of the specification, with the figure that `signoff run` measured in CI on the schematic (transistors with junction areas and estimated wire loads). A row that is not met stands in `signoff/pending` with its reason, and the run names the bench and corners.

| row | limit | figure | view | run | status |
|---|---|---|---|---|---|
| conversion_typical | at most 1 LSB | 0.48 LSB (codes 2 6 11 15 19 23 28 31) | schematic | convert, typical | met |
| conversion | at most 1 LSB, every corner | 0.48 typical; 32 at fast_cold (codes 2 to 24); 32 at slow_hot and slow_cold (no lock, codes 0 to 10) | schematic | convert, every corner | pending |
| conversion_lock | at most 200 cycles | 999 at every corner (the parked replica passes no edge until 7.4 ns after the release, and conversions move the locked delay) | schematic | convert, every corner | pending |
| power | at most 3 mW, typical | 2.31 mW | schematic | convert, typical | met |
| conversion_250msps (stretch) | at most 1 LSB | 0.48 typical (codes 2 6 11 15 19 23 28 31); 32 at the other corners | schematic | convert_fast, every corner | printed |
| full_scale | 470 to 530 ps | 479 typical, 179 slow_hot, 352 slow_cold, 627 fast_cold | schematic (extracted is required) | array, every corner | pending |
| lsb_sigma | at most 1.5 ps, 20 samples | 6.4 typical, 8.6 slow_hot, 10.7 slow_cold, 6.1 fast_cold | schematic (extracted is required) | stage, every corner | pending |
| arbiter_offset_sigma | at most 2 ps, 20 samples | 2.8 typical, 4.0 slow_hot, 4.5 slow_cold, 2.4 fast_cold | schematic (extracted is required) | arbiter, every corner | pending |
| dll_lock | at most 200 cycles | 90 typical, 68 fast_cold; no lock at slow_hot, slow_cold | schematic | dll, every corner | pending |
| dll_monotonic | 1 | 1 typical, fast_cold; 0 slow_hot, slow_cold | schematic | dll, every corner | pending |
| dll_cycle_slip | 0 | 0 typical, fast_cold; 1 slow_hot, slow_cold | schematic | dll, every corner | pending |
| dnl, dnl_stretch, inl, jitter | 0.5 (0.3) LSB, 1 LSB, 0.3 LSB | not built | model | model | pending |
| model_agreement | at most 0.3 LSB | not built | model against extracted | model, typical | pending |
| encoder_bench, encoder_reset | 0 failures, 0 unknowns | not built | logic | encoder | pending |
| encoder_setup_slack, encoder_hold_slack, encoder_route | at least 0 ns, 0 violations | not built | flow | flow | pending |

Project rows hold the even stages to the same limits as the odd ones (`lsb_sigma_even`, `arbiter_offset_sigma_even`).

The slow corners (ss, 1.08 V) cannot be met by this first circuit. A 0.3/0.6 um inverter driving its twin takes 44 ps there, and the stacked delay cell cannot reach 62.5 ps at any current, so the loop runs to its clamp and the lines run slow. The fitted tau_0 of the cell (the part of its delay that the current does not set) is 37 ps at typical against a design target of 1.9 ps, so the fixed current ratio cannot hold the full scale over corners. `doc/design_notes.rst` has the analysis.

## Blocks

| block | file | description |
|---|---|---|
| delay_cell | `design/delay_cell.sp` | current-starved inverter, the cell of both lines and the replica |
| tap_buffer_odd, tap_buffer_even | `design/tap_buffer_*.sp` | one or two inverters from a line node, so that every tap rises on a hit |
| input_buffer | `design/input_buffer.sp` | two inverters for START, STOP and CLK |
| stage_pair | `design/stage_pair.sp` | one slow and one fast cell |
| arbiter_odd, arbiter_even | `design/arbiter_*.sp` | two tap buffers, a cross-coupled NAND mutex and a metastability filter |
| vernier_stage_odd, vernier_stage_even | `design/vernier_stage_*.sp` | a stage pair with the arbiter of its parity |
| replica_stage | `design/replica_stage.sp` | a slow cell loaded like a line node |
| end_detect | `design/end_detect.sp` | the later of both line ends, two slow cells of wait, and the DONE driver |
| vernier_array | `design/vernier_array.sp` | 32 stages, the clock path, 17 replica cells and end detect |
| pfd | `design/pfd.sp` | tri-state phase-frequency detector with a reset delay |
| dll_control | `design/dll_control.sp` | two-flop synchroniser clocked by the PFD's reference input, VCTRL park switch |
| flip_flop | `design/flip_flop.sp` | static flip-flop with asynchronous reset, also the encoder's input register in the benches |
| charge_pump | `design/charge_pump.sp` | cascoded 60 uA source and sink, mirrored 1:3 from IBIAS |
| loop_filter | `design/loop_filter.sp` | cap_cmim from VCTRL to VSS |
| mirror_bias | `design/mirror_bias.sp` | clamped V-to-I, park voltage, slow and fast reference diodes |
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

`make tables` regenerates the gm/ID and delay tables in `tables/` (about 2 minutes on three cores). `.ci/run` installs what CI needs and calls `make test`.

| bench | deck | what it runs |
|---|---|---|
| convert | `benches/convert.sp` | whole circuit from a supply ramp with EN low: lock, eight stops at 100 MS/s with codes registered on DONE, two stops past full scale |
| convert_fast | `benches/convert_fast.sp` | the same start, then eight stops at 250 MS/s |
| dll | `benches/dll.sp` | replica, loop and bias with the lines' cells as bus load, 240 cycles from EN |
| array | `benches/array.sp` | the array with the replica locked by a VCTRL search, full scale |
| stage | `benches/stage.sp` | a replica-locked bias search and three stages, per-stage LSB of an odd and an even stage |
| arbiter | `benches/arbiter.sp` | odd and even arbiters driven by delay cells, offset search |

The convert and dll benches write waveforms that `anktick/figures.py` reads, and the lock and code figures are computed by `anktick/measure.py` (tests in `tests/test_measure.py` and `tests/test_figures.py`).

## Run times

CPU time of one run on one thread, from `signoff sim` runs outside CI while seven other runs shared the eight cores. Sampled benches give the time of one sample; a row of 20 samples costs 20 times as much.

| bench | typical | slow_hot | slow_cold | fast_cold | plan's budget |
|---|---|---|---|---|---|
| convert (whole circuit, 242 ns) | 33 min; 39 min (CI) | 37 min (CI) | 38 min (CI) | 41 min (CI) | 12 min |
| convert_fast (whole circuit, 174 ns) | 23 min; 28 min (CI) | 27 min (CI) | 24 min; 27 min (CI) | 29 min (CI) | 12 min |
| dll (240 cycles) | 8.2 min | 7.4 min | 7.7 min | 8.5 min | 4 min |
| array | 4.4 min | 4.3 min | 4.5 min | 4.7 min | 5 min |
| stage, one sample | 26 s | 28 s | 25 s | 24 s | 30 s |
| arbiter, one sample | 15 s | 16 s | 15 s | 15 s | 15 s |

The dll bench spends about half its time in the 66 idle line cells that load the bias buses. Both convert benches share `benches/whole_circuit.sp` and run with KLU and a 5 ps step, because coarser steps moved a code near its edge (design notes). One whole `.ci/run` on a clean clone took 61 minutes on eight cores, with the eight convert runs started together as the longest path (52 minutes for the rows, 8 for the planted fault). CI figures are wall times of runs that shared the eight cores. `.ci/run` prints `CI time` when it passes.
