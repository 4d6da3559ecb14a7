# pirouette-sar

A 10-bit, 2 MS/s fully differential SAR ADC on SKY130 (sky130_fd_pr devices, sky130_fd_sc_hd
logic), product IP for the analog subsystem of a microcontroller platform. It is built to keep
56 dB SNDR beside a CPU core whose digital supply bounces. The capacitor array uses redundant
non-binary weights chosen by a search that maximises the worst-bit error tolerance under the
array's layout rules; the logic forms the output code as the sum of the weights.

Status: every transistor row of the whole converter has its bench and is met on the schematic at
every corner it names, with the logic as the kit's transistor cells, and each block meets its own
rows at six crossings of the specification's ranges beyond the three corners. The drawn array,
the model and the flow come next, and every row that they show stands in `signoff/pending`.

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
clocks of 26 MHz: two sampling, eleven decisions. Once d11 is captured, at the falling edge of
cycle 12, every pair returns to vcm and the top-plate reset switches hold both top plates at vcm
until the rising edge that starts the next sample, so that the sampling switches close onto plates
already at vcm and held there. In reset the top plates are held at vcm as well.

| block | file | state |
|---|---|---|
| weights | tools/weights.py writes rtl/weights.svh and spice/weights.spice | built |
| cdac (one side) | xschem/cdac.sch, typed out by tools/cdac_netlist.py | built (schematic) |
| comparator | xschem/comparator.sch: StrongARM latch with MIM-held latch nodes, set-reset keeper latch | built (schematic) |
| sar_logic | rtl/sar_logic.sv, synthesised to sky130_fd_sc_hd transistor cells; ports as the architecture's, with rtop (top-plate reset) after clkc | built |
| bootstrap (one a side) | xschem/bootstrap.sch: boost ramped behind the plate, turn-off referred to the boot capacitor's bottom node, feedthrough dummy, clock buffers on vddd | built (schematic) |
| dac_sw (ten a side) | xschem/dac_sw.sch: three-way switch, break-before-make driver, lvt pfet vcm switch whose gate is held by one wide inverter | built (schematic) |
| top_reset (one a side) | xschem/top_reset.sch: lvt pfet from the top plate to vcm with its gate driven to vss, and its driver | built (schematic) |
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

## Results

Every figure below comes from the schematic, with the logic as the kit's transistor cells. The
kit's cell netlists carry no junction areas and none of the wiring inside the cells, so the logic's
share of the power (vddd) reads low. No figure below comes from an extracted layout or from the
model yet. The run is `.ci/run` on a fresh clone with an empty HOME at e56c5db, which passed with
every unmet row in signoff/pending. The recorded runs outside CI are in doc/runs.md.

| row | limit (design) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, function (mid_err) | ≤ 2 LSB | 0.169 | 0.494 | 0.006 |
| conversion codes (−0.8, +0.13, +0.8 of full scale) | | 94, 583, 935 | 96, 583, 933 | 93, 583, 936 |
| dc_linearity (inl) | ≤ 2 LSB | 0.000 | 0.314 | 0.371 |
| dc_linearity codes (−0.9 … +0.9) | | 42, 231, 420, 609, 798, 987 | 43, 232, 420, 609, 797, 986 | 40, 230, 420, 609, 799, 989 |
| supply_bounce (shift of the mean) | ≤ 1 LSB | 0.125 | 0.125 | 0 |
| power | ≤ 400 µW (300) | 80.1 µW (logic cells without junction areas) | | |
| stress (own row), rails at 1.98 V | ≤ 1.98 V | | 1.9653 V | 1.9796 V |
| comp_decision | ≤ 5 ns (3) | | 2.43 ns | |
| comp_noise (estimate from .noise) | ≤ 0.8 mV rms (0.5) | 0.25 | 0.19 | 0.30 |
| comp_offset, σ of 30 samples (stretch 3 mV) | ≤ 5 mV (3) | 2.57 mV | | |
| comp_held_node (own row) | ≥ 0 mV | 9.96 | 9.96 | 9.96 |
| bootstrap_ron (own row), −40 C and 85 C | ≤ 100 Ω (70) | | 59.6 Ω, 84.2 Ω | |
| bootstrap_settle (own row) | ≤ 0.25 LSB | 0.021 | 0.057 | 0.051 |
| bootstrap_settle_slow_hot (own row), ss 85 C 1.62 V | ≤ 0.25 LSB | | 0.177 | |
| bootstrap_settle_rails (own row), vdda 1.62 V, vddd 1.98 V | ≤ 0.25 LSB | | 0.241 | 0.328, unmet |
| bootstrap_thd (own row) | ≤ −70 dBc | −88.4 | −86.9 | −88.4 |
| bootstrap_thd_slow_hot (own row), ss 85 C 1.62 V | ≤ −70 dBc | | −81.9 | |
| dac_settle (own row) | ≤ 0.5 LSB | | 0.0139 | |
| dac_vcm (own row) | ≤ 0.5 mV | | 7.4e-6 | |

