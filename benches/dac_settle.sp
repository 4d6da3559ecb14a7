* dac_settle

.param vd={vddd-0.05}

* one side of the converter
.subckt side top h0 h1 h2 h3 h4 h5 h6 h7 h8 h9 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 vrefh vrefl vcm vddd
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 vcm cdac
ctop top 0 60f
xrst top vcm rt vddd 0 top_reset
rrt rt 0 1k
xs0 b0 h0 l0 vrefh vrefl vcm vddd 0 dac_sw scale=1
xs1 b1 h1 l1 vrefh vrefl vcm vddd 0 dac_sw scale=1
xs2 b2 h2 l2 vrefh vrefl vcm vddd 0 dac_sw scale=1
xs3 b3 h3 l3 vrefh vrefl vcm vddd 0 dac_sw scale=1
xs4 b4 h4 l4 vrefh vrefl vcm vddd 0 dac_sw scale=1
xs5 b5 h5 l5 vrefh vrefl vcm vddd 0 dac_sw scale=2
xs6 b6 h6 l6 vrefh vrefl vcm vddd 0 dac_sw scale=4
xs7 b7 h7 l7 vrefh vrefl vcm vddd 0 dac_sw scale=8
xs8 b8 h8 l8 vrefh vrefl vcm vddd 0 dac_sw scale=16
xs9 b9 h9 l9 vrefh vrefl vcm vddd 0 dac_sw scale=32
.ends side

* pair line of the logic
.subckt drive in out vddd
rin in a 100
xbuf a 0 0 vddd vddd out sky130_fd_sc_hd__buf_2
cout out 0 10f
.ends drive

* settling of the w9 move, both arrays with floating top plates
* The pair source steps at 10 ns, taken as 2.5 ns after a falling edge at 7.5 ns, and the buffer
* adds about 0.4 ns more. The 10 Gohm resistors give the top plates a dc path for the operating
* point (0.9 V) and move them by less than a microvolt in the run.
vsa sa 0 {vd}
rsa sa vddda 0.5
vha ha 0 1.5
rha ha vrefha 20
vla la 0 0.3
rla la vrefla 20
vma ma 0 0.9
rma ma vcma 20
vta ta 0 0.9
rtpa ta toppa 10g
rtna ta topna 10g

vstill still 0 0
vmove9 move9 0 pulse(0 {vd} 10n 0.3n 0.3n 1u 2u)
xdah0 still ha0 vddda drive
xdah1 still ha1 vddda drive
xdah2 still ha2 vddda drive
xdah3 still ha3 vddda drive
xdah4 still ha4 vddda drive
xdah5 still ha5 vddda drive
xdah6 still ha6 vddda drive
xdah7 still ha7 vddda drive
xdah8 still ha8 vddda drive
xdah9 still ha9 vddda drive
xdal0 still la0 vddda drive
xdal1 still la1 vddda drive
xdal2 still la2 vddda drive
xdal3 still la3 vddda drive
xdal4 still la4 vddda drive
xdal5 still la5 vddda drive
xdal6 still la6 vddda drive
xdal7 still la7 vddda drive
xdal8 still la8 vddda drive
xdal9 move9 la9 vddda drive

xpa toppa ha0 ha1 ha2 ha3 ha4 ha5 ha6 ha7 ha8 ha9 la0 la1 la2 la3 la4 la5 la6 la7 la8 la9
+ vrefha vrefla vcma vddda side
xna topna la0 la1 la2 la3 la4 la5 la6 la7 la8 la9 ha0 ha1 ha2 ha3 ha4 ha5 ha6 ha7 ha8 ha9
+ vrefha vrefla vcma vddda side

* vcm return on a second converter
* the pairs return at 60 ns with the top plates held through 100 ohm, as the sampling switches
* hold them
vsb sb 0 {vd}
rsb sb vdddb 0.5
vhb hb 0 1.5
rhb hb vrefhb 20
vlb lb 0 0.3
rlb lb vreflb 20
vmb mb 0 0.9
rmb mb vcmb 20
vtb tb 0 0.9
rtpb tb toppb 100
rtnb tb topnb 100

