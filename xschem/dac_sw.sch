v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=bot sim_pinnumber=1}
C {devices/ipin.sym} -400 -160 0 0 {name=p2 lab=hi sim_pinnumber=2}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=lo sim_pinnumber=3}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vrefh sim_pinnumber=4}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vrefl sim_pinnumber=5}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vcm sim_pinnumber=6}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vddd sim_pinnumber=7}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=scale=1 sim_pinnumber=9}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=Mc L=0.35 W="'max(0.42, 1*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l1 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l2 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 820 30 0 1 {name=l3 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 820 0 0 1 {name=l4 sig_type=std_logic lab=vrefh}
T {Mc: vcm switch, pfet lvt 1/0.35 a unit of scale (0.35 is the
shortest lvt pfet with a model). Its gate goes to vss, so |vgs| is
0.9 v whatever vddd: r*c about 2.4 ns at ss_cold. Body on vrefh,
the highest plate voltage, so vddd bounce never reaches the well.} 860 -40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=Mh L=0.15 W="'max(0.42, 0.5*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l5 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l6 sig_type=std_logic lab=vrefh}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l7 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l8 sig_type=std_logic lab=vrefh}
T {Mh: vrefh switch 0.5/0.15 a unit of scale,
16 um on b9: about 310 ohm at ss_cold} 860 -240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Ml L=0.15 W="'max(0.42, 0.12*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l9 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 820 170 0 1 {name=l10 sig_type=std_logic lab=bot}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 sig_type=std_logic lab=vrefl}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Ml: vrefl switch 0.12/0.15 a unit of scale,
3.84 um on b9: about 315 ohm at ss_cold} 860 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=Myp1 L=0.15 W="'max(1.5, 0.1*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l201 sig_type=std_logic lab=ghb}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l202 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l203 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l204 sig_type=std_logic lab=vddd}
T {y = nor(hi, lo, gl, ghb): vcm wanted, with the vrefl
and vrefh switches both off. Pull-ups 1.5 a device, 0.1
a unit of scale on b8 and b9, so that Mc turns on soon
after Ml or Mh turns off; the plate floats in between.
ghb and gl fall last at the return. With
ghb next to y, its edge took y 20 mV below vss in the
small cells, so ghb is at the top and gl next to y.} 60 -440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Myp2 L=0.15 W="'max(1.5, 0.1*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l205 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l206 sig_type=std_logic lab=y1}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l207 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l208 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Myp3 L=0.15 W="'max(1.5, 0.1*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l209 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l210 sig_type=std_logic lab=y2}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l211 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l212 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Myp4 L=0.15 W="'max(1.5, 0.1*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l213 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l214 sig_type=std_logic lab=y3}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l215 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l216 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Myn1 L=0.15 W="0.42" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l217 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 20 70 0 1 {name=l218 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 130 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=Myn2 L=0.15 W="0.42" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 100 0 0 {name=l221 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 120 70 0 1 {name=l222 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 120 130 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 100 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=Myn3 L=0.15 W="0.42" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l225 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 220 70 0 1 {name=l226 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 130 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Myn4 L=0.15 W="0.42" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l229 sig_type=std_logic lab=ghb}
C {devices/lab_pin.sym} 320 70 0 1 {name=l230 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 320 130 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=Mkp L=0.15 W="0.84" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l233 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l234 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l235 sig_type=std_logic lab=ghb}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l236 sig_type=std_logic lab=vddd}
T {ghb = not(gh) brings the vrefh switch's state into y.} 460 -540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=Mkn L=0.15 W="0.42" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l237 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l238 sig_type=std_logic lab=ghb}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=Mgp L=0.15 W="'max(2.0, 0.4*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l241 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l242 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l243 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l244 sig_type=std_logic lab=vddd}
T {gcb = not(y), one wide nfet to vss. Mgn at 0.4 a
unit of scale holds gcb at vss against a plate kicked
through Mc's channel. Mgp as wide, so that the rise of
y through the Mgn overlap lifts gcb less than 20 mV
over vddd.} 460 -340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=Mgn L=0.15 W="'max(1.0, 0.4*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l245 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l246 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=Mhp1 L=0.15 W="'max(0.42, 0.1*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l53 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 420 170 0 1 {name=l54 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l55 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 420 200 0 1 {name=l56 sig_type=std_logic lab=vddd}
T {gh = nand(hi, gcb). Mhp1 0.1 a unit of scale
and ch hold gh at vddd against the gcb edge. At
0.2, gh rose fast enough at the return to kick
gcb past vddd (2.012 v across the gcb pull-up on b7).} 460 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=Mhp2 L=0.15 W="0.42" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 200 0 0 {name=l57 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 520 170 0 1 {name=l58 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 520 230 0 1 {name=l59 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 520 200 0 1 {name=l60 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mhn1 L=0.15 W="0.84" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l61 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 420 270 0 1 {name=l62 sig_type=std_logic lab=gh}
C {devices/lab_pin.sym} 420 330 0 1 {name=l63 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 420 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {Mhp2 couples gcb and gh into each other and stays
at minimum width, as wider coupling devices kicked gh
to 2.17 v at ff_hot. With ch and cg holding both
nodes, Mhn1 and Mhn2 are 0.84 for a faster gh fall.} 460 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mhn2 L=0.15 W="'max(0.84, 0.08*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 400 0 0 {name=l65 sig_type=std_logic lab=hi}
C {devices/lab_pin.sym} 420 370 0 1 {name=l66 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mlp1 L=0.15 W="'max(0.42, 0.025*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 500 0 0 {name=l69 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 470 0 1 {name=l70 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l71 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 20 500 0 1 {name=l72 sig_type=std_logic lab=vddd}
T {gl = and(lo, gcb): the vrefl switch turns on only
once gcb is high. Mlp1 stays at minimum width up to b8,
so glb rises slowly at the return. A fast glb kicked gl
past vddd, and gcb too through Mln1. Mln1 and Mln2 0.84
pull glb and cb down at the move.} 60 460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=Mlp2 L=0.15 W="0.42" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 500 0 0 {name=l73 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 120 470 0 1 {name=l74 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 120 530 0 1 {name=l75 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 120 500 0 1 {name=l76 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Mln1 L=0.15 W="0.84" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=l77 sig_type=std_logic lab=gcb}
C {devices/lab_pin.sym} 20 570 0 1 {name=l78 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l79 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 20 600 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mln2 L=0.15 W="0.84" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 700 0 0 {name=l81 sig_type=std_logic lab=lo}
C {devices/lab_pin.sym} 20 670 0 1 {name=l82 sig_type=std_logic lab=l1}
C {devices/lab_pin.sym} 20 730 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 700 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=Mip L=0.15 W="'max(2, 0.3*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l85 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 420 570 0 1 {name=l86 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l87 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 420 600 0 1 {name=l88 sig_type=std_logic lab=vddd}
T {inverter drives the Ml gate (about 6 fF
on b9). Min 0.1 a unit of scale on b9 so that gl
falls within the return's gap. Mip 0.3 a unit of
scale from b7 up holds gl as glb rises, which
lifted gl 25 mV over vddd at 2 um.} 460 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Min L=0.15 W="'max(2, 0.1*scale)'" nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 700 0 0 {name=l89 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 420 670 0 1 {name=l90 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 420 730 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 700 0 1 {name=l92 sig_type=std_logic lab=vss}
