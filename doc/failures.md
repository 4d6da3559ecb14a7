# Design failures

Each design failure met while building pirouette-sar, with its cause and its fix. Newest last.

## The weight search found no weights at all
Seen: the first branch-and-bound of tools/weights.py ran for minutes and, with a floor of k >= 0.3,
returned nothing.
Cause: with ten capacitors and 512 < W <= 544 there is only about one bit of redundancy to share
out, and the layout rules make every column MSB leave the same redundancy, the lowest column MSB's
weight, so no set reaches k = 0.3 (the best is 0.0203); and the search did not prune branches that
could no longer reach W > 512.
Fix: the search bounds each branch by what it can still reach (no capacitor above the running sum,
so at most a doubling a capacitor) and by the best tolerance found; it runs in about 3 s, and a test
compares it with an exhaustive enumeration on small arrays.

## Comparator: latch node kicked above vdda at the start of reset
Seen: in the comparator's decision fixture at tt the latch output node held high rose to 2.13 V
when reset began (vdda 1.8 V).
Cause: the node that had fallen is pulled up by its reset device and couples through the
cross-coupled pair into the node held high.
Fix: an equaliser (0.42/0.15) between the two latch outputs, on during reset.

## Comparator: integrating node overshoot and noise at ff_hot
Seen: the integrating node dp reached 2.07 V at tt, and the noise estimate at ff_hot was 0.55 mV,
above the 0.5 mV design value.
Cause: too little capacitance on the integrating nodes: the clock edge kicked them, and the
integration time was short, so little noise was averaged out.
Fix: a 3 x 3 um MIM capacitor (about 20 fF) on each integrating node: 0.43 mV at ff_hot.

## Comparator: input capacitance near its 50 fF budget
Seen: 48 fF into one input with the pair 12/0.5, from an AC run at 10 MHz at ff_hot with clkc high.
Cause: the input pair sized for offset alone.
Fix: input pair 10/0.45 in 4 fingers: 36 fF worst, offset sigma 2.60 mV (30 samples at tt).

## Comparator: nodes above vdda at ff_hot, against the device stress rule
Seen: in a transient of the decision fixture at ff_hot (vdda 1.98 V) the output latch's stack
node reached 2.11 V Vds, and the integrating nodes 2.08 to 2.13 V; the kit's own clock buffer's
output reached 2.015 V in the same run.
Cause: clock and input edges couple internal nodes of static and dynamic gates above their rail,
so "a plain gate reads at most 1.98 V" does not hold on this kit at the fast corner. The stack
node of the NOR latch is the one that stays there (next entry); the rest are kicks that decay.
Fix: the output latch was replaced (next entry), and the stress row judges every device against
1.98 V plus the printed overshoot of a reference inverter of the kit's cells. The remaining kicks
at ff_hot are dp and dn at 2.095 V for 53 ps and ln and lp at 2.064 V for 180 ps, against 2.015 V
for 70 ps at the kit's clkbuf_4 (comp_decision at ff_hot, schematic); the stress bench is not
built yet.

## Comparator: output-latch node held above vdda
Seen: with the NOR SR latch, the node between the two series pfets of each NOR sat 105 to 162 mV
above vdda at the end of an evaluation (tt, ss_cold) and peaked at 2.11 V at ff_hot.
Cause: that node is cut off from both rails while the output is high and its set input is high,
so it keeps the kick of the output's rising edge until the next reset.
Fix: cross-coupled keeper inverters set by nfets from sp and sn (2/0.15 against a 1/0.15 keeper
pfet), with no series devices, so every node is driven at all times. comp_decision now prints
held_margin_mv (row comp_held_node): 10 at every corner, against about -105 mV (tt) and -162 mV
(ss_cold) for the old latch. Decision time at ss_cold fell from 1.12 to 1.02 ns.

## Comparator bench: a node held at the rail read as above it
Seen: a first held-node figure (vdda less the node, against a min of 0) read -0.005 mV for nodes
driven to the rail; outn read 1.980003 V on a 1.98 V rail.
Cause: the solver's tolerance is about reltol times the voltage, 2 mV at 1.98 V.
Fix: the figure is the margin to 10 mV above vdda.