vpair pair 0 pulse(0 {vd} 10n 0.3n 0.3n 49.7n 2u)
xdbh0 pair hb0 vdddb drive
xdbh1 still hb1 vdddb drive
xdbh2 pair hb2 vdddb drive
xdbh3 still hb3 vdddb drive
xdbh4 pair hb4 vdddb drive
xdbh5 still hb5 vdddb drive
xdbh6 pair hb6 vdddb drive
xdbh7 still hb7 vdddb drive
xdbh8 pair hb8 vdddb drive
xdbh9 still hb9 vdddb drive
xdbl0 still lb0 vdddb drive
xdbl1 pair lb1 vdddb drive
xdbl2 still lb2 vdddb drive
xdbl3 pair lb3 vdddb drive
xdbl4 still lb4 vdddb drive
xdbl5 pair lb5 vdddb drive
xdbl6 still lb6 vdddb drive
xdbl7 pair lb7 vdddb drive
xdbl8 still lb8 vdddb drive
xdbl9 pair lb9 vdddb drive

xpb toppb hb0 hb1 hb2 hb3 hb4 hb5 hb6 hb7 hb8 hb9 lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9
+ vrefhb vreflb vcmb vdddb side
xnb topnb lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 hb0 hb1 hb2 hb3 hb4 hb5 hb6 hb7 hb8 hb9
+ vrefhb vreflb vcmb vdddb side

.options noinit

.control
set num_threads=1
save v(toppa) v(topna) v(vcmb)
+ v(xpb.b0) v(xpb.b1) v(xpb.b2) v(xpb.b3) v(xpb.b4) v(xpb.b5) v(xpb.b6) v(xpb.b7) v(xpb.b8) v(xpb.b9)
+ v(xnb.b0) v(xnb.b1) v(xnb.b2) v(xnb.b3) v(xnb.b4) v(xnb.b5) v(xnb.b6) v(xnb.b7) v(xnb.b8) v(xnb.b9)
tran 20p 120n
let ok = 1

* top-plate error at the rising edge, 19.23 ns after the falling edge
let vedge = 1e6
let vfinal = 1e6
let dtop = v(toppa) - v(topna)
meas tran vedge find dtop at=26.73n
meas tran vfinal find dtop at=110n
let lsb_v = 1.2/515
if vedge > 1e5 or vfinal > 1e5
  echo "error: a top-plate measure did not run"
  let ok = 0
end
if abs(vfinal + 1.2*256/515) > 0.1
  echo "error: the w9 move did not take the top plates about 0.3 V apart"
  let ok = 0
end

* every plate 57.7 ns after the return
let worst = 0
let count = 0
foreach plate xpb.b0 xpb.b1 xpb.b2 xpb.b3 xpb.b4 xpb.b5 xpb.b6 xpb.b7 xpb.b8 xpb.b9 xnb.b0 xnb.b1 xnb.b2 xnb.b3 xnb.b4 xnb.b5 xnb.b6 xnb.b7 xnb.b8 xnb.b9
  let dbot = v($plate) - v(vcmb)
  let held = 1e6
  let ref = 1e6
  meas tran held find dbot at=117.7n
  meas tran ref find dbot at=50n
  if held > 1e5 or ref > 1e5
    echo "error: a bottom-plate measure did not run ($plate)"
    let ok = 0
  else
    if abs(abs(ref) - 0.6) > 0.05
      echo "error: plate $plate was not at a reference before the return"
      let ok = 0
    end
    if abs(held) > worst
      let worst = abs(held)
    end
    let count = count + 1
  end
end
if count < 20
  echo "error: only $&count of 20 returned plates measured"
  let ok = 0
end

if ok > 0
  let err_lsb = abs(vedge - vfinal)/lsb_v
  let vcm_mv = worst*1e3
  echo "err_lsb = $&err_lsb"
  echo "vcm_mv = $&vcm_mv"
else
  echo "error: no figure"
end
rusage everything
.endc
.end
