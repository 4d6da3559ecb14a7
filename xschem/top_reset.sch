v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -160 0 0 {name=p1 lab=top sim_pinnumber=1}
C {devices/iopin.sym} -400 -120 0 0 {name=p2 lab=vcm sim_pinnumber=2}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=rt sim_pinnumber=3}
C {devices/iopin.sym} -400 -40 0 0 {name=p4 lab=vddd sim_pinnumber=4}
C {devices/iopin.sym} -400 0 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=Mr L=0.35 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {Mr: top-plate reset, pfet lvt 32/0.35 in four fingers.
Its gate goes to vss, so |vgs| is at least 0.9 v for any
top plate from 0.3 to 1.5 v: about 1 kohm at ss_cold,
which takes the 5 pf plate to vcm well inside the half
cycle. Fingers halve the drain junction on the top plate.} 460 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mip L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Min L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Mip, Min: gate driver, about 90 ff of gate on rtb.
Mr turns off within half a nanosecond of rt falling,
before the sampling switch conducts.} 60 -160 0 0 0.18 0.18 {}
C {devices/lab_pin.sym} 380 0 0 0 {name=l1 sig_type=std_logic lab=rtb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l6 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=rtb}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l9 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 20 70 0 1 {name=l10 sig_type=std_logic lab=rtb}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=vss}