## Logic: a new pair moved briefly towards the previous decision's side
Seen: in the first transistor run of the synthesised logic at tt, on the falling edge that moves a
pair, the pair's output pulsed up to 1.02 V (at 1.8 V) on the side of the previous decision.
Cause: the pair-select flip-flop and the comparator-capture flip-flops change on the same edge;
where the select was the faster, the pair saw the old decision for a gate delay.
Fix: the pair drive is enabled by a window, the low phase of clk delayed through five of the kit's
delay cells, so a decision reaches its pair only once it has settled; the wrong side now peaks at
18 mV at tt and 11 mV at ss. The pairs move 1.3 to 1.5 ns after the falling edge at tt, 2.3 to
2.7 ns at ss, -40 C, 1.62 V, which comes out of the DAC's settling time.

## Logic: ngspice aborts at ss, -40 C, with the kit's dlygate4sd3_1
Seen: a fatal BSIM4 model check (Dsub < 0, Pclm <= 0) at the ss corner, -40 C.
Cause: that cell's 0.42/0.5 um hvt pfet falls outside the model's valid range there.
Fix: the delay chain uses dlygate4sd1_1, whose transistors are of sizes the other cells use.

## Logic: synthesis check reported undriven outputs
Seen: Yosys's check flagged every output of the mapped netlist as undriven.
Cause: Yosys did not know the kit cells' pin directions.
Fix: the synthesis script reads the Liberty as black boxes first (read_liberty -lib).

## Logic: a flip-flop took a late D at ss, 85 C, 1.62 V
Seen: the logic's transistor test at ss, 85 C, vddd 1.62 V with `tran 0.5n` at the default
tolerances flagged the first conversion valid; its edges moved by up to 359 ps against a settled
run at the other crossings.
Cause: at the default trtol of 7 the time step is too coarse for the kit's flip-flops, so the
record shows a capture that no flip-flop makes.
Fix: `.option klu trtol=1` in every deck that carries the logic. Half the step or a tenth of
reltol then moves no edge by more than 25 ps and changes no code, and KLU keeps the wall time at
0.7 to 1.0 times that of the defaults although the time points nearly double.

## dac_sw: an nfet vcm switch does not conduct at ss_cold
Seen: an nfet_01v8_lvt of 10 um as the vcm switch measured 74.5 kohm at ss_cold with vddd 1.57 V.
Cause: with the plate at 0.9 V its gate-source voltage is only 0.67 V, and the body effect raises
its threshold to about that.
Fix: an lvt pfet with its gate driven to vss, so its gate-source voltage is 0.9 V whatever vddd
is. The pfet_01v8_lvt has no model below L = 0.35 um ("could not find a valid modelname"), so it
is drawn at 0.35 um.

## dac_sw: stack node of the driver kicked below vss
Seen: an nfet of the NAND that makes gcb saw 2.19 V Vds at ff_hot.
Cause: with gh at the bottom of the stack, the middle node floated when y fell first, and the
falling gh edge kicked it to -0.21 V.
Fix: the input that falls first (y, hi, lo) is placed at the bottom of each stack.

## dac_sw: driver node kicked above vddd
Seen: gh reached 2.17 V at ff_hot from the gcb edge.
Cause: coupling through the wide devices between the two nodes.
Fix: a stronger holder on gh and minimum-width coupling devices, which brought b9 to 2.062 V
(the next entry takes it further).

## dac_sw: driver nodes kicked past the rails at the return to vcm
Seen: in the first whole-converter stress run at ff_hot, 2.096 V across Mgp1 (Vgd) in every b0 to
b5 cell, and 2.03 V on Myp3, Myn3 and Min.
Cause: the small cells' driver nodes carry 2 to 6 fF. At the return from vrefl, glb rose in about
50 ps, lifted l1 through Mln1 and pushed gcb 90 mV over vddd, and the falling gl pushed the unheld
y 40 to 55 mV below vss. At the return from vrefh, gcb floated while both pfets turned off and
rose 165 mV over vddd.
Fix: MIM capacitors of 9 to 20 fF on y, gcb, gh, gl and glb; Mlp1 at minimum width up to b8 and
Mhp1 halved, so glb and gh rise more slowly; wider return drivers. The whole-converter stress run
with this cell read 2.008 V at Mgp1 of the small cells, but 2.034 V at b9, where gcb is kicked
about 50 mV below vss (it read 2.016 V before). It stands open under the stress row.

