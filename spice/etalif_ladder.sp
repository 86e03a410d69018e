* Doubly terminated fifth-order gm-C ladder, source termination outside (the IF amplifier's R2)

.include etalif_gyrator.sp

.subckt etalif_ladder vdd vss n1p n1n n5p n5n vcm vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3

* SHUNT CAPACITOR
* C5 is the prototype value less the cells' own capacitance on node 5 (make prototype).
* C1 and C3 are drawn with the L2 core.
xc5a n5p n5n sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05
xc5b n5n n5p sky130_fd_pr__cap_mim_m3_1 w=21.05 l=21.05

* L2 CORE
* The four cells' common-mode loops close here, outside the drawn leaf.
xl2 vdd vss n1p n1n n3p n3n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ lg1a lg1a lg1b lg1b lg2a lg2a lg2b lg2b etalif_gyr2

* L4 GYRATOR
* gm1 119.4 uS with tails of 104.4 uA (node 3) and 86.0 uA (node 5), gm2 83.8 uS with 77.9 uA
* Every cell's load length is set by the crest of the node it drives (gm_headroom). gm2b keeps room
* for the test-mode oscillation, because it drives node 5 alone while the termination is off.
xl4 vdd vss n3p n3n n5p n5n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_gyrator
+ wtaila=11.78 lresa=17.4 wtailb=9.574 lresb=16.84 wtailx=8.87 lresx=25.83 cxside=42.26
+ lload1=224 lload2a=243 lload2b=306

* LOAD TERMINATION
* Output crossed onto its own input, so the cell is a conductance of 1/Rt (100.0 uS, tail 72.0 uA).
* Its bias line goes to vss in test mode, which turns off tails, loads and common-mode amplifier.
xterm vdd vss n5p n5n n5n n5p vcm vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 lgt lgt etalif_gm
+ wtail=8.034 lres=20.48 lload=340

* wire load estimates of node 5, with 60 fF a side for the termination's input and output and
* 30 fF on its load-gate line
cw5p n5p vss 80f
cw5n n5n vss 80f
cwlt lgt vss 30f
.ends etalif_ladder
