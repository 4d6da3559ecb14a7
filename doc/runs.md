# Recorded runs

Runs outside CI, each made by a make target of mk/runs.mk on a patched copy of one commit
(runs/variant.sh) and simulated with `signoff sim runs/recorded.toml BENCH --corner C`. Every
figure here comes from the schematic, with the logic as the kit's transistor cells. None comes
from the model or an extracted layout. The logs are under build/runs/NAME, which is not
committed. The forced-offset, half-width and stepped-input runs were made before the stress
rework of the dac_sw driver (b6def6b) and the bootstrap (15832e2) and have not been repeated on
them; the crossings, the mismatch draws, the second half-step record and the trtol trial were made
on the mended cells.

## Window at the slow, low-MIM crossing with a forced offset

`make run-offset` on commit 8fe4e0a: dc_linearity at ss_lowcap (ss, -40 C, 1.62 V, low resistors
and low MIM capacitance) with +15.8 mV in series with the comparator's inp
(runs/comparator_offset.patch).

| input (share of full scale) | -0.90 | -0.54 | -0.18 | +0.18 | +0.54 | +0.90 |
|---|---|---|---|---|---|---|
| code | 48 | 237 | 427 | 616 | 806 | 995 |

inl_lsb 0.314 (the row's limit is 2). The end codes are 0 and 1029, so the +0.90 input sits 34
codes below the top and the -0.90 input 48 above the bottom: the ±90 % inputs do not clip. The
same bench without the offset at ss_cold read 44 to 985 and 0.371 LSB (commit 457a183,
`signoff sim signoff/sar.toml dc_linearity --corner ss_cold`).

## supply_bounce with the vcm switches at half width

`make run-half-vcm` on commit 2510b7a: supply_bounce at ss_cold with every vcm switch Mc at half
its width (runs/dac_sw_vcm_half.patch), beside the same bench on the same commit unpatched
(`runs/variant.sh full_vcm supply_bounce ss_cold`).

| vcm switch | quiet codes | bouncing codes | shift_lsb |
|---|---|---|---|
| full width (the design) | 959 ×5, 960 ×3 | 959 ×4, 960 ×4 | 0.125 |
| half width | 959 ×6, 960 ×2 | 959 ×5, 960 ×3 | 0.125 |

A miss: the half-width switches do not move the mean by more than the design's. Both halves of
each run moved the mean by one code in eight. The vcm switch's gate is driven to vss, so its
|Vgs| is 0.9 V whatever vddd does, and even at half width its R·C (about 4.8 ns) settles a plate
long before the sampling instant: the bounce has no path to slow the return, which is what the
bench was to show. The half-width run converted the quiet input one code in eight lower than the
design, the one sign of the narrower switch. Each simulation took 38 to 40 minutes.

## Inputs stepped from 0.600 to 0.610 V under the bounce

`make run-steps` on commit 2510b7a: at ss_cold, the six-input line (the conversion deck twice,
three inputs each) and eight conversions from 0.600 to 0.610 V differential with vddd bouncing
100 mV pp (the supply_bounce deck), side by side (runs/steps.py). Each code's error is its
distance from the least-squares line through the six inputs, quantisation included.

| input (mV) | 600.000 | 601.429 | 602.857 | 604.286 | 605.714 | 607.143 | 608.571 | 610.000 |
|---|---|---|---|---|---|---|---|---|
| code | 776 | 776 | 777 | 778 | 778 | 779 | 780 | 780 |
| error (LSB) | +0.032 | −0.591 | −0.213 | +0.164 | −0.458 | −0.081 | +0.296 | −0.326 |

Every code is within 1 LSB of the line (worst 0.591 LSB): the w9 move's error that the vcm
switches must settle does not show near ±0.605 V.

## Half the time step

`make run-half-step` applies runs/half_step.patch (0.25 ns in place of 0.5 ns in every
whole-converter deck, nothing else changed) and runs each top-level bench once.

| bench, corner | commit | 0.5 ns (the design's run) | 0.25 ns | time points |
|---|---|---|---|---|
| conversion, ss_cold | 2510b7a | codes 96, 582, 933; mid_err 0.506 LSB (CI at 29cd757, the same circuit) | codes 96, 582, 933; mid_err 0.506 LSB | 12,173 and 15,432 |
| dc_linearity, ss_cold | 2510b7a | codes 44, 232, 420, 609, 797, 985; inl 0.371 LSB (`signoff sim` at 457a183: the same circuit, the deck differing only in its comments) | codes 44, 232, 420, 609, 797, 985; inl 0.371 LSB | 12,234 and 15,442 to 15,483 a simulation |
| supply_bounce, ss_cold | 2510b7a | quiet 959 ×5, 960 ×3; bouncing 959 ×4, 960 ×4; shift 0.125 LSB (`runs/variant.sh full_vcm supply_bounce ss_cold`, the same commit) | the same codes and shift | 28,090 to 28,157 and 34,926 to 35,109 a simulation |
| stress, ff_hot | 2510b7a | stress_v 2.4042 V, worst 2.4258 V (Vgs of the bootstrap's Min), reference 2.0020 V (`signoff sim` at 457a183: the same circuit, the deck differing only in the names of its vectors) | stress_v 2.4024 V, worst 2.4233 V (the same device), reference 2.0013 V | 16,150 and 20,521 |
| power, tt | 2510b7a | total 70.539 µW (vdda 9.248, vddd 55.358, vrefh 7.405, vrefl −1.552, vcm 0.080; `signoff sim` at 457a183: the same circuit, the deck differing only in its comments) | total 70.631 µW (vdda 9.246, vddd 55.451, vrefh 7.405, vrefl −1.552, vcm 0.080) | 18,324 and 23,757 |

No code changed at half the step in any of the five benches; power moved by 0.13 % and the
stress figure by 1.8 mV. The benches measure no edge time, so the 50 ps test on edges has
nothing to read here.

## Crossings of the specification's ranges

`make -j2 crossings` runs each block's shortest bench at six crossings beyond the three corners
(runs/recorded.toml): the bootstrap on its array (benches/bootstrap.sp, on 12a9ff7), the two
arrays' bottom-plate switches (benches/dac_settle.sp, on e648d98) and the comparator's decision
bench (benches/comp_decision.sp, on 586fa7d). dac_settle takes vddd 50 mV under the crossing's
supply, as it does at ss_cold.

| crossing | process | temp | supply | R and MIM | bootstrap_ron | bootstrap_settle | dac_settle | dac_vcm | comp decision | held margin |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.98 V | high | 45.8 ohm | 0.033 LSB | 0.0085 LSB | 7.4e-6 mV | 2.31 ns | 9.98 mV |
| ss_hot_low | ss | 85 C | 1.62 V | high | 84.1 ohm | 0.211 LSB | 0.0010 LSB | 3.2e-4 mV | 2.24 ns | 9.92 mV |
| ff_hot_low | ff | 85 C | 1.62 V | low | 68.0 ohm | 0.047 LSB | 0.0007 LSB | 7.0e-3 mV | 1.35 ns | 9.96 mV |
| ff_cold_low | ff | -40 C | 1.62 V | low | 37.9 ohm | 0.135 LSB | 0.0011 LSB | 3.8e-6 mV | 1.40 ns | 9.97 mV |
| ss_lowcap | ss | -40 C | 1.62 V | low | 62.5 ohm | 0.027 LSB | 0.0008 LSB | 7.5e-6 mV | 1.98 ns | 9.97 mV |
| ff_highcap | ff | 85 C | 1.98 V | high | 56.4 ohm | 0.074 LSB | 0.0007 LSB | 9.2e-6 mV | 1.63 ns | 9.95 mV |

Every block meets its rows at every crossing (bootstrap_ron 100 ohm, bootstrap_settle 0.25 LSB,
dac_settle 0.5 LSB, dac_vcm 0.5 mV, decision time 5 ns, held margin at least 0). The closest is
the bootstrap's settled error at slow transistors, 85 C and 1.62 V, 0.211 LSB, where its
on-resistance is also highest. No block stopped working, so no crossing became a row. The
comparator's noise and offset were not run at these six crossings, and the bootstrap's distortion
only at ss_hot_low (below).

## The rails apart

`make -j3 -k rails-apart run-slow-hot` on bf5ebbb runs the comparator's three benches and the
bootstrap on its array, all schematics, at four corners with vdda and vddd at opposite ends of the range
(runs/recorded.toml), one core a simulation. comp_offset draws 30 fixed-seed mismatch samples
(`--samples 30`, seeds 1 to 30), as the locked row does at tt. In each of these benches the
comparator's clkc comes from a kit clock buffer on vddd driven by a vddd-level pulse, and the
bootstrap's clock from kit buffers on vddd into the cell's clock logic, which is on vddd too.
The comparator and the bootstrap's core (Mchg, Mgc, Mgpu and the boot capacitor) are on vdda, and
the comparator's outputs load flip-flops on vddd.

| corner | process | temp | vdda | vddd | R and MIM | comp decision | held margin | comp noise | offset sigma (mean) of 30 | bootstrap_ron | bootstrap_settle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_vdda_high | ss | -40 C | 1.98 V | 1.62 V | high | 2.42 ns | 9.975 mV | 0.186 mV | 2.50 mV (−0.16 mV) | 52.0 ohm | 0.055 LSB |
| ss_cold_vddd_high | ss | -40 C | 1.62 V | 1.98 V | high | 2.33 ns | 9.965 mV | 0.191 mV | not measured | 57.6 ohm | 0.254 LSB, missed |
| ff_hot_vdda_high | ff | 85 C | 1.98 V | 1.62 V | low | 1.37 ns | 9.964 mV | 0.299 mV | 2.63 mV (−0.13 mV) | 63.3 ohm | 0.049 LSB |
| ff_hot_vddd_high | ff | 85 C | 1.62 V | 1.98 V | low | 1.30 ns | 9.958 mV | 0.313 mV | 2.68 mV (−0.08 mV) | 67.4 ohm | 0.274 LSB, missed |
| limit | | | | | | 5 ns | 0 | 0.8 mV rms | 5 mV | 100 ohm | 0.25 LSB |

The comparator meets its decision, held-node and noise rows at all four corners and its offset
row at three. The bootstrap meets its on-resistance row at all four and misses its settled-error
row at both corners with vddd above vdda. Neither miss is mended here.

bootstrap_settle reads 0.254 LSB at ss_cold_vddd_high and 0.274 LSB at ff_hot_vddd_high. The error
grows with the input (under 0.01 LSB at 0 V, 0.09 to 0.14 LSB at ±0.54 V, 0.24 to 0.27 LSB at
±1.08 V) and reads the same after an empty plate and after the opposite sample, so it is a gain
of the held sample of about 1.0005 and not a settling tail. The held difference is larger than
the input, by 0.59 mV at +1.08 V at ss and -40 C. With the rails the other way round the same
bench reads 0.055 and 0.049 LSB, and with both rails at 1.98 V (ss_cold_high) 0.033 LSB, so the
error comes with vddd above vdda and not with the level of either rail. Its path inside the cell
has not been traced.

comp_offset is not measured at ss_cold_vddd_high, because sample 20 (seed 20) gave no offset.
Its bisection's thirteenth step, at −3.066 mV, lay within 20 µV of the sample's trip point
(between −3.086 and −3.047 mV by the steps before), and at the 27 ns read, 16.7 ns after the
clock edge, both outputs were still low (outp 0.320 V, outn 0.248 V). The sample's deck run
again by ngspice alone repeats it. A scratch copy of that deck (not committed) with the input
held at the step showed the latch nodes lp and ln at 0.69 and 0.61 V at the read, and inputs 1 µV to either side
resolved about 11 ns after the edge, 5 µV above it in 4.5 ns. The other 29 samples give a sigma
of 2.50 mV and a mean of −0.04 mV, which is not the row's figure. Whether the split widens the
window of unresolved inputs was not measured.

Each comp_decision and comp_noise run took 5 to 9 s, each comp_offset run of 30 samples one after
another 589 to 662 s, and each bootstrap run 173 to 300 s, in wall time of runs/variant.sh with up
to three runs at once and other work on the machine. The whole command took 22 minutes.

The bootstrap was mended after these runs (Mdis at 0.6 um and an lvt cascode, for the stress
row; doc/failures.md). The same bench on the mended cell, `signoff sim runs/recorded.toml
bootstrap --corner C` on the cells of 452f1ca, schematic:

| corner | bootstrap_ron | bootstrap_settle |
|---|---|---|
| ss_cold_vdda_high | stopped (below); 51.9 ohm with gmin 1e-13 | stopped; 0.116 LSB with gmin 1e-13 |
| ss_cold_vddd_high | 57.7 ohm | 0.241 LSB |
| ff_hot_vdda_high | 63.3 ohm | 0.160 LSB |
| ff_hot_vddd_high | 67.4 ohm | 0.328 LSB, missed |

At ss_cold_vdda_high ngspice stopped the run at the rising edge at 1.923 us ("timestep too
small" on the on-resistance switch's input source) with the mended cell; the same deck with
`gmin=1e-13` beside its own options ran through (a scratch copy, not committed), which marks the
stop as numerical rather than a circuit that stops working. No row runs at that corner.
The miss with vddd above vdda at fast 85 C is now the row bootstrap_settle_rails, which stands
in `signoff/pending` after five recorded attempts (doc/failures.md). comp_offset at
ss_cold_vddd_high, with the bisection that takes an open answer past its first two steps as the
trip point, reads a sigma of 2.52 mV over the 30 samples (`signoff sim runs/recorded.toml
comp_offset --corner ss_cold_vddd_high --samples 30`, 620b9f5's bench).

## The bootstrap at the slow hot crossing

The same command ran the bootstrap bench and bootstrap_thd at ss_hot_low (ss, 85 C, 1.62 V on
both rails, high resistors and MIM), where the switch is slowest.

| bench | figure | value | limit | wall time |
|---|---|---|---|---|
| bootstrap | bootstrap_ron | 84.1 ohm | 100 ohm | 3.8 min |
| bootstrap | bootstrap_settle | 0.211 LSB | 0.25 LSB | (the same run) |
| bootstrap_thd | bootstrap_thd | −87.7 dBc | −70 dBc | 2.3 min |

The on-resistance and settled error repeat the crossing's on 12a9ff7. The distortion bench also
printed an SNDR of 87.4 dB and an SFDR of 88.0 dBc over its 64 samples.

On the mended cell (the cells of 452f1ca), the rows at that crossing read 84.2 ohm and 0.177 LSB
(`signoff sim signoff/sar.toml bootstrap --corner ss_cold` with `at = {temp = [-40, 85]}`) and
−81.9 dBc (`signoff sim signoff/sar.toml bootstrap_thd --corner ss_cold --at temp=85`); CI now
holds all three there (bootstrap_ron, bootstrap_settle_slow_hot, bootstrap_thd_slow_hot).

The same runs at both ends of the temperature range at each process corner found one more miss:
at fast transistors, -40 C and 1.98 V the settled error reads 0.306 LSB with the landed cell and
0.336 LSB with the mended one (0.25 allowed), a gain of the held sample; fast 85 C reads 0.051,
typical 0.092 and 0.129 LSB at -40 and 85 C. It is listed here and in doc/failures.md and is not
a row.

## The whole converter with a mismatch draw

`make run-mismatch` on 586fa7d runs dc_linearity at tt with two fixed-seed mismatch draws of
every transistor and MIM unit (`--samples 2`: seeds 1 and 2), beside the nominal netlist. Both
simulations of a draw carry the same seed, so they share one draw.

| netlist | -0.90 | -0.54 | -0.18 | +0.18 | +0.54 | +0.90 | inl_lsb |
|---|---|---|---|---|---|---|---|
| nominal | 43 | 231 | 420 | 609 | 798 | 986 | 0.429 |
| draw 1 | 43 | 231 | 420 | 609 | 798 | 986 | 0.429 |
| draw 2 | 42 | 231 | 419 | 608 | 797 | 986 | 0.448 |

The second draw moves four of the six codes down by one, an offset of about one LSB (2.3 mV,
inside the comparator's 2.57 mV sigma), and the array's mismatch leaves the best-fit error under
0.45 LSB against the row's 2 LSB. Two draws show offsets and array errors together once; they are
not a yield figure.

## Half the time step, on the mended cells

`make -j5 run-half-step` on 33d09b1 (the leaner logic, the bootstrap with its dummy, the mended
comparator and dac_sw; the same circuits as CI at a377b18, whose figures stand in the 0.5 ns
column).

| bench, corner | 0.5 ns (CI at a377b18) | 0.25 ns | accepted points at 0.25 ns |
|---|---|---|---|
| conversion, ss_cold | codes 96, 582, 933; mid_err 0.506 LSB | codes 96, 582, 933; mid_err 0.506 LSB | 13,617 |
| dc_linearity, ss_cold | codes 44, 232, 420, 609, 797, 985; inl 0.371 LSB | the same codes; inl 0.371 LSB | 13,570 and 13,637 |
| supply_bounce, ss_cold | quiet 959 ×5, 960 ×3; bouncing 959 ×5, 960 ×3; shift 0 | the same codes; shift 0 | 30,951 and 30,867 |
| power, tt | 85.785 µW | 85.935 µW | 20,898 |
| stress, ff_hot | stress_v 1.9795 V, reference 2.0062 V | stress_v 1.9795 V, reference 2.0061 V | 10,797 |

No code changed at half the step, power moved by 0.17 % and the stress figure not at all.

## trtol 2 and 3 against 1

`make -j4 run-trtol` tries a looser transient tolerance in every deck that carries the logic.
runs/trtol2.patch and runs/trtol3.patch change the `.option klu trtol=1` line of the conversion,
power, stress and supply_bounce decks and of the logic's own test (dc_linearity runs the
conversion deck) and nothing else. The stages were run one after another, the runs of a stage
side by side: `make -j3 run-trtol-logic`, `make -j3 run-trtol-conversion` and `make -j2
run-trtol-dc_linearity` on 1194da4, `make -j3 run-trtol-logic-half` on 53c11e2 and `make -j3
run-trtol-bounce` on 8cd9999. Their circuits and decks are those of CI at a377b18. Every figure
comes from the schematic. Other simulations shared the eight cores throughout, so a time
compares only with the others of its stage. Minutes are ngspice's elapsed time a simulation
(`rusage`), and points are accepted / rejected time points.

| bench, corner | trtol | commit, target | codes and figure | ngspice minutes | points |
|---|---|---|---|---|---|
| conversion, ss_cold | 1 | 1194da4, `make run-trtol-conversion-1` | 96, 582, 933; mid_err 0.506 LSB | 22.9 | 10,353 / 2,544 |
| conversion, ss_cold | 2 | 1194da4, `make run-trtol-conversion-2` | 96, 582, 933; mid_err 0.506 LSB | 19.2 | 8,208 / 1,581 |
| conversion, ss_cold | 3 | 1194da4, `make run-trtol-conversion-3` | 96, 582, 933; mid_err 0.506 LSB | 17.2 | 7,153 / 1,072 |
| dc_linearity, ss_cold | 1 | CI at a377b18 | 44, 232, 420, 609, 797, 985; inl 0.371 LSB | | |
| dc_linearity, ss_cold | 2 | 1194da4, `make run-trtol-dc_linearity-2` | 44, 232, 420, 609, 797, 985; inl 0.371 LSB | 18.1 and 17.9 | 8,191 / 1,598 and 8,190 / 1,578 |
| dc_linearity, ss_cold | 3 | 1194da4, `make run-trtol-dc_linearity-3` | 44, 232, 420, 609, 797, 985; inl 0.371 LSB | 15.9 and 17.3 | 7,156 / 1,088 and 7,128 / 1,084 |
| supply_bounce, ss_cold | 1 | CI at a377b18 | quiet 959 ×5, 960 ×3; bouncing 959 ×5, 960 ×3; shift 0 | | |
| supply_bounce, ss_cold | 2 | 8cd9999, `make run-trtol-supply_bounce-2` | quiet 959 ×5, 960 ×3; bouncing 959 ×5, 960 ×3; shift 0 | 37.1 and 37.1 | 18,765 / 3,808 and 18,691 / 3,841 |

No code or figure of the whole converter moved at trtol 2 or 3, and conversion took 16 % and
25 % less time than at trtol 1. The logic's own test at ss, 85 C, vddd 1.62 V
(tests/cases/sar_logic_ss_hot.sp, run by runs/logic_tran.sh as its test runs it) decides
otherwise. It passes with code 719 at every trtol, but its edges (smp, clkc and the ten pair
moves, each from its clock edge) move by more than the 50 ps that a settled run allows. The
table gives the worst of the 14 edges, as the edge of the run at 0.5 ns and the default reltol
less the same edge of the other run. Half the step is runs/logic_half_step.patch and a tenth
of reltol runs/logic_reltol_tenth.patch.

| trtol | commit, target | verdict | ngspice minutes | points | half the step | a tenth of reltol | against trtol 1 |
|---|---|---|---|---|---|---|---|
| 1 | 1194da4, `make run-trtol-logic-1` | PASS, code 719 | 6.8 | 4,853 / 924 | −21.7 ps (pair 8) | +12.6 ps (pair 9) | |
| 2 | 1194da4, `make run-trtol-logic-2` | PASS, code 719 | 5.6 | 3,939 / 471 | −34.7 ps (pair 8) | +96.7 ps (pair 4) | +91.8 ps (pair 4) |
| 3 | 1194da4, `make run-trtol-logic-3` | PASS, code 719 | 5.1 | 3,587 / 354 | +93.1 ps (pair 9) | not run | +168.4 ps (pair 5) |

The half-step runs (53c11e2, `make run-trtol-logic-half-1` to `-3`) took 7.8, 6.6 and 6.2
minutes, and the tenth-of-reltol runs (8cd9999, `make run-trtol-logic-reltol-1` and `-2`,
beside supply_bounce) 15.9 and 13.6 minutes. With a tenth of reltol, trtol 1 and 2 agree within
5.2 ps, so trtol 1's edges are the settled ones, and trtol 2 and 3 place the pair moves up to 98
and 174 ps late. Half the step alone does not show the error at trtol 2, because trtol 2 is up
to 92 ps late at 0.5 ns and still 85 ps late at 0.25 ns. supply_bounce was run at trtol 2 only,
since trtol 3 had already failed the half-step test.

No trtol cheaper than 1 keeps the record, because trtol 2 and 3 keep every code and figure of
the whole converter but leave the logic's edges unsettled by 97 and 93 ps, so trtol=1 stands.

## Stress at both extremes, and the plates' range

The stress row runs at ff_hot and at slow transistors, -40 C and 1.98 V on both rails with high
resistors and MIM, each device judged against the references on its own cell's lines. Before the
mend (the review's run outside the project on a367691) the slow corner read 2.089 V, the vrefh
switches' Mh at 2.132 V, with the plates between -0.153 and 1.583 V. On the mended design
(`signoff sim runs/recorded.toml stress --corner ss_cold_high` and `--corner ff_hot`, the cells
of 452f1ca, schematic):

| | slow, -40 C, 1.98 V | ff_hot |
|---|---|---|
| rail peak | 1.9797 V | 1.9796 V |
| bootstrap (worst device, reference) | 1.9656 V (Mgn gs 2.0092 V, clock on vdda 2.0233 V) | 1.9792 V (Mtop gd 2.0007 V, clock on vdda 2.0011 V) |
| dac_sw | 1.9651 V (b7 Myn1 gs 2.0087 V, clock on vdda) | 1.9796 V (b0 Myn1 gs 2.0028 V, ph0 2.0028 V) |
| comparator | 1.9285 V (Mr1 gd 2.0094 V, clkc 2.0606 V) | 1.9533 V (Ms1 ds 1.9955 V, clkc 2.0217 V) |
| top_reset | 1.9485 V | 1.9709 V |
| stress_v (limit 1.98 V) | 1.9656 V | 1.9796 V |
| lowest and highest plate | 0.2075 V (bp9), 1.5827 V | 0.2127 V (b9), 1.5845 V |

The plates now stay within 0.1 V of the references' range (0.3 to 1.5 V) at both corners, because
the pairs return half a cycle before the sample with the top plates held at vcm and no plate
floats while the sampling switch moves its top plate.

## The power bench over two conversions

The power bench measured four conversions after the first (79 clock cycles). A scratch copy of
it that also averaged the first two of them (`signoff sim signoff/sar.toml power --corner tt`,
the cells of 452f1ca) read 88.523 µW over two and 88.448 µW over four, 0.08 % apart, so the bench
now runs 52.3 cycles and averages two conversions after the first.

## CI's wall time on this landing

`.ci/run` on a fresh clone of 842bbcd with an empty HOME took 5,283 s on this machine: 689 s of
tests and 4,594 s of sign-off, 4,199 s of it the rows, with the simulations' summed elapsed time
33,786 s over 97 ngspice runs (tools/sim_time.py on its build/signoff) and memory in use peaking
at 19.5 GB. It ended in SIGNOFF FAIL on one run (dc_linearity at ff_hot, a time repeated in its
record; mended in 905b1c0), so its planted faults were not all judged, and CI was not run again
in that landing.

The same simulations ran about 1.8 times slower on this machine than in CI at a377b18 on the
landing's host: dc_linearity at tt 1,223 s against 654 s, supply_bounce 2,837 to 2,996 s against
1,548 to 1,656 s, the power bench 23.4 s a cycle against 13.1 s, with five jobs at a time in both.
The design's own cost a cycle did not move: the conversion deck at ss_cold takes 10,510 accepted
and 2,693 rejected points on the mended design against 10,353 and 2,544 on a367691 (the trtol
trial's run). Scaled by 1.8, the sign-off part would take about 42 minutes on the landing's host
and the whole CI about 49 minutes, over the 45 that the architecture sets; this is an estimate,
not a run. The additions of this landing are the stress row's second corner, four more runs of the
bootstrap bench (ss_cold at -40 and 85 C beside its own, and the two split-rail corners) and one
of bootstrap_thd; the power bench lost 27 cycles. trtol 2 and 3 were tried and not kept (above). Levers left: the block
benches' tests run one module after another and could start at collection like the logic's, and
the stress row, listed after the locked rows, starts last.

`.ci/run` on a fresh clone of e56c5db with an empty HOME passed in 3,923 s on this machine: 524 s
of tests and 3,399 s of sign-off, with the simulations' summed elapsed time 24,578 s over 97
ngspice runs (tools/sim_time.py on its build/signoff). Every figure it printed (its values.csv and
the codes in its logs) equals the one in the README's Results, dc_linearity at ff_hot included
(0.371 LSB on the mended record), and its three planted faults were caught. The longest run was
supply_bounce at ss_cold (2,153 s, against 1,548 to 1,656 s on the landing's host), so this machine
ran about 1.3 times slower than that host. At that ratio CI would take about 49 minutes there, over
the 45 that the architecture sets (an estimate, not a run).

## CI's wall time

A clean clone's `.ci/run` with an empty HOME on the 8-core machine, before and after the levers
of this landing.

| | before (3968a2f) | after (a377b18) |
|---|---|---|
| wall time | 6,024 s | 3,062 s |
| tests | 754 s | 520 s |
| rows (`signoff run`, spec) | about 4,070 s | 2,254 s |
| planted faults | | 281 s |
| jobs at a time | 4 | 5 |
| whole-converter cycles | about 1,320 | about 1,296 |

The levers, each measured on its own first:
- The logic forms the code from its stored pair states, so its accumulator's ten flip-flops and
  adder go: 233 to 190 cells, about 3,490 to 2,950 transistors in the converter, 9.9 to 7.8 s a
  cycle and 2.23 to 1.89 GB a simulation in the profile of 30 cycles at tt (README).
- With 1.9 GB a simulation, five jobs run at a time, at most ten simulations; memory in use
  peaked at 19.8 GB.
- The stress bench runs two conversions and the third sample (41 cycles, not 67), which still
  steps each side both ways between 0.3 and 1.5 V and returns every plate from both references;
  its row is listed first of the project's own, so it starts before the short block benches.
- The logic's five transistor runs start as soon as pytest has collected them and run beside
  the other tests.
Tried and not kept: the power bench measured from the first conversion (66 cycles, not 79) read
vcm at −4.0 µW, the top plates' first charge from 0 V through the arrays, so it keeps its four
conversions after the first. ngspice's device bypass (`.option bypass=1`) took 13 % off the
analysis of the 30-cycle profile but moved the comparator's output latch at power-up, a change
of a settled record that its time did not justify. The solver settings are those of R19's
record, unchanged.

