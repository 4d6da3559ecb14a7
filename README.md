# pirouette-sar

A 10-bit, 2 MS/s fully differential SAR ADC on SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd
logic), product IP for the analog subsystem of a microcontroller platform. It is built to keep
56 dB SNDR beside a CPU core whose digital supply bounces. The capacitor array uses redundant
non-binary weights chosen by a search that maximises the worst-bit error tolerance under the
array's layout rules; the logic forms the output code as the sum of the weights.

Status: every transistor row of the whole converter has its bench. Every block is a first-cut
schematic, the logic runs as the kit's transistor cells, and the converter meets function,
dc_linearity, supply_bounce and power on the schematic. The stress row and the bootstrap's settled
error are missed, the drawn array, the model and the flow come next, and every row that they show
stands in `signoff/pending`.

## Block diagram

```
 vinp ─50Ω─► [bootstrap p] ──► topp ─┬─ [cdac p: R + 10 caps] ◄── 10× [dac_sw p] ◄─┐
                                     └──────────► [comparator] ──► [sar_logic] ────┤─► dout[10:0], valid
 vinn ─50Ω─► [bootstrap n] ──► topn ─┬─ [cdac n: R + 10 caps] ◄── 10× [dac_sw n] ◄─┘
                                     └──────────► (inn)
 vrefh 1.5 V, vrefl 0.3 V, vcm 0.9 V, each from the platform through 20 Ω
 vdda: bootstrap cores, comparator.  vddd: logic, bottom-plate drivers, bootstrap clock buffers.
```

Top-plate sampling with Vcm-based switching: while sampling every bottom plate sits at vcm; decision
d_k (k = 1 .. 10) then moves the k-th largest capacitor pair, the p side to vrefl and the n side to
vrefh when topp > topn, the other way otherwise; d11 moves nothing. One conversion is thirteen
clocks of 26 MHz: two sampling, eleven decisions.

| block | file | state |
|---|---|---|
| weights | tools/weights.py writes rtl/weights.svh and spice/weights.spice | built |
| cdac (one side) | xschem/cdac.sch, typed out by tools/cdac_netlist.py | built (schematic) |
| comparator | xschem/comparator.sch: StrongARM latch, set-reset keeper latch | built (schematic) |
| sar_logic | rtl/sar_logic.sv, synthesised to sky130_fd_sc_hd transistor cells | built |
| bootstrap (one a side) | xschem/bootstrap.sch: boost ramped behind the plate, turn-off referred to the boot capacitor's bottom node, clock buffers on vddd | built (schematic) |
| dac_sw (ten a side) | xschem/dac_sw.sch: three-way switch, break-before-make driver with held nodes, lvt pfet vcm switch | built (schematic) |
| sar_adc (top) | spice/sar_adc.spice, hand-written, with estimated wire loads | built |

The bottom-plate switches take a width parameter `scale`: 1 for b0 to b4, then 2, 4, 8, 16 and 32
for b5 to b9, about 8 units of C_u a unit of scale. The reference capacitor R is tied to vcm.
tools/codes.py reads the output codes of a whole-converter run from dout and rebuilds each one from
the comparator's decisions at the logic's capture edges; a code that disagrees, a missing signal or
a garbled record stops it with an error and no figure.

## Weights

`python3 tools/weights.py` (run by `make weights`) searches every weight set that keeps the array's
layout rules (non-decreasing integer weights; R = w0 = 1; the other row-interleaved LSBs even; the
lowest column MSB at most the LSB group's sum H, the next equal to H, the rest even multiples of H;
512 < W ≤ 544) and keeps the one with the largest worst-bit tolerance
k_i = (1 + Σ_{j<i} w_j − w_i) / sqrt(1 + Σ_{j<i} w_j²). Its answer (this run of the tool):

| w0 .. w9 | W | H (rows) | grid | k_min |
|---|---|---|---|---|
| 1 2 3 4 8 16 32 64 128 256 | 515 | 4 | 4 × 129 units | 0.0203 |

With ten capacitors and W ≤ 544 there is about one bit of redundancy to share, and the layout rules
leave every column MSB the same redundancy, the lowest column MSB's weight: 3 units (7 mV at one
step of 1.2 V / 515 = 2.33 mV differential). One step of dout is never coarser than the
specification's 2.344 mV.

## Results so far

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. No figure here comes from an extracted layout or from the model yet. Commands
run from the repository's root after `make`; `signoff sim` runs are named by the commit whose
sources they simulated. The bootstrap and the dac_sw driver were reworked for device stress in
b6def6b and 15832e2, and the whole-converter rows marked "before the rework" have not been rerun
on them here (CI reruns every row).