## dac_sw: a slower return lets a large plate follow the top plate below vss
Seen: slower return edges (long pull-ups, a starved glb, bigger capacitors) raised Mh's Vgd on b9
from 2.05 to 2.10 and then 2.22 V in a cell-level scratch bench.
Cause: the plate floats between Ml turning off and Mc turning on while the sampling switch drives
the top plate, and a 2.4 pF plate follows it almost volt for volt, down to -0.12 V.
Fix: the return path grows with scale on the large cells (Myp, Mgn1 and Min at 0.1 a unit of
scale), which gave 1.87 V on b9 in the scratch bench.

## A MIM capacitor with MF above 1 simulated as one unit
Seen: a scratch deck with `MF=256` on cap_mim_m3_1 settled perfectly.
Cause: the kit's model reads only w, l and mult, so MF is ignored without a warning.
Fix: repeat the instances (as the array does) or use the array's own netlist in every bench.

## Bootstrap: the step collapsed at the switch's turn-off edge
Seen: the bootstrap bench stopped with "Timestep too small" at a falling edge of smp.
Cause: trapezoidal integration rings on the boosted gate's fast fall.
Fix: the bench runs `.option method=gear reltol=1e-4`.

## Bootstrap: a longer switch made the sampled error worse
Seen: a first cut of 44/0.35, sized from a scan with an ideal gate drive to balance body effect
against overlap feedthrough, read 0.86 LSB of differential sampled error at tt.
Cause: the channel charge grows with L and adds to the error instead of cancelling it.
Fix: a minimum-length switch (20/0.15, 0.55 LSB) plus a long-channel dummy (1.2/8, source and
drain on the plate, gate on the boosted node) whose charge cancels the switch's overlap
feedthrough: under 0.13 LSB at every corner.

## Bootstrap: a bulk tied to the boot capacitor's bottom node
Seen: about twice the sampled error of a bulk at vss, in the scan with an ideal gate drive.
Cause: the bulk swings from 0 V in the hold to the input while tracking, and couples through the
drain junction.
Fix: the switch's bulk stays at vss. A pfet dummy with its n-well on the plate was also tried and
dropped, because its charge hardly depends on the input.

## Bootstrap: the previous sample leaked into the next
Seen: a zero input read 0.08 LSB at ff_hot after a +0.54 V sample.
Cause: the gate's charge in the hold depends on the plate voltage, which shifts the next boost.
Fix: a 38 x 38 um boot capacitor, a 4 um recharge pfet, a 0.42/1 lift device and a slower release
of the discharge device (0.42/4).

## Bootstrap bench: a shared vcm coupled the resistance switch into the pair
Seen: giving the on-resistance switch its own array moved the sampled error at tt from 0.09 to
0.38 LSB.
Cause: that array's sink and turn-off kicked the pair's vcm at their sampling instant.
Fix: the on-resistance switch has its own vcm source, and the dummy was retuned from 2/8 to 1.2/8.

## Bootstrap: devices past the stress limit at ff_hot
Seen: the whole-converter stress bench at ff_hot read 2.426 V on Min and Mgpf (Vgs), 2.380 V on
the release inverter Mr1p and 2.329 V on the cascode Mgc, against 1.98 V plus a kit inverter's
21.6 mV overshoot. The switch itself read 1.87 V: the boost stays behind the plate.
Cause: at turn-off the discharge device dropped the capacitor's bottom node bb fast while the top
switch lost its drive and the gate pull-down acted at once, so the gate was left boosted above a
falling bb. At turn-on bb was pulled below vss while the gate drew its charge through a discharge
device already letting go, and the long release inverter's gate coupled smp's edges into its
weakly held node.
Attempts: starved buffers, a weaker top switch and a stronger discharge device (earlier scratch
runs) each left the excess or raised the sampled error to 2 LSB. A two-phase turn-off (a weak
discharge device, the gate pull-down delayed about 5 ns by a poly resistor and a MIM capacitor,
a hold device on bb at turn-on, a slower recharge device, a 30 x 30 um boot capacitor) read
1.990 V worst in the whole converter and met its own rows, but its switch turned off 2.9 ns after
smp at 1.44 V and 5.6 ns after it below 1.2 V (30 ps apart at every input before), several mV at
0.98 MHz.
Fix: the turn-off is referred to bb. Mtop and a new nfet Mgb form an inverter powered by the boot
capacitor, and Mgpt with Mgpf a second one back to gp, so the pair is a latch. At turn-off a
driver kicks gp about 1 V above bb through a poly resistor and a MIM capacitor, the latch flips,
Mtop turns off and Mgb pulls the gate onto bb while Mdis takes bb down on the same edge; the slow,
stress-sparing phase of the delayed pull-down now comes after the switch is off. The switch turns
off 40 to 47 ps apart over 0.3 to 1.5 V at every corner, and every device of the cell stays
within the limit in a cell-level scratch bench at ff_hot (1.979 V). It costs the settled-error
row: 0.334, 0.455 and 0.648 LSB at ss_cold, tt and ff_hot against 0.25, a linear gain error of
about 0.1 % (the held difference about 1 mV short at full scale, 0.002 LSB at 0 V), with the
pedestal at ff_hot moving from -5.74 mV at 0.36 V to -7.24 mV at 1.44 V. A wider or narrower Mgb
and a weaker Mdis each left it above 0.58 LSB at ff_hot. The cause was the feedthrough dummy,
which this rework left out (the entry on the dummy below).

