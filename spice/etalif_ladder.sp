* Doubly terminated fifth-order gm-C ladder, source termination outside (the IF amplifier's R2)

.include etalif_gyrator.sp

.subckt etalif_ladder vdd vss n1p n1n n5p n5n vcm vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3

* SHUNT CAPACITORS
* Each is the prototype value less the cells' own capacitance on its node (make prototype).
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=24.50 l=24.50
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=24.50 l=24.50
xc3a n3p n3n sky130_fd_pr__cap_mim_m3_1 w=47.55 l=47.55
xc3b n3n n3p sky130_fd_pr__cap_mim_m3_1 w=47.55 l=47.55
xc5a n5p n5n sky130_fd_pr__cap_mim_m3_1 w=20.53 l=20.53
xc5b n5n n5p sky130_fd_pr__cap_mim_m3_1 w=20.53 l=20.53

* GYRATORS
* L2: gm1 96.2 uS with tails of 63.8 uA (node 1) and 84.1 uA (node 3), gm2 104.0 uS with 89.2 uA
xl2 vdd vss n1p n1n n3p n3n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_gyrator
+ wtaila=7.103 lresa=21.09 wtailb=9.501 lresb=22.05 wtailx=10.05 lresx=20.2 cxside=42.00
* L4: gm1 119.4 uS with tails of 104.4 uA (node 3) and 86.0 uA (node 5), gm2 83.8 uS with 77.9 uA
xl4 vdd vss n3p n3n n5p n5n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_gyrator
+ wtaila=11.78 lresa=17.4 wtailb=9.574 lresb=16.84 wtailx=8.87 lresx=25.83 cxside=42.00

* LOAD TERMINATION
* Output crossed onto its own input, so the cell is a conductance of 1/Rt (100.0 uS, tail 72.0 uA).
* Its bias line goes to vss in test mode, which turns off tails, loads and common-mode amplifier.
xterm vdd vss n5p n5n n5n n5p vcm vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 lgt lgt etalif_gm
+ wtail=8.034 lres=20.48

* wire load estimates of the ladder nodes
cw1p n1p vss 20f
cw1n n1n vss 20f
cw3p n3p vss 30f
cw3n n3n vss 30f
cw5p n5p vss 20f
cw5n n5n vss 20f
.ends etalif_ladder
