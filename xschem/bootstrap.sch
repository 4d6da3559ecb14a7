v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -360 0 0 {name=p1 lab=vin sim_pinnumber=1}
C {devices/opin.sym} -200 -320 0 0 {name=p2 lab=vout sim_pinnumber=2}
C {devices/ipin.sym} -200 -280 0 0 {name=p3 lab=smp sim_pinnumber=3}
C {devices/iopin.sym} -200 -240 0 0 {name=p4 lab=vdda sim_pinnumber=4}
C {devices/iopin.sym} -200 -200 0 0 {name=p5 lab=vddd sim_pinnumber=5}
C {devices/iopin.sym} -200 -160 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Mi1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l2 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=Mi1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l5 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l6 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mi2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l9 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l10 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l11 sig_type=std_logic lab=smpc}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mi2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l13 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l14 sig_type=std_logic lab=smpc}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=Csmp model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l17 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l18 sig_type=std_logic lab=vss}
T {mi1, mi2: clock buffers on vddd,
the only gates smp drives. csmp 3 x 3 um
keeps the logic's dip on smp before its
rising edge under 15 mV} -60 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 -300 0 0 {name=Rdel L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -330 0 0 {name=l19 sig_type=std_logic lab=smpc}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l20 sig_type=std_logic lab=smph}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -300 0 0 {name=Cdel model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -330 0 0 {name=l22 sig_type=std_logic lab=smph}
C {devices/lab_pin.sym} 500 -270 0 0 {name=l23 sig_type=std_logic lab=vss}
T {rdel 100 um of high_po, cdel 3 x 3 um
with mhold's gate: smph trails smpb
by about 5 ns at ff_hot, on slow edges} 340 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=Mdp1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l24 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l25 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l26 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l27 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 850 -400 0 0 {name=Mdp2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 830 -400 0 0 {name=l28 sig_type=std_logic lab=smph}
C {devices/lab_pin.sym} 870 -430 0 1 {name=l29 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 870 -370 0 1 {name=l30 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 870 -400 0 1 {name=l31 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=Mdn2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l32 sig_type=std_logic lab=smph}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l33 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l34 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=Mdn1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l36 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l37 sig_type=std_logic lab=sd}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
T {smpd falls only once smph is up, so mgpu
and mgd act after bb is down} 640 -50 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -400 0 0 {name=Mgp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=l40 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 1070 -430 0 1 {name=l41 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1070 -370 0 1 {name=l42 sig_type=std_logic lab=smpg}
C {devices/lab_pin.sym} 1070 -400 0 1 {name=l43 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -200 0 0 {name=Mgn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -200 0 0 {name=l44 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 1070 -230 0 1 {name=l45 sig_type=std_logic lab=smpg}
C {devices/lab_pin.sym} 1070 -170 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 -200 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -300 0 0 {name=Cgg model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -330 0 0 {name=l48 sig_type=std_logic lab=smpg}
C {devices/lab_pin.sym} 1200 -270 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -300 0 0 {name=Rg L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -330 0 0 {name=l50 sig_type=std_logic lab=smpg}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l51 sig_type=std_logic lab=smpgr}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l52 sig_type=std_logic lab=vss}
T {cgg 5 x 5 um takes the kick of smpd off smpg.
rg 20 um slows mgd's gate, so its turn-off
does not kick g below vss} 990 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=Cb model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -330 0 0 {name=l53 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l54 sig_type=std_logic lab=bb}
T {cb 30 x 30 um, about 1.8 pF: boost about 0.95
of vdda over the gate load, 1.90 V at ff_hot} 1440 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=Mchg L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l55 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l56 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l58 sig_type=std_logic lab=bt}
T {mchg 0.5/0.5 refills cb in the hold, its
n-well on bt. weak, so the power-up charge
does not lift bb} 1640 -460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=Mdis L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l59 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l60 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=Mhold L=0.15 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l63 sig_type=std_logic lab=smph}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=l64 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {mdis 0.6/0.15 on sk takes bb down with the kick,
and g rides down on bb through mgb. at 1 um bb
fell under gp while the kick held gp up, 2.09 v
over bb at slow -40 c 1.98 v.
mhold 32/0.15, 4 fingers, holds bb within
30 mV of vss while g takes its charge} 1640 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -400 0 0 {name=Mtop L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -400 0 0 {name=l67 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2120 -430 0 1 {name=l68 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 2120 -370 0 1 {name=l69 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2120 -400 0 1 {name=l70 sig_type=std_logic lab=bt}
T {mtop 8/0.15, 2 fingers: charges g
from cb at turn-on} 2040 -460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=Min L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l71 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l72 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l73 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l74 sig_type=std_logic lab=vss}
T {min 0.42/1: lifts bb slowly, so the boost
ramps up behind the top plate} 2040 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=Mgpu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l75 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 2320 -430 0 1 {name=l76 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2320 -370 0 1 {name=l77 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2320 -400 0 1 {name=l78 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=Mgpd L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l79 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l80 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l81 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=Mgpf L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l83 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l84 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l85 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2650 -300 0 0 {name=Ck model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2650 -330 0 0 {name=l87 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 2650 -270 0 0 {name=l88 sig_type=std_logic lab=sk2}
T {mgpd, mgpe, mgpf hold gp on bb in tracking.
mgpe 1.2/0.15 opens on skb before the kick.
mgpd 1.2/0.15 stays on smpd above mgpe,
so no gate at vss faces gp at bt.
mgpf 0.42/1: weak, the kick outruns it} 2240 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 -300 0 0 {name=Mgc L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2830 -300 0 0 {name=l89 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2870 -330 0 1 {name=l90 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2870 -270 0 1 {name=l91 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 2870 -300 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -100 0 0 {name=Mgd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2830 -100 0 0 {name=l93 sig_type=std_logic lab=smpgr}
C {devices/lab_pin.sym} 2870 -130 0 1 {name=l94 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 2870 -70 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2870 -100 0 1 {name=l96 sig_type=std_logic lab=vss}
T {mgc: cascode on vdda, lvt, so that gm rises
closer to vdda and mgc keeps g - gm under 1.98 v
with vin at 1.5 v at slow -40 c. mgd waits for
smpd, so g is already on bb near vss} 2790 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -200 0 0 {name=Msw L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l97 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3120 -230 0 1 {name=l98 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 3120 -170 0 1 {name=l99 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {msw 20/0.15, 2 fingers: ron 54 ohm
at ss_cold with the bulk at vss} 3040 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -200 0 0 {name=Mgpe L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l201 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l202 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=l203 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=Mgb L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l205 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l206 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l207 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -400 0 0 {name=Mgpt L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l209 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 3620 -430 0 1 {name=l210 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 3620 -370 0 1 {name=l211 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 3620 -400 0 1 {name=l212 sig_type=std_logic lab=bt}
T {mgb 4/0.15, 2 fingers, and mtop form an inverter
on cb, and mgpt, mgpf a second one back to gp.
the kick flips the pair, so g falls onto bb
at a rate set by the boost, whatever vin is.
mgpt 2/0.15 keeps gp on bt while bb falls} 3340 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -400 0 0 {name=Mk1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -400 0 0 {name=l213 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 3920 -430 0 1 {name=l214 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 3920 -370 0 1 {name=l215 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 3920 -400 0 1 {name=l216 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -200 0 0 {name=Mk1n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l217 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 3920 -230 0 1 {name=l218 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 3920 -170 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -400 0 0 {name=Mk2p L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 -400 0 0 {name=l221 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 4120 -430 0 1 {name=l222 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 4120 -370 0 1 {name=l223 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 4120 -400 0 1 {name=l224 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -200 0 0 {name=Mk2n L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4080 -200 0 0 {name=l225 sig_type=std_logic lab=skb}
C {devices/lab_pin.sym} 4120 -230 0 1 {name=l226 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 4120 -170 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4120 -200 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 4300 -300 0 0 {name=Rk L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4300 -330 0 0 {name=l229 sig_type=std_logic lab=sk2}
C {devices/lab_pin.sym} 4300 -270 0 0 {name=l230 sig_type=std_logic lab=sk}
C {devices/lab_pin.sym} 4280 -300 0 0 {name=l231 sig_type=std_logic lab=vss}
T {mk1p 0.42/0.15: skb rises slowly, so the kick
at turn-on is soft. mk2 6/8 um holds sk
against gp through ck 5 x 5 um, about 50 fF,
a kick of about 1 V on gp over bb. rk 1 um of
high_po 1p41 keeps gp's swing off sk} 3840 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 -200 0 0 {name=Md L=8 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 -200 0 0 {name=l232 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 4520 -230 0 1 {name=l233 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 4520 -170 0 1 {name=l234 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 4520 -200 0 1 {name=l235 sig_type=std_logic lab=vss}
T {md 0.84/8, source and drain on the plate: its
channel charge, smaller at a high plate by body
effect, cancels the input-dependent part of msw's
turn-off charge. 0.84 splits the residual gain
between ss_cold (over) and ff_hot (under)} 4440 -150 0 0 0.18 0.18 {}
T {internal routes are a few fF each, under the device loads on every node, so none is drawn} -200 100 0 0 0.18 0.18 {}
