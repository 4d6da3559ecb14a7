v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM latch and set-reset output latch, supply vdda only, vss ground.
clkc low: reset (dp, dn, ln, lp precharged to vdda; sp, sn low; the output latch holds the last decision).
clkc high: evaluate. inp > inn: dp falls faster, ln falls, sp rises, outn falls, outp rises (outp = 1, outn = 0).
The decision stays on outp/outn through the reset phase until the next evaluation changes it,
so the logic captures it on the falling edge of its clock.
Junction areas: the kit symbols' ad/as/pd/ps expressions (0.29 um diffusion per finger end).
Wire loads: every internal net stays inside this small cell; estimated at 1 to 2 fF each, below the
device and MIM capacitance on every node (the integrating and latch nodes carry MIM), so none is drawn.
The output route to the logic is an estimated load of the top level.} -200 -760 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -380 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {devices/ipin.sym} -200 -340 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {devices/ipin.sym} -200 -300 0 0 {name=p3 lab=clkc sim_pinnumber=3}
C {devices/opin.sym} -200 -260 0 0 {name=p4 lab=outp sim_pinnumber=4}
C {devices/opin.sym} -200 -220 0 0 {name=p5 lab=outn sim_pinnumber=5}
C {devices/iopin.sym} -200 -180 0 0 {name=p6 lab=vdda sim_pinnumber=6}
C {devices/iopin.sym} -200 -140 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mr3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {Mr3, Mr4: reset of the integrating nodes, 1.5/0.15.
A new sample moving the inputs pushes M1's and M2's
channel charge into dp and dn; at 0.42 um the first
sample after power-up kicked dp 58 mV above vdda} -60 -520 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mr1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l5 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l6 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l7 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {Mr1, Mr2: reset of the latch nodes,
minimum 0.42/0.15: ln/lp reach 97.5 % of vdda
about 1 ns into the reset at ss_cold} 150 -520 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l11 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {M5, M6: latch PMOS 3/0.25, restore the
winning node to vdda; L 0.25 like the latch
NMOS, which cuts their offset share} 350 -520 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Meq L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l13 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l14 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l15 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {Meq: equaliser 0.42/0.15, ties ln to lp
in reset, so the node that rises does not
kick the held-high node above vdda} 560 -520 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M6 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l17 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l19 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l20 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=Mr2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l21 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l23 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=Mr4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l25 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l26 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l27 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l28 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M3 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l29 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l30 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l31 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {M3, M4: latch NMOS 3/0.25: regeneration
gm; L 0.25 for matching (their offset is
divided by the integration gain)} 470 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M4 L=0.25 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l33 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l34 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l35 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -200 0 0 {name=Cx1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 0 {name=l37 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Cx1, Cx2: MIM 6 x 6 um (about 75 fF) on
each integrating node: a longer integration
lowers the noise (0.5 mV design at ff_hot),
and the clock and input kicks on dp/dn} -60 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -200 0 0 {name=Cx2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l39 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=0.45 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l41 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l42 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 sig_type=std_logic lab=vss}
T {M1, M2: input pair 10/0.45, 4 fingers: 4.5 um2
each for offset (the pair alone about 2.5 mV sigma),
input capacitance under 40 fF} 470 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2 L=0.45 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l46 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Mt L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l49 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 620 170 0 1 {name=l50 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 230 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l52 sig_type=std_logic lab=vss}
T {Mt: tail switch 6/0.15, 2 fingers: sets the
integration rate (decision 2.4 ns at ss_cold,
design 3 ns); minimum L for a sharp start} 670 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=Mi1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l53 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l54 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l55 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=Mi1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l57 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l58 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {Mi1, Mi2: output inverters, 1/0.15 both: the
same load on ln and lp whatever decision is held;
NMOS stronger than PMOS, so each trips only
when its latch node falls well below mid-rail} 1500 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=Mi2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l61 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1820 -430 0 1 {name=l62 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1820 -370 0 1 {name=l63 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 -400 0 1 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=Mi2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l65 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l66 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l68 sig_type=std_logic lab=vss}
T {output latch: cross-coupled inverters, set by nfets from sp and sn.
No series devices, so every node is driven by a gate at all times.
In reset sp = sn = 0 and the inverters hold the decision.
Each output drives the logic's D input (one flop) and its route.} 2000 -620 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=Ms1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l69 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l70 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l72 sig_type=std_logic lab=vss}
T {Ms1, Ms2: set nfets 1/0.15 against the 1/0.15
keeper pfet, helped by Mf1, Mf2 on the other side;
1 um, so the held low output is kicked less} 2050 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=Ms2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l73 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2720 -230 0 1 {name=l74 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2720 -170 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -200 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=Mk1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=Mk1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l81 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l82 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Mk1, Mk2: keeper inverters, pfet 1/0.15 for the
output's rise into the flop, nfet 1/0.15 holds the
low side below 20 mV when the set input falls} 2250 -520 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=Mk2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -400 0 0 {name=l85 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2520 -430 0 1 {name=l86 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2520 -370 0 1 {name=l87 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l88 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=Mk2n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l89 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l90 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -200 0 0 {name=Mf1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -200 0 0 {name=l93 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2920 -230 0 1 {name=l94 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2920 -170 0 1 {name=l95 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2920 -200 0 1 {name=l96 sig_type=std_logic lab=vss}
T {Mf1, Mf2: followers 1/0.15 that pull the output
being set high while Ms1 or Ms2 pulls the other low,
so the falling output can't drag the low one
below vss through the keepers' gates} 2850 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -200 0 0 {name=Mf2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l97 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3120 -230 0 1 {name=l98 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3120 -170 0 1 {name=l99 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=Cl1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l101 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Cl2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l103 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 0 0 0 {name=Ct1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l105 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l106 sig_type=std_logic lab=tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=Ct2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l107 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1900 30 0 0 {name=l108 sig_type=std_logic lab=tail}
T {Cl1, Cl2: MIM 4 x 4 um (about 34 fF) on the latch nodes.
Ct1, Ct2: MIM 1 x 1 um (about 2.6 fF) from each latch node to the tail.
When clkc rises, the reset devices Mr1, Mr2 and Meq push their channel
charge into ln and lp, about 80 mV above vdda at ff_hot with nothing added,
and the output inverters' gates sit there. Cl takes the kick down at the
cost of decision time; the tail falls by 0.5 to 1.2 V on the same edge and
pulls ln and lp back down through Ct.} 1250 60 0 0 0.18 0.18 {}
