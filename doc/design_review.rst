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
     - Logic in place; dc_linearity and the crossing run pending.
   * - R3
     - The vcm bottom-plate switch does not conduct at ss_cold with vddd 50 mV low; plates stall
       short of vcm, a gain error that moves with vddd.
     - serious
     - lvt devices or a boosted gate on the vcm switch; within 0.5 mV of vcm by the sampling
       instant at ss_cold, vddd 1.57 V.
     - Row dac_vcm of the project's configuration (benches/dac_settle.sp, ss_cold, vddd
       1.57 V); supply_bounce at ss_cold.
     - The vcm switch is an lvt pfet with its gate driven to vss. dac_vcm reads 7.3e-6 mV
       (limit 0.5) at ss_cold on the schematic. supply_bounce is pending.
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
     - Pending: the stress bench is not built. The boost ramps behind the plate (the switch and
       its dummy read at most 1.90 V in a scratch run at ff_hot), but the cell's pull-down and
       buffer devices read up to 2.58 V there (doc/failures.md).
   * - R6
     - The bootstrap's budget lines could not be met and did not guard SNDR.
     - serious
     - C_u = 2 × 2 µm; Ron ≤ 100 Ω at ss_cold; distortion ≤ −70 dBc at 0.98 MHz; settled DC
       error after 1.5 T ≤ 0.25 LSB.
     - A bootstrap distortion bench at ss_cold and ff_hot (recorded); dc_linearity.
     - C_u = 2 × 2 µm in the array (tests/test_cdac.py). Rows bootstrap_ron (54.4 Ω at
       ss_cold) and bootstrap_settle (0.121 LSB worst, at ss_cold) are met on the schematic.
       The distortion run and dc_linearity are pending.
   * - R7
     - supply_bounce read whole codes of a noiseless transient, so the mean shift could only
       read 0, 1 or 2 LSB.
     - serious
     - Dither the input by (k + ½)/8 LSB on conversion k, quiet and bouncing; print the absolute
       shift of the mean.
     - supply_bounce, and a test of its measurement with a known shift.
     - Pending: the bench lands with the converter.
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
     - Pending: the stress bench is not built (see R5).
   * - R11
     - The stress limit could not be met with vddd 50 mV above 1.98 V.
     - serious
     - No rail above 1.98 V at its peak in the stress bench (vdda 1.98 V, vddd 1.93 V ± 50 mV).
     - The stress row.
     - Pending.
   * - R12
     - The stress bench left out the return of the pairs to vcm at cycle 0.
     - serious
     - The stress bench is the whole converter with the logic driving smp and the pairs.
     - The stress row.
     - Pending.
   * - R13
     - The first sample after power-up starts from 0 V, a 1.5 V step.
     - serious
     - The stress bench starts at power-up with top plates and boot capacitors at 0 V, first
       sample at 1.5 V.
     - The stress row.
     - Pending.
   * - R14
     - supply_bounce can run past the sign-off's 30-minute limit for one run.
     - medium
     - A bench whose cycles at the measured ss_cold rate exceed 20 minutes gets ``minutes`` of
       twice that.
     - The CI log of the landing with every bench in it.
     - Pending: at the measured 16.9 s a cycle at ss_cold, supply_bounce (about 221 cycles)
       would take about 62 minutes, so it must be split into parallel runs first (R19) and then
       get its ``minutes``. The bench is not built yet.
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
     - dac_settle reads 0.0124 LSB (limit 0.5) on the schematic; the stepped-input run is
       pending.
   * - R17
     - The stress row failed on parts that hold no boosted node: the NOR output latch held a
       node up to 2.11 V at ff_hot, and plain gates kick past their rail.
     - serious
     - The output latch is cross-coupled inverters set by nfets, with no series devices; the
       stress row judges devices against 1.98 V plus a reference inverter's printed overshoot.
     - Row comp_held_node (benches/comp_decision.sp, every corner); the stress row.
     - comp_held_node reads 10 mV (no node held above vdda) at every corner on the schematic;
       node_peak_v is 2.095 V at ff_hot, a 53 ps kick. The stress row is pending.
   * - R18
     - supply_bounce is blind at mid-scale, where the vcm-return error does not show.
     - medium
     - supply_bounce converts a fixed input at +0.85 of full scale.
     - supply_bounce at every corner, and a recorded run with the vcm switches at half width.
     - Pending: the bench is not built.
   * - R19
     - The logic's transistor run depended on the time step: at ss, 85 C, 1.62 V a flip-flop
       took a late D and the first conversion was flagged valid.
     - serious
     - ``.option klu trtol=1`` in every deck that carries the logic (tests/cases/, the
       whole-converter benches).
     - tests/test_logic_tran.py at five crossings, ss 85 C 1.62 V among them; the half-step
       and tenth-reltol records.
     - The logic's test passes at the five crossings. Half the step or a tenth of reltol moves
       no edge by more than 25 ps and changes no code (logic alone, tt and ss 85 C). The
       whole-converter records are pending.