## Comparator: output inverters kicked above vdda in the converter
Seen: the whole-converter stress bench at ff_hot read 2.060 V (Vgs of Mi1n and Mi2n, Vgd of Mi1p
and Mi2p), against 1.98 V plus the reference's 25.6 mV.
Cause: the latch nodes ln and lp, precharged to vdda, are kicked about 80 mV above it through the
reset devices' gate-drain capacitance when clkc rises, for about 180 ps (the decision bench's
node_peak_v saw the same); the output inverters' gates sit on those nodes.
Fix: a 4 x 4 um MIM from each latch node to vss and a 1 x 1 um MIM from each to the tail, whose
fall on the same clkc edge pulls the nodes down (the entry on the latch-node kick below).

## Stress bench: the reference inverter missed the edges the cells see
Seen: the first stress run read 2.017 V at the dac_sw input devices whose gates are the pair
lines, against a reference inverter on vddd that never exceeded its rail.
Cause: vddd bounces high while clk is high, so an inverter driven by clk has its output high only
while vddd is low; the pair lines from the logic's cells rise while vddd is at its peak.
Fix: a third reference inverter, driven by a pair line, so that the allowance is that of a kit
gate on the edges the switches see. It read 2.006 V against 2.002 V for the clock's.

## supply_bounce: the vcm switches at half width move the mean no more than the design
Seen: supply_bounce at ss_cold read a shift of 0.125 LSB with the vcm switches at half width and
0.125 LSB with the design's (doc/runs.md), where the recorded run was to show a larger shift.
Cause: the vcm switch's gate goes to vss, so vddd's bounce does not change its |Vgs|, and at half
width its R·C of about 4.8 ns still settles each plate long before the sampling instant.
Fix: none in the circuit, which is the cause of the blindness. The recorded run stands as a miss.

