# Recorded runs

Runs outside CI, each made by a make target of mk/runs.mk on a patched copy of one commit
(runs/variant.sh) and simulated with `signoff sim runs/recorded.toml BENCH --corner C`. Every
figure here comes from the schematic, with the logic as the kit's transistor cells. None comes
from the model or an extracted layout. The logs are under build/runs/NAME, which is not
committed. Every run here was made before the stress rework of the dac_sw driver (b6def6b) and
the bootstrap (15832e2) and has not been repeated on them.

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
