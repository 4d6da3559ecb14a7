Design review of pirouette-sar
==============================

The findings of the design reviews of the plan (the project's architecture), R1 to R32, each with
its failing case, its severity, the fix, the test or run that covers it, and its state. "Pending"
means the part that shows it is not built yet; it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - The schedule stated three ways; built from the prose, d2 repeats d1, w0 is never resolved
       and codes are off by tens of LSB.
     - serious
     - d_k (k = 1 .. 10) moves the k-th largest capacitor, index 10 - k, at the falling edge of
       cycle k + 1; d11 moves nothing (rtl/sar_logic.sv, rtl/weights.svh).
     - The logic's Icarus test of the decision-to-pair order (tests/test_logic_rtl.py), on the
       RTL and on the synthesised netlist; the planted fault logic_pair_order_reversed in
       signoff/sar.toml; function_tt.
     - RTL test and planted fault in place; function_tt met on the schematic (0.331 LSB at tt,
       benches/conversion.sp).
   * - R2
     - A 10-bit output window clipped the ±90 % inputs once top-plate parasitics and a 3σ offset
       are added.
     - serious
     - dout is the whole sum of the weights, 0 .. 2W − 1 (11 bits), spanning ±1.2 V.
     - The logic's code test (tests/test_logic_rtl.py, both ends of the range); dc_linearity at
       every corner and a forced-offset run at the slow/low-MIM crossing.
     - dc_linearity met on the schematic at every corner (0.429, 0.371 and 0.314 LSB at tt,
       ss_cold and ff_hot, before the bootstrap and dac_sw rework). The recorded run at ss, -40 C,
       1.62 V with low resistors and MIM and +15.8 mV of offset converts the ±90 % inputs to
       codes 48 and 995 of 0 to 1029, 0.314 LSB (doc/runs.md).
   * - R3
     - The vcm bottom-plate switch does not conduct at ss_cold with vddd 50 mV low; plates stall
       short of vcm, a gain error that moves with vddd.
     - serious
     - lvt devices or a boosted gate on the vcm switch; within 0.5 mV of vcm by the sampling
       instant at ss_cold, vddd 1.57 V.
     - Row dac_vcm of the project's configuration (benches/dac_settle.sp, ss_cold, vddd
       1.57 V); supply_bounce at ss_cold.
     - The vcm switch is an lvt pfet with its gate driven to vss. dac_vcm reads 7.3e-6 mV
       (limit 0.5) at ss_cold on the schematic; supply_bounce reads 0.125 LSB at ss_cold
       (doc/runs.md, the full-width run).
   * - R4
     - The first conversion after power-up or reset starts with the boot capacitors empty and
       gives an end-of-scale code.
     - serious
     - Reset holds (smp low, clkc low, pairs at vcm, valid low); one 11-cycle hold before the
       first sample; valid low until the first full conversion ends.
     - The logic's reset test (tests/test_logic_rtl.py); the conversion bench from reset with the
       boot capacitors at 0 V.
     - Logic and its test in place. The conversion bench starts from reset with the plates and
       boot capacitors at 0 V; tools/codes.py fails the run if valid is high before the first
       conversion ends, and its first valid code is the first input's, at every corner.
   * - R5
     - The stress rule flagged harmless gate-to-bulk and missed the boosted gate facing a top
       plate at turn-on (|Vgd| up to 3.2 V).
     - serious
     - |Vgs|, |Vgd|, |Vds| ≤ 1.98 V for every device through the transient; the boost must not
       outrun the top plate.
     - The stress row of the project's configuration.
     - The stress bench (benches/stress.sp) read 2.426 V at the first bootstrap, its pull-down
       devices left boosted over a falling bottom node. The reworked cell with its dummy back
       reads 2.0043 V worst in the converter, against a reference of 2.0062 V, and the row is
       met: 1.9795 V at ff_hot (`signoff sim signoff/sar.toml stress --corner ff_hot` on the
       sources of 586fa7d).
   * - R6
     - The bootstrap's budget lines could not be met and did not guard SNDR.
     - serious
     - C_u = 2 × 2 µm; Ron ≤ 100 Ω at ss_cold; distortion ≤ −70 dBc at 0.98 MHz; settled DC
       error after 1.5 T ≤ 0.25 LSB.
     - Rows bootstrap_ron, bootstrap_settle and bootstrap_thd of the project's configuration;
       dc_linearity.
     - C_u = 2 × 2 µm in the array (tests/test_cdac.py). bootstrap_ron reads 59.6 Ω at ss_cold,
       bootstrap_settle 0.023, 0.097 and 0.129 LSB at tt, ss_cold and ff_hot with the
       feedthrough dummy back (R21), and bootstrap_thd −91.5, −93.8 and −83.3 dBc (R22), all on
       the schematic (`signoff sim` on the sources of ee1971e). The crossings hold them too
       (doc/runs.md).
   * - R7
     - supply_bounce read whole codes of a noiseless transient, so the mean shift could only
       read 0, 1 or 2 LSB.
     - serious
     - Dither the input by (k + ½)/8 LSB on conversion k, quiet and bouncing; print the absolute
       shift of the mean.
     - supply_bounce, and a test of its measurement with a known shift.
     - supply_bounce (benches/supply_bounce.sp, benches/supply_bounce.py) dithers as the fix
       says and prints the absolute shift; tests/test_codes.py and tests/test_split_benches.py
       check the shift of a known set of codes in both directions. It reads 0 LSB at tt and
       0.125 LSB at ss_cold on the schematic.
   * - R8
     - model_match compared a noisy, offset model with noiseless transistors.
     - medium
     - Model with noise off and the nominal netlist's offset and capacitors; noise and mismatch
       only in model_sndr.
     - model_match.
     - Pending: the model is not built.
   * - R9
     - Whole-converter transients may not fit the CI budget.
     - medium
     - Measure one conversion at ss_cold; start decks from reset with .ic; keep the logic small
       (one accumulating adder); aim faults at the comparator benches.
     - The measured times in the landing notes and the CI log.
     - The logic forms the code from its stored pair states (rtl/sar_logic.sv), 190 cells,
       2,425 transistors. The whole converter costs 7.8 s a clock cycle at tt and 8.5 s at
       ss_cold with four or five simulations sharing the cores (README, Simulation cost). The
       planted faults aim at comp_offset and dac_settle, benches of about a minute.
   * - R10
     - The top plate starts from the previous sample (0.3 to 1.5 V), not 0.9 V, when the
       bootstrapped switch turns on; a boost sized from 0.9 V overstresses the gate.
     - serious
     - The plate is taken to start from the previous sample; a stress bench at ff_hot alternates
       the input between both extremes.
     - The stress row.
     - benches/stress.sp alternates the inputs between 0.3 and 1.5 V from a first sample at
       1.5 V (two conversions and the third sample, so each side steps both ways and every
       plate returns from both references) and judges every transistor of the three cells. Its
       first run read 2.426 V at the bootstrap; the row is now met at 1.9795 V.
   * - R11
     - The stress limit could not be met with vddd 50 mV above 1.98 V.
     - serious
     - No rail above 1.98 V at its peak in the stress bench (vdda 1.98 V, vddd 1.93 V ± 50 mV).
     - The stress row.
     - The bench's rails peaked at 1.9805 V, current flowing back lifting each by 0.5 mV; the
       sources now stand 1 mV under 1.98 V and the rails peak at 1.9795 V (rail_peak_v).
   * - R12
     - The stress bench left out the return of the pairs to vcm at cycle 0.
     - serious
     - The stress bench is the whole converter with the logic driving smp and the pairs.
     - The stress row.
     - In place. The return to vcm kicked the dac_sw drivers' nodes up to 2.096 V, and then
       b9's vcm gate below vss (2.031 V); with gcb driven by one wide inverter every dac_sw
       device not gated by a pair line reads at most 2.0000 V against the reference's 2.0062 V.
   * - R13
     - The first sample after power-up starts from 0 V, a 1.5 V step.
     - serious
     - The stress bench starts at power-up with top plates and boot capacitors at 0 V, first
       sample at 1.5 V.
     - The stress row.
     - In place (.ic on the plates and boot capacitors, first sample at 1.5 V).
   * - R14
     - supply_bounce can run past the sign-off's 30-minute limit for one run.
     - medium
     - A bench whose cycles at the measured ss_cold rate exceed 20 minutes gets ``minutes`` of
       twice that.
     - The CI log of the landing with every bench in it.
     - supply_bounce runs its quiet and bouncing halves side by side (118 cycles each, 17 to
       28 minutes at 8.5 to 14 s a cycle at ss_cold) and gets ``minutes = 56``; dc_linearity
       runs two simulations of three inputs side by side (52 cycles each) and needs none.
   * - R15
     - The first landing carried none of the technique that sets the design apart.
     - medium
     - The weight search, the array typed out from its weights, and the array listed as a cell
       land first.
     - tests/test_weights.py, tests/test_cdac.py; the cell cdac in signoff/sar.toml.
     - Done in the first landing.
   * - R16
     - The vcm switches of the plates left at vcm also settle the DAC; a switch that just meets
       R3 leaves 9 to 10 mV of differential top-plate error after the w9 move at ss_cold.
     - serious
     - Each vcm switch's R·C at or below about 5 ns: an lvt pfet of 1/0.35 µm a unit of
       ``scale``, its gate driven to vss, R·C about 2.4 ns.
     - Row dac_settle of the project's configuration (both arrays, floating top plates, ss_cold,
       vddd 1.57 V); the recorded run of inputs stepped from 0.600 to 0.610 V under the bounce.
     - dac_settle reads 0.0180 LSB (limit 0.5) on the schematic with the reworked driver. The
       stepped-input run converts eight inputs from 0.600 to 0.610 V under the bounce at ss_cold
       within 0.591 LSB of the six-input line, quantisation included (doc/runs.md).
   * - R17
     - The stress row failed on parts that hold no boosted node: the NOR output latch held a
       node up to 2.11 V at ff_hot, and plain gates kick past their rail.
     - serious
     - The output latch is cross-coupled inverters set by nfets, with no series devices; the
       stress row judges devices against 1.98 V plus a reference inverter's printed overshoot.
     - Row comp_held_node (benches/comp_decision.sp, every corner); the stress row.
     - comp_held_node reads 9.96 mV (no node held above vdda) at every corner on the schematic.
       The stress bench carries a reference inverter on the clock's edges on each rail and one
       on every pair line, written with the checks by tools/stress.py. The comparator's latch
       nodes, kicked about 80 mV above vdda as clkc rises, now carry MIMs to vss and to the tail
       (doc/failures.md); its worst device reads 1.9957 V, and the row is met at 1.9795 V.
   * - R18
     - supply_bounce is blind at mid-scale, where the vcm-return error does not show.
     - medium
     - supply_bounce converts a fixed input at +0.85 of full scale.
     - supply_bounce at every corner, and a recorded run with the vcm switches at half width.
     - supply_bounce converts +0.85 of full scale. The recorded half-width run is a miss: it
       reads the same 0.125 LSB as the design at ss_cold, because the vcm switch's gate goes to
       vss and vddd's bounce never reaches its |Vgs| (doc/runs.md, doc/failures.md).
   * - R19
     - The logic's transistor run depended on the time step: at ss, 85 C, 1.62 V a flip-flop
       took a late D and the first conversion was flagged valid.
     - serious
     - ``.option klu trtol=1`` in every deck that carries the logic (tests/cases/, the
       whole-converter benches).
     - tests/test_logic_tran.py at five crossings, ss 85 C 1.62 V among them; the half-step
       and tenth-reltol records.
     - The logic's test passes at the five crossings, with the leaner logic too. Half the step
       or a tenth of reltol moves no edge by more than 25 ps and changes no code (logic alone,
       tt and ss 85 C). Each whole-converter bench at half its step is recorded in doc/runs.md,
       before and after the cells were mended.
   * - R20
     - CI outgrew its budget: 6,024 s on 8 cores, about 1,320 simulated cycles at 16 to 22 s.
     - serious
     - Profile a cycle and choose the levers: a leaner logic, fewer cycles where a bench does
       not need them, the jobs and memory arithmetic, the test suite's placement.
     - CI's wall time in the landing notes; the profile in the README; doc/runs.md.
     - Done. CI took 3,062 s at a377b18 against 6,024 s before: a leaner logic (2,425
       transistors, 7.8 s a cycle against 9.9 s at tt, 1.89 GB against 2.23 GB), five jobs at a
       time, the stress bench cut to 41 cycles and started first of the project's rows, and the
       logic's transistor runs beside the other tests (doc/runs.md).
   * - R21
     - The bootstrap's rework dropped its feedthrough dummy, and bootstrap_settle read 0.455 /
       0.334 / 0.648 LSB.
     - serious
     - The dummy back, sized for the latched turn-off (0.84/8), and checked in the stress bench.
     - bootstrap_settle at every corner; the stress row.
     - Met: 0.023, 0.097 and 0.129 LSB at tt, ss_cold and ff_hot; 0.211 LSB at the worst
       crossing (ss, 85 C, 1.62 V). The cell's worst device in the stress bench is 2.0043 V.
   * - R22
     - The bootstrap's distortion was budgeted but never measured.
     - serious
     - A bench of both switches on their arrays sampling a coherent −1 dBFS sine at 2 MS/s, the
       held samples' THD from tools/spectrum.py, a row of at most −70 dBc at every corner.
     - Row bootstrap_thd (benches/bootstrap_thd.sp); tests/test_spectrum.py and
       tests/test_bootstrap_thd_bench.py.
     - Met: −91.5, −93.8 and −83.3 dBc at tt, ss_cold and ff_hot (31/64 of 2 MS/s, 0.969 MHz,
       64 samples, harmonics 2 to 9). The model will take its distortion from it.
   * - R23
     - The CI budget was set for the next landing, not the finished project.
     - serious
     - CI within 60 minutes before model_match's staircase is added.
     - CI's wall time and the cycle profile in the landing notes and doc/runs.md.
     - Met for this landing: 51 minutes with every row, corner and settled tolerance kept,
       leaving about 24 minutes of the 75 for model_match's staircase and the model's benches.
   * - R24
     - The model cannot know the top-plate load outside the array, and block benches would
       count the route twice once the extracted array goes in.
     - serious
     - A block bench prints the top plate's step for the w9 move; the drawn array's loads leave
       the top netlist and every block bench together.
     - model_match at every corner.
     - Pending: the drawn array and the model are not built.
   * - R25
     - The planted layout fault slips past LVS's merging of parallel units and past
       cdac_linearity.
     - serious
     - A row of the array's own configuration holds each bottom-plate net's extracted
       capacitance to its weight within a quarter of a unit; a slip aimed at cdac_linearity must
       read well past 2 LSB.
     - The two layout rows and the fault caught in CI.
     - Pending: the array is not drawn (cdac_layout and fault_layout in ``signoff/pending``).
   * - R26
     - The example fault for a model figure fails no model row.
     - medium
     - The fault adds about 0.85 mV rms to one term of the model and is entered against sndr.
     - The fault caught in CI.
     - Pending: the model is not built (fault_model in ``signoff/pending``).
   * - R27
     - The stress figure lent the largest line's overshoot (ph8, 2.0062 V at ff_hot) to every
       device; judged against the clock's references the bootstrap's Mtop read 1.9827 V.
     - medium
     - tools/stress.py judges each instance against the reference inverters on the lines that
       drive it (bootstrap: smp; comparator: clkc; each dac_sw: its two pair lines; top_reset:
       rtop) and on the clock, prints a figure a cell, and the row takes the worst.
     - tests/test_stress.py (a device over its own cell's allowance and under another line's
       fails); the stress row.
     - Met: 1.9796 V at ff_hot and 1.9656 V at slow −40 C 1.98 V, worst cell named in the run
       (``signoff sim`` on the sources of this landing; CI figures in the README).
   * - R28
     - The stress row ran at ff_hot alone; at slow transistors, −40 C and 1.98 V the vrefh
       switches read 2.132 V and the bootstrap 2.063 V.
     - serious
     - The stress row runs at ss_cold and ff_hot, both with vdda and vddd at 1.98 V
       (``at = {vdd = 1.98, vddd = 1.98}``); the plates' dip mended at its cause (R32); the
       bootstrap's Mdis at 0.6 µm and its cascode Mgc an lvt device; the dac_sw's six holding
       MIMs, needless once no plate floats at the sample, removed.
     - The stress row at both corners.
     - Met at both (figures in R27); doc/failures.md holds each attempt.
   * - R29
     - vdda and vddd were never simulated apart.
     - medium
     - Four corners with the rails at opposite ends in runs/recorded.toml, for the comparator's
       three benches and the bootstrap (``make rails-apart``); the bootstrap's settled error with
       vddd above vdda is a row of its own, bootstrap_settle_rails.
     - doc/runs.md, the rails apart; the row bootstrap_settle_rails.
     - The comparator meets its rows at all four. bootstrap_settle_rails misses at fast 85 C
       (0.328 LSB against 0.25) after five recorded attempts and stands in
       ``signoff/pending``; it meets at slow −40 C (0.241 LSB).
   * - R30
     - The bootstrap's rows stood at ss_cold as their worst, while slow transistors at 85 C and
       1.62 V read 84.1 ohm and 0.211 LSB.
     - medium
     - bootstrap_ron runs at ss_cold at both −40 C and 85 C; bootstrap_settle_slow_hot and
       bootstrap_thd_slow_hot hold the other two rows at 85 C; reasons corrected.
     - The three rows at that crossing.
     - Met: 84.2 ohm, 0.177 LSB, −81.9 dBc (``signoff sim``, this landing's cell).
   * - R31
     - CI had no room for a slower host.
     - serious
     - ``patience = 3``; ``.ci/run`` prints the simulations' summed time (tools/sim_time.py);
       the power bench over two conversions after the first (88.52 against 88.45 µW over four,
       0.08 %); trtol 2 and 3 tried and not kept (doc/runs.md).
     - CI's wall time and summed simulation time in each landing's note.
     - Not met: 3,923 s and 24,578 s of simulation on this machine at e56c5db, which ran the
       same simulations about 1.3 times slower than the landing's host; about 49 minutes there by
       that ratio (an estimate, doc/runs.md).
   * - R32
     - The pairs returned to vcm on the edge that starts the sample, so each plate floated
       while the sampling switch dragged the top plate (plates −0.153 to 1.583 V at slow −40 C
       1.98 V).
     - serious
     - The pairs return at the falling edge of cycle 12, once d11 is captured, and a top-plate
       reset switch (xschem/top_reset.sch, driven by the logic's new output rtop) holds both top
       plates at vcm until the rising edge that starts the sample, and through reset.
     - tests/rtl/tb_order.sv (the pairs' return and rtop at their edges), tb_reset.sv, the
       logic's transistor test; the planted slip logic_return_with_sample; the stress row, which
       prints each plate's range.
     - Met: plates 0.207 to 1.583 V at slow −40 C 1.98 V and 0.213 to 1.585 V at ff_hot.