## Whole-converter runs killed for memory
Seen: a supply_bounce simulation at ff_hot exited with signal 9 after 40 minutes, and the kernel's
log named the out-of-memory killer; ten to eleven whole-converter simulations were running.
Cause: each simulation of the whole converter holds about 2.2 GB from the end of its set-up (the
kit's models and some 6,000 transistors), whatever it saves, and the machine has 23 GB.
Fix: `make signoff` runs `signoff run -j 4`, so that at most eight simulations run at once (the
two side-by-side benches take two each), and the longest benches are listed first.

## Sign-off: the function row found no schematic of the logic
Seen: in the first whole `signoff run`, function_tt passed while the row function (every corner)
stopped with "schematic of sar_logic: there is no file build/xschem/sar_logic.spice", and the
conversion bench was never run at ss_cold or ff_hot; `signoff sim` at those corners had run.
Cause: the logic was listed as a [[cell]] with a `netlist` key, and a row held at every corner
looks for a schematic of each cell that its bench uses, falling back to the library's pattern.
Fix: the logic's transistor netlist is the cell's `schematic`; a scratch configuration with one
row at every corner on a bench that instantiates the logic then passed at all three corners.

## Bootstrap: the feedthrough dummy left out of the reworked cell
Seen: after the turn-off was referred to bb, bootstrap_settle read 0.455, 0.334 and 0.648 LSB at
tt, ss_cold and ff_hot, a held difference short of the input by about 0.1 % at full scale.
Cause: the rework dropped the dummy Md (drain and source on the plate, gate on the boosted node),
whose channel charge cancels the switch's input-dependent overlap feedthrough. Put back at its
old 1.2/8 it over-corrects at every corner (0.223, 0.275 and 0.148 LSB; +0.52, +0.64 and +0.35 mV
at full scale), because the latched turn-off injects less charge than the old one; at 0.8/8 it
leaves ff_hot under-corrected (0.157 LSB).
Fix: Md at 0.84/8, which splits the remaining error between ss_cold and ff_hot: 0.023, 0.097 and
0.129 LSB at tt, ss_cold and ff_hot (`signoff sim signoff/sar.toml bootstrap --corner C` on the
sources of 9d7bcd9). On-resistance at ss_cold rose from 57.6 to 59.6 ohm, because the dummy's
gate loads the boosted node, and the cell's worst device in the stress bench moved from 2.0022
to 2.0019 V.

## Comparator: the latch-node kick, three attempts
Seen: the latch nodes ln and lp at 2.064 V for 180 ps at ff_hot, and the output inverters on them
at 2.059 V in the converter's stress bench.
Attempts: a MIM alone on each latch node brought the decision bench to 2.003 V (4 x 4 um) and
1.997 V (5 x 5 um), but decision time at ss_cold rose to 2.07 and 2.66 ns and large inputs still
read 2.001 V. A slower release of the reset (a local buffer with a weak pull-up, a long pfet, a
transmission gate) left a weakly held node that was kicked to 2.03 to 2.59 V. Wider reset
devices raise the kick (2.092 V at 1 um, 2.117 V at 2 um), and without the equaliser ln reached
2.128 V at the start of reset.
Cause: the reset devices and the equaliser push their channel charge onto ln and lp as clkc
rises, and every weakly driven node in the cell is kicked the same way.
Fix: a 4 x 4 um MIM from each latch node to vss and a 1 x 1 um MIM from each to the tail. The
tail falls 0.5 to 1.2 V on the same edge and takes the nodes down with it, at much less cost in
decision time than more capacitance to vss. ln and lp now peak at 1.992 V in the decision bench
at ff_hot, and decision time at ss_cold is 2.43 ns.

## Comparator: the held-low output pulled below vss
Seen: with the latch-node kick mended, the keepers Mk read 2.026 V at small inputs and 2.036 V at
large ones in a scratch bench driven as in the converter; wider keeper nfets, narrower set
devices or 9 to 20 fF on the outputs left 2.002 to 2.025 V.
Cause: the output that falls couples into the one held low through the keepers' gates just as
the keeper holding it weakens.
Fix: an nfet follower (1/0.15, drain on vdda, gate on sp or sn) pulls the output being set high
while the set device pulls the other low; the set devices Ms at 1/0.15 and the keeper nfets at
1/0.15.

## Comparator: a new sample kicks the integrating nodes
Seen: after the latch nodes were mended, the stress bench read 2.037 V at the reset device Mr3
(Vgd), worst on the first sample after power-up; the landed cell read 2.035 V there as well.
Cause: the input pair draws channel charge from dp and dn when the top plates jump at the start
of a sample, while the 0.42 um reset device holds them. A capacitor from the tail to vss made it
worse (2.044 to 2.049 V), and the reset devices at 2 um alone kicked sn to 2.007 V at the start
of reset.
Fix: Mr3 and Mr4 at 1.5/0.15 and the integrating MIMs at 6 x 6 um (about 75 fF). Every device of
the comparator then read 1.9967 V or less in the stress bench (`signoff sim signoff/sar.toml
stress --corner ff_hot` on the sources of 0edde79), noise fell to 0.25, 0.19 and 0.30 mV at tt,
ss_cold and ff_hot, and offset sigma read 2.57 mV.

## dac_sw: the b9 vcm switch's gate pulled below vss
Seen: the stress bench read 2.031 V on the b9 cell, its gcb 37 to 50 mV below vss.
Cause: about 0.8 ns after the return to vcm the sampling switch pulls the top plate by up to 0.9 V
in 0.2 ns; the 2.4 pF b9 plate follows it by 0.74 V although Mc is on, and the charge reaches gcb
through Mc's gate, held only by the nand's two series nfets (about 210 ohm). A wider nand
pull-down moved the dip from 37 to 27 mV and kicked gh to 2.10 V through Mgn1; a four-input nor
for y at minimum sizes let gh's edge lift the new ghb 45 mV over vddd; a gcb inverter with a
narrow pfet let y's rise lift gcb 43 to 47 mV.
Fix: gcb is driven by one inverter from y (nfet 0.4 a unit of scale, at least 1 um, pfet at least
as wide), and the vrefh interlock the nand carried moves into y, a four-input nor with the
inverted gh at the top of its stack and a 2 x 2 um MIM on that node. b9's worst device reads
1.9999 V, and every dac_sw device not gated by a pair line 2.0021 V or less; Mc turns on 0.55 ns
after its pair line at ff_hot (0.38 ns before) and 1.39 ns at ss_cold (0.94 ns), and dac_settle
reads 0.0170 LSB at ss_cold (`signoff sim` on the sources of 8bf9a47).

## Stress bench: one pair line's reference for twenty lines
Seen: with the comparator and b9 mended, the dac_sw input devices read up to 2.0105 V, exactly
the peak of their own pair lines, against a reference inverter on ph0 that read 2.0064 V.
Cause: the logic's cells kick each pair line about 30 mV over vddd as vddd steps up with the
clock; the lines' peaks differ with their driving cell and load (2.0045 V on ph0, which carries
the reference, to 2.0105 V on ph7 in one run), and the reference on ph0 alone stood for the
lowest. The bench's rails also peaked at 1.9805 V, 0.5 mV over the 1.98 V that no rail may pass.
Fix: tools/stress.py writes a reference inverter on every pair line beside the clock's two, with
their checks, so that each input device is judged against a kit gate on the edges it sees; the
rails' sources stand 1 mV under 1.98 V. Inverters on smp and clkc were tried and not kept: the
lines read 1.980 V, but the inverter on clkc kicked its own output to 2.024 V, an allowance that
no device of the converter needs.

