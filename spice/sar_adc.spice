.subckt sar_adc vinp vinn vrefh vrefl vcm clk rst_n
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vdda vddd vss

* sampling switches
xbootp vinp topp smp vdda vddd vss bootstrap
xbootn vinn topn smp vdda vddd vss bootstrap

* top plates held at vcm in the half cycle before each sample
xrstp topp vcm rtop vddd vss top_reset
xrstn topn vcm rtop vddd vss top_reset

* arrays, reference capacitor tied to vcm
xcdacp topp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 vcm cdac
xcdacn topn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 vcm cdac

* bottom-plate switches, p side
xswp0 bp0 ph0 pl0 vrefh vrefl vcm vddd vss dac_sw scale=1
xswp1 bp1 ph1 pl1 vrefh vrefl vcm vddd vss dac_sw scale=1
xswp2 bp2 ph2 pl2 vrefh vrefl vcm vddd vss dac_sw scale=1
xswp3 bp3 ph3 pl3 vrefh vrefl vcm vddd vss dac_sw scale=1
xswp4 bp4 ph4 pl4 vrefh vrefl vcm vddd vss dac_sw scale=1
xswp5 bp5 ph5 pl5 vrefh vrefl vcm vddd vss dac_sw scale=2
xswp6 bp6 ph6 pl6 vrefh vrefl vcm vddd vss dac_sw scale=4
xswp7 bp7 ph7 pl7 vrefh vrefl vcm vddd vss dac_sw scale=8
xswp8 bp8 ph8 pl8 vrefh vrefl vcm vddd vss dac_sw scale=16
xswp9 bp9 ph9 pl9 vrefh vrefl vcm vddd vss dac_sw scale=32

* bottom-plate switches, n side: pl drives the plate to vrefh
xswn0 bn0 pl0 ph0 vrefh vrefl vcm vddd vss dac_sw scale=1
xswn1 bn1 pl1 ph1 vrefh vrefl vcm vddd vss dac_sw scale=1
xswn2 bn2 pl2 ph2 vrefh vrefl vcm vddd vss dac_sw scale=1
xswn3 bn3 pl3 ph3 vrefh vrefl vcm vddd vss dac_sw scale=1
xswn4 bn4 pl4 ph4 vrefh vrefl vcm vddd vss dac_sw scale=1
xswn5 bn5 pl5 ph5 vrefh vrefl vcm vddd vss dac_sw scale=2
xswn6 bn6 pl6 ph6 vrefh vrefl vcm vddd vss dac_sw scale=4
xswn7 bn7 pl7 ph7 vrefh vrefl vcm vddd vss dac_sw scale=8
xswn8 bn8 pl8 ph8 vrefh vrefl vcm vddd vss dac_sw scale=16
xswn9 bn9 pl9 ph9 vrefh vrefl vcm vddd vss dac_sw scale=32

xcomp topp topn clkc cmpp cmpn vdda vss comparator

xlogic clk rst_n cmpp cmpn smp clkc rtop
+ ph9 ph8 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 pl9 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0
+ dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid vddd vss sar_logic

* estimated wire loads until the array is drawn
* top plates: 500 um of shielded route along the array plus the taps to switch and comparator
ctopp topp vss 60f
ctopn topn vss 60f
* bottom plates: 10 fF of route to the switch plus 0.1 fF a unit of plate and strap to substrate
cbp0 bp0 vss 10.1f
cbp1 bp1 vss 10.2f
cbp2 bp2 vss 10.3f
cbp3 bp3 vss 10.4f
cbp4 bp4 vss 10.8f
cbp5 bp5 vss 11.6f
cbp6 bp6 vss 13.2f
cbp7 bp7 vss 16.4f
cbp8 bp8 vss 22.8f
cbp9 bp9 vss 35.6f
cbn0 bn0 vss 10.1f
cbn1 bn1 vss 10.2f
cbn2 bn2 vss 10.3f
cbn3 bn3 vss 10.4f
cbn4 bn4 vss 10.8f
cbn5 bn5 vss 11.6f
cbn6 bn6 vss 13.2f
cbn7 bn7 vss 16.4f
cbn8 bn8 vss 22.8f
cbn9 bn9 vss 35.6f
* logic to switches, comparator to logic, clocks
cph0 ph0 vss 5f
cph1 ph1 vss 5f
cph2 ph2 vss 5f
cph3 ph3 vss 5f
cph4 ph4 vss 5f
cph5 ph5 vss 5f
cph6 ph6 vss 5f
cph7 ph7 vss 5f
cph8 ph8 vss 5f
cph9 ph9 vss 5f
cpl0 pl0 vss 5f
cpl1 pl1 vss 5f
cpl2 pl2 vss 5f
cpl3 pl3 vss 5f
cpl4 pl4 vss 5f
cpl5 pl5 vss 5f
cpl6 pl6 vss 5f
cpl7 pl7 vss 5f
cpl8 pl8 vss 5f
cpl9 pl9 vss 5f
ccmpp cmpp vss 5f
ccmpn cmpn vss 5f
csmp smp vss 10f
cclkc clkc vss 10f
crtop rtop vss 10f
.ends sar_adc
