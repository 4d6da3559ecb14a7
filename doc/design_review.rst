Design review of pirouette-sar
==============================

The findings of the design review of the plan (the project's architecture), R1 to R19, each with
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
       devices left boosted over a falling bottom node. The reworked cell reads 2.002 V
       worst in the converter (`signoff sim signoff/sar.toml stress --corner ff_hot` on the sources of 15832e2), within the limit; the row as a whole is missed on the
       comparator and the largest dac_sw (R17) and stands in ``signoff/pending``.
   * - R6
     - The bootstrap's budget lines could not be met and did not guard SNDR.
     - serious
     - C_u = 2 × 2 µm; Ron ≤ 100 Ω at ss_cold; distortion ≤ −70 dBc at 0.98 MHz; settled DC
       error after 1.5 T ≤ 0.25 LSB.
     - A bootstrap distortion bench at ss_cold and ff_hot (recorded); dc_linearity.
     - C_u = 2 × 2 µm in the array (tests/test_cdac.py). bootstrap_ron reads 57.6 Ω at ss_cold.
       bootstrap_settle is missed since the stress rework (0.334, 0.455 and 0.648 LSB at ss_cold,
       tt and ff_hot, a 0.1 % gain in the held sample) and stands in ``signoff/pending``; the
       turn-off holds within 47 ps over the input range. dc_linearity is met at every corner;
       the distortion run is not made yet.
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
     - The logic is one adder (rtl/sar_logic.sv), 233 cells, 2,958 transistors. The whole
       converter costs 16.0 s a clock cycle at tt and 16.9 s at ss_cold (conversion bench, 52.3
       cycles, three corners side by side on 8 cores), so one conversion takes about 210 to
       220 s. The planted faults aim at comp_offset and dac_settle, benches of seconds to two
       minutes.
   * - R10
     - The top plate starts from the previous sample (0.3 to 1.5 V), not 0.9 V, when the
       bootstrapped switch turns on; a boost sized from 0.9 V overstresses the gate.
     - serious
     - The plate is taken to start from the previous sample; a stress bench at ff_hot alternates
       the input between both extremes.
     - The stress row.
     - benches/stress.sp alternates the inputs between 0.3 and 1.5 V from a first sample at
       1.5 V and judges every transistor of the three cells. Its first run read 2.426 V at the
       bootstrap; the reworked cell reads at most 1.99 V in the converter. The row is missed
       (see R17) and stands in ``signoff/pending``.
   * - R11
     - The stress limit could not be met with vddd 50 mV above 1.98 V.
     - serious
     - No rail above 1.98 V at its peak in the stress bench (vdda 1.98 V, vddd 1.93 V ± 50 mV).
     - The stress row.
     - The bench's rails peak at 1.9805 V, printed as rail_peak_v.
   * - R12
     - The stress bench left out the return of the pairs to vcm at cycle 0.
     - serious
     - The stress bench is the whole converter with the logic driving smp and the pairs.
     - The stress row.
     - In place. The return to vcm kicked the dac_sw drivers' nodes up to 2.096 V; the reworked
       driver holds them within 2.034 V, still above the limit at b9.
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
     - supply_bounce runs its quiet and bouncing halves side by side (118 cycles each, 21.4 s a
       cycle at ss_cold on the loaded machine, 38 to 42 minutes) and gets ``minutes = 84``;
       dc_linearity runs two simulations of three inputs side by side (52 cycles each, about 19
       minutes) and needs none.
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
     - comp_held_node reads 10 mV (no node held above vdda) at every corner on the schematic;
       node_peak_v is 2.095 V at ff_hot, a 53 ps kick. The stress bench carries three reference
       inverters (on the clock's edges on each rail, and on a pair line), the highest reading
       2.006 V. The row is missed: the comparator's output inverters read 2.060 V, their gates on
       latch nodes kicked about 80 mV above vdda as clkc rises, and the largest dac_sw 2.034 V
       (doc/failures.md); it stands in ``signoff/pending``.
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
     - The logic's test passes at the five crossings. Half the step or a tenth of reltol moves
       no edge by more than 25 ps and changes no code (logic alone, tt and ss 85 C). Each
       whole-converter bench at half its step is recorded in doc/runs.md.