The stress row judges each cell's devices against the kit's reference inverters on the lines
that drive that cell and on the clock, and prints each bottom plate's range; at slow −40 C the
worst cell is the bootstrap (1.9653 V), at ff_hot a dac_sw input device against its own pair
line (1.9796 V). The plates stay between 0.207 and 1.585 V (doc/runs.md). bootstrap_thd samples a
coherent sine at 31/64 of 2 MS/s (0.969 MHz), −1 dBFS, 64 held samples, harmonics 2 to 9
(tools/spectrum.py). bootstrap_settle_rails misses at fast 85 C with vddd above vdda, a gain of the
held sample of about 1.0006 that the best-fit line removes; after five recorded attempts it
stands in `signoff/pending` (doc/failures.md). The bootstrap's settled error at fast −40 C and
1.98 V, 0.336 LSB, is listed in doc/runs.md and is not a row.

Not met, or not built yet (every such row stands in `signoff/pending`): bootstrap_settle_rails,
the model's rows (sndr, model_match), the logic's bench and flow rows, the drawn array, the model
and the datasheet.

Three planted faults in signoff/sar.toml must each fail a row or a test: the comparator's input
pair at the default length (comp_offset), the vcm switches at a quarter of their width
(dac_settle) and a reversed pair order in the logic (its Icarus test).

## Simulation cost

The logic synthesises to 184 cells (`make logic`, build/logic/sar_logic.stat), 2,344 transistors
counted cell by cell from the kit's netlists (the same count gives 2,393 for the 190 cells before
the return's gate replaced the clear of the stored pairs). The output code is the sum of the
weights of the pairs stored at vrefl, so the logic holds no accumulator. Every deck that carries
it runs `.option klu trtol=1`, because at the default trtol a flip-flop at ss, 85 C, 1.62 V took a
late D (doc/failures.md); trtol 2 and 3 kept every code but moved the logic's edges by more than
90 ps against a tenth of reltol, so they were not taken (doc/runs.md). The logic's own test runs at five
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
carries its own copy of the kit's binned models; in scratch decks 1,000 transistors and nothing
else held 676 MB, and 1,000 MIM units 28 MB. The logic is 82 % of the transistors, so it sets
both the time and the memory of a cycle.

| bench | simulations | clock cycles each | corners | minutes a simulation in CI (tt / ss_cold / ff_hot) |
|---|---|---|---|---|
| supply_bounce | 2 side by side | 117.5 | 3 | 25.8 / 27.6 / 26.5 |
| dc_linearity | 2 side by side | 52.3 | 3 | 10.9 / 13.0 / 11.7 |
| conversion | 1 | 52.3 | 3 | 9.2 / 9.3 / 8.8 |
| power | 1 | 79 | tt | 17.2 |
| stress | 1 | 41 | ff_hot | 6.8 |
| bootstrap_thd | 1 | 64 samples of the cells alone | 3 | about 1 |

The minutes are ngspice's elapsed time in CI at a377b18, with up to ten whole-converter
simulations sharing the 8 cores (10 to 14 s a cycle). `make signoff` runs five jobs at a time,
at most ten simulations of 1.9 GB; CI's memory peaked at 19.8 GB in use. The whole `.ci/run`
took 3,062 s: 520 s of tests (the logic's five transistor runs beside the rest), 2,254 s of rows
and 281 s of planted faults. The landing before took 6,024 s (doc/runs.md).

## Set-up and use

On a fresh machine, from the repository's root:

    make test       # installs the Python packages, builds everything, runs the project's tests
    make signoff    # installs, builds, and runs `signoff run` on each configuration in signoff/

`.ci/run` runs both. The project needs these on the machine: ngspice 45, xschem, Yosys (with
read_slang), Icarus Verilog, the sky130A kit under `$PDK_ROOT`, and the sign-off command
`signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed stands in `signoff/pending`.

Other targets: `make weights` (reruns the search and retypes the array), `make schematics`,
`make logic`, and `make -j4 runs` for the recorded runs outside CI (doc/runs.md), among them
`make -j2 crossings` and `make run-mismatch`.

## Files

xschem/ (leaf cells and xschemrc), spice/ (top level and the weights include), rtl/ (logic and the
weights include), benches/ (ngspice decks and the two benches run as simulations side by side),
tools/ (weights, array generator, measurements, spectrum, stress checks), signoff/ (sar.toml, the locked
limits' copy, pending), runs/ (the recorded runs' configuration and patches), tests/ (cases/,
fixtures/, faults/), doc/ (failures.md, design_review.rst, runs.md).
