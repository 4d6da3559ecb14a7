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
T {mi1, mi2: clock buffers on vddd,
the only gates smp drives} -60 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=Mi2p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l9 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l10 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l11 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=Mi2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l13 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l14 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=Mr1p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l17 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l18 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l19 sig_type=std_logic lab=smpr}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l20 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=Mr1n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 sig_type=std_logic lab=smp}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l22 sig_type=std_logic lab=smpr}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {mr1n 0.42/4: slow fall, mdis holds bb
while the gate takes its charge from cb} 340 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=Cb model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l25 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l26 sig_type=std_logic lab=bb}
T {cb 38 x 38 um, about 2.9 pF: boost 0.9 of vdda
over the gate load, and little memory of the
last sample in the boost} 640 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=Mchg L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l27 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l28 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l29 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l30 sig_type=std_logic lab=bt}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=Mdis L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l31 sig_type=std_logic lab=smpr}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l32 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l34 sig_type=std_logic lab=vss}
T {mchg 4/0.15 recharges cb in the hold,
its n-well on bt} 840 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=Mtop L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l35 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l36 sig_type=std_logic lab=bt}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l37 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l38 sig_type=std_logic lab=bt}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=Min L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l39 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l40 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l41 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l42 sig_type=std_logic lab=vss}
T {min 0.42/1: lifts bb slowly, so the boost
ramps up behind the top plate} 1040 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=Mgpu L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l43 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l44 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l45 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l46 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=Mgpd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l47 sig_type=std_logic lab=smpd}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l48 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l49 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Mgpf L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l51 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l52 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l53 sig_type=std_logic lab=bb}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l54 sig_type=std_logic lab=vss}
T {mgpd, mgpf hold gp on bb in tracking,
so mtop sees one vdda} 1440 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=Mgc L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l55 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l56 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l57 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l58 sig_type=std_logic lab=vss}
T {mgc: cascode on vdda keeps the
boosted gate off mgd} 1640 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=Mgd L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l59 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l60 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=Msw L=0.15 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l63 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l64 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l65 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l66 sig_type=std_logic lab=vss}
T {msw 20/0.15, 2 fingers: ron 55 ohm
at ss_cold with the bulk at vss} 1940 -150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -200 0 0 {name=Md L=8 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l67 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l68 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l69 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l70 sig_type=std_logic lab=vss}
T {md 1.2/8 on the plate, gate on the boost:
its body-effect channel charge cancels
the overlap feedthrough of msw} 2240 -150 0 0 0.18 0.18 {}
T {internal routes are a few fF each, under the device loads on every node, so none is drawn} -200 100 0 0 0.18 0.18 {}