| row | limit (design) | figure | corner | source and run |
|---|---|---|---|---|
| function_tt, function | ≤ 2 LSB | 0.331 / 0.506 / 0.006 LSB | tt / ss_cold / ff_hot | schematic, whole converter with the logic as the kit's cells, `signoff sim signoff/sar.toml conversion --corner C`, CI at 29cd757 (before the rework) |
| function, reworked cells | ≤ 2 LSB | 0.494 LSB, codes 96, 583, 933 | tt | schematic, the same bench on the sources of 15832e2 |
| dc_linearity | ≤ 2 LSB | 0.429 / 0.371 / 0.314 LSB | tt / ss_cold / ff_hot | schematic with the array as drawn in the schematic (the row asks for the extracted array, not drawn yet), `signoff sim signoff/sar.toml dc_linearity --corner C` at 457a183 (before the rework); codes 44, 232, 420, 609, 797, 985 at ss_cold |
| supply_bounce | ≤ 1 LSB | 0 / 0.125 LSB | tt / ss_cold | schematic, `signoff sim ... supply_bounce` at 457a183 (tt) and 2510b7a (ss_cold, doc/runs.md), before the rework |
| power | ≤ 400 µW (300) | 80.5 µW: vdda 9.5, vddd 65.1, vrefh 7.4, vrefl −1.5, vcm 0.1 | tt | schematic, `signoff run` in CI at 3968a2f (with the rework; 70.5 µW before it, at 457a183) |
| stress (own row) | ≤ 1.98 V | 2.033 V, missed: the comparator's output inverters 2.059 V, the b9 dac_sw 2.031 V, the bootstrap 2.002 V, against 1.98 V plus the reference's 25.6 mV | ff_hot | schematic, `signoff sim signoff/sar.toml stress --corner ff_hot` on the sources of 15832e2 |
| bootstrap_ron (own row) | ≤ 100 Ω (70) | 57.6 Ω | ss_cold | schematic, `signoff sim signoff/sar.toml bootstrap --corner ss_cold` on the sources of 15832e2 |
| bootstrap_settle (own row) | ≤ 0.25 LSB | 0.334 / 0.455 / 0.648 LSB, missed | ss_cold / tt / ff_hot | schematic, the same bench at each corner: a linear gain of about 0.1 % in the held sample |
| bootstrap turn-off spread (record) | — | 42 / 40 / 47 ps over 0.3 to 1.5 V | ss_cold / tt / ff_hot | schematic, a scratch deck of the cell on its array (not a bench) |
| dac_settle (own row) | ≤ 0.5 LSB | 0.0180 LSB | ss_cold, vddd 1.57 V | schematic, `signoff sim signoff/sar.toml dac_settle --corner ss_cold` at b6def6b |
| dac_vcm (own row) | ≤ 0.5 mV | 7.3e-6 mV | ss_cold, vddd 1.57 V | schematic, the same run |
| comp_decision | ≤ 5 ns (3 ns) | 1.02 ns | ss_cold | schematic, `signoff sim signoff/sar.toml comp_decision --corner ss_cold` |
| comp_decision (record) | — | 0.72 ns / 0.56 ns | tt / ff_hot | schematic, the same with `--corner tt` / `ff_hot` |
| comp_held_node (own row) | ≥ 0 mV | 10 mV at every corner | all three | schematic, the decision bench: 10 mV less the most that any node of the cell stands above vdda at the end of a half-cycle |
| comparator node peak (record) | — | 2.095 V (dp, dn, for 53 ps) | ff_hot | schematic, the decision bench's node_peak_v |
| comp_noise | ≤ 0.8 mV rms (0.5) | 0.37 / 0.27 / 0.46 mV | tt / ss_cold / ff_hot | schematic, an estimate from .noise on the linearised integration phase, `signoff sim signoff/sar.toml comp_noise --corner C` |
| comp_offset, σ of 30 samples | ≤ 5 mV (3; stretch row 3) | 2.60 mV | tt | schematic mismatch, `signoff sim signoff/sar.toml comp_offset --corner tt` |
| comparator input capacitance | ≤ 50 fF | 36 fF (clkc high), 12 fF (reset) | ff_hot | schematic, an AC run at 10 MHz in a scratch deck (not a bench) |
| logic and clock power | ≤ 150 µW | 50.5 µW (37.4 µW at ss, −40 C, 1.62 V) | tt | the kit's transistor cells, `ngspice -b tests/cases/sar_logic_tt.sp` (and `_ss.sp`), at the earlier default tolerances |
| weights k_min | (maximised) | 0.0203 | — | tools/weights.py |
| array unit C_u | ≈ 9.2 fF at tt | 9.245 fF per unit, 2.367 pF on b9 | tt | schematic, tests/test_cdac.py (ngspice AC) |