## bootstrap_thd: a record rounded to six or seven digits
Seen: the distortion bench's first records held the plates' voltages to six digits (echo) or
seven (meas), a floor near −90 dBc, and `wrdata` of the 64 held samples wrote nothing.
Cause: echo and meas round their results, and wrdata writes a vector against the plot's time
scale, which the samples' vector does not match.
Fix: the deck measures the difference topp − topn directly, collects it in a vector and writes
it with `setscale index` first, nine digits a sample.

## Recorded runs: the half-step patch no longer applied
Seen: `make run-half-step` stopped at once, its patch rejected by the trimmed stress bench.
Cause: the patch carries the decks' context, and the stress bench changed under it.
Fix: the patch typed out again from the decks, and a test that every patch of runs/ applies to
the tree as it is, without offset or fuzz.

## Bootstrap: a gain of the held sample with vddd above vdda
Seen: `make rails-apart` read bootstrap_settle at 0.254 LSB (ss, -40 C) and 0.274 LSB (ff, 85 C)
with vdda at 1.62 V and vddd at 1.98 V, against 0.25 (doc/runs.md). The error grows with the
input and the held difference is larger than the input, about 0.05 % at ±1.08 V.
Cause: the turn-off kick (Ck from sk, a swing of vddd) and the pull-down of the boot capacitor's
bottom node (Mdis, gate on sk) scale with vddd, while the boost and the switch's charge scale with
vdda, so the share of the switch's charge left on the plate moves with the rails' difference.
The reverse split reads 0.055 and 0.049 LSB, and both rails at 1.98 V 0.033 LSB.
Attempts (`signoff sim` at both split corners, scratch copies of the cell; the other rows run
beside them):
1. Ck at 4 x 4 um: 0.133 and 0.088 LSB, but bootstrap_settle at ff_hot rose to 0.77 LSB, the
   weaker kick no longer flipping gp over the fast Mgpf in time.
2. Mgpt at 3 um: 0.251 and 0.267 LSB; its leakage at 85 C lifted gp in tracking, and ss at 85 C
   read 118.6 ohm.