The conversion codes show a gain of about 1.018 against the ideal line, the top-plate parasitic
of the switches, the comparator and the estimated routes; the best-fit line of dc_linearity takes
it out. The recorded runs outside CI (doc/runs.md) hold the forced-offset run at the slow, low-MIM
crossing, the half-width vcm switches (a miss), the stepped inputs near 0.605 V and each
whole-converter bench at half its time step.

Not met, or not built yet (every such row stands in `signoff/pending`): the stress row, the
bootstrap's settled error, the model's rows (sndr, model_match), the logic's bench and flow rows,
the drawn array, the model and the datasheet.

Three planted faults in signoff/sar.toml must each fail a row or a test: the comparator's input
pair at the default length (comp_offset), the vcm switches at a quarter of their width
(dac_settle, 18.3 LSB in a scratch run of the patched copy at ss_cold, before the driver rework)
and a reversed pair order in the logic (its Icarus test).

## Simulation cost

The logic synthesises to 190 cells (2,425 transistors; `make logic`, build/logic/sar_logic.stat).
The output code is the sum of the weights of the pairs stored at vrefl, so the logic holds no
accumulator. Every deck that carries it runs `.option klu trtol=1`, because at the default trtol
a flip-flop at ss, 85 C, 1.62 V took a late D (doc/failures.md). The logic's own test runs at five
crossings of the specification's ranges (tests/test_logic_tran.py); its runs start as soon as
pytest has collected them, beside the other tests.

One cycle of the whole converter, profiled with `rusage everything` on the conversion deck cut to
30 clock cycles at tt (scratch copies of the deck that `signoff sim` wrote, four other simulations
sharing the cores):

| logic | transistors in the converter | time a cycle | equations | accepted / rejected points | iterations a point | device load | factor | memory |
|---|---|---|---|---|---|---|---|---|
| 233 cells, with an accumulator | about 3,490 | 9.9 s | 18,754 | 5,592 / 1,241 | 5.1 | 71 % | 14 % | 2.23 GB |
| 190 cells (the design) | about 2,950 | 7.8 s | 15,716 | 5,474 / 1,180 | 5.0 | 71 % | 14 % | 1.89 GB |

Memory grows by about 0.63 MB a transistor, because each instance of the kit's transistors
carries its own copy of the kit's binned models; a run with 1,000 transistors and nothing else
holds 676 MB, one with 1,000 MIM units 28 MB. The logic is 82 % of the transistors, so it sets
both the time and the memory of a cycle.

| bench | simulations | clock cycles each | corners | time a cycle |
|---|---|---|---|---|
| supply_bounce | 2 side by side | 117.5 | 3 | |
| dc_linearity | 2 side by side | 52.3 | 3 | |
| conversion | 1 | 52.3 | 3 | 8.5 s at ss_cold |
| power | 1 | 79 | tt | 8.2 s (the deck cut to 65 cycles) |
| stress | 1 | 41 | ff_hot | 8.3 s |
| bootstrap_thd | 1 | 64 samples of the cells alone | 3 | 1.1 minutes a run at ss_cold |

The times a cycle were measured with four or five simulations sharing the 8 cores, on the
sources of db60d20 (conversion, power) and a4a05bc (stress). `make signoff` runs five jobs at a
time, at most ten whole-converter simulations of 1.9 GB.

## Set-up and use

On a fresh machine, from the repository's root:

    make test       # installs the Python packages, builds everything, runs the project's tests
    make signoff    # installs, builds, and runs `signoff run` on each configuration in signoff/

`.ci/run` runs both. The project needs these on the machine: ngspice 45, xschem, Yosys (with
read_slang), Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and the sign-off command
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed stands in `signoff/pending`.

Other targets: `make weights` (reruns the search and retypes the array), `make schematics`,
`make logic`, and `make -j4 runs` for the recorded runs outside CI (doc/runs.md).

## Files

xschem/ (leaf cells and xschemrc), spice/ (top level and the weights include), rtl/ (logic and the
weights include), benches/ (ngspice decks and the two benches run as simulations side by side),
tools/ (weights, array generator, measurements, stress checks), signoff/ (sar.toml, the locked
limits' copy, pending), runs/ (the recorded runs' configuration and patches), tests/ (cases/,
fixtures/, faults/), doc/ (failures.md, design_review.rst, runs.md).