3. Mgpt at 6/0.3 um: 0.228 and 0.182 LSB, but ss at 85 C read 104.5 ohm and 0.259 LSB.
4. Mdis at 0.42 um: 0.210 and 0.413 LSB.
5. Mdis at 0.6 um, the cell kept for the stress row: 0.241 and 0.328 LSB.
Fix: none that keeps the rows at the three corners and at slow 85 C. The case is kept as the row
bootstrap_settle_rails and stands in `signoff/pending` with 0.328 LSB. The error is a gain,
which dc_linearity's best-fit line removes and which adds no noise or distortion.

## Bootstrap: gp kicked 2.06 V over the boot capacitor's bottom node
Seen: the stress deck at slow transistors, -40 C and 1.98 V on both rails read Mgb's gate and
Mgpf's drain 2.062 V over bb at the switch's turn-off, against an allowance of 43.6 mV from the
clock's reference there, and Mgc 2.036 V drain to source with the input at 1.5 V.
Cause: Mdis pulls bb down while the kick through Ck still holds gp up and Mgpt, whose gate is
the falling g, has not yet pulled gp onto bt; and Mgc's source sits a threshold under vdda,
highest at slow -40 C with body effect.
Attempts (a scratch deck of the bootstrap bench at that corner for the peak, then the cell's
rows): Ck at 4 x 4 um (2.003 V, but bootstrap_settle 0.77 LSB at ff_hot); Mgpt at 3, 4 and 6/0.3
um (2.00 V, but ss at 85 C read 104 to 119 ohm and ff at 85 C up to 77 ohm); Mdis at 0.42 um
(2.002 V, but the split rails' gain at ff 0.413 LSB).
Fix: Mdis at 0.6/0.15 (2.014 V at the turn-off) and Mgc an lvt device. The stress row reads
1.9656 V at slow -40 C 1.98 V and 1.9796 V at ff_hot, the bootstrap 1.9656 and 1.9792 V.

## Plates floating at the return while the sampling switch closed
Seen: the stress deck at slow transistors, -40 C and 1.98 V read the vrefh switches' Mh at 2.132 V
gate to drain on b8, the plates between -0.153 and 1.583 V.
Cause: the pairs cleared and smp rose on the same edge, so each plate floated between its
reference switch turning off and its vcm switch turning on (1.39 ns at ss_cold) while the
sampling switch pulled the top plate by up to 0.9 V. Returning the pairs earlier alone would have
left the top plate to float back to the previous sample and jump by up to 1.2 V at the sample.
Fix: the pairs return at the falling edge of cycle 12, once d11 is captured, and a top-plate reset
switch on each side (an lvt pfet 32/0.35 to vcm, its gate driven to vss) holds the top plates at
vcm until the rising edge that starts the sample. The sampling switch now closes onto plates held
at vcm and moves the top plate by at most 0.6 V. The plates read 0.207 to 1.583 V at slow -40 C
1.98 V and 0.213 to 1.585 V at ff_hot, and the logic went from 190 to 184 cells, the return's
gate replacing the clear of the stored pairs. The dac_sw's six holding MIMs, added against the
kicks of this race, were then removed: the stress row and dac_settle read the same without them
(1.9653 and 1.9796 V, 0.0139 LSB).

## Bootstrap: the settled error at fast transistors and -40 C
Seen: run at both ends of the temperature range at every process corner, the bootstrap bench read
0.306 LSB at ff, -40 C, 1.98 V with the landed cell (a held difference of 1.07935 V for 1.08 V, a
gain of about 0.9994) and 0.336 LSB with the mended one, against 0.25.
Cause: not traced further than its form. It is the same turn-off charge split as the split-rail
case, with the fastest devices.
Fix: none yet. The case is listed here and in doc/runs.md; the rows hold at the three corners and
at slow 85 C.

## comp_offset: a bisection step left the comparator unresolved
Seen: at ss, -40 C, vdda 1.62 V and vddd 1.98 V, sample 20 of comp_offset stopped at its
thirteenth step with both outputs low at the 27 ns read, so the row was not measured there.
Cause: the step at −3.066 mV lay within about 1 µV of the sample's trip point, where the latch
nodes stayed near 0.65 V for the 16.7 ns of evaluation before the read. A noiseless latch takes
longest exactly at its trip point, and the search treated the open answer as a broken run.
Fix: past the first two steps an answer still open at the read ends the search with that input
as the trip point, and the log says so; an open answer at ±40 mV or a measure that did not run
still fails.
