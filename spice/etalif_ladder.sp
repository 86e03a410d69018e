* Doubly terminated fifth-order gm-C ladder, source termination outside (the IF amplifier's R2)

.include etalif_gyrator.sp

.subckt etalif_ladder vdd vss n1p n1n n5p n5n vcm vbn vbs0 vbs1 vbs2 vbs3 vbnt vbst0 vbst1 vbst2 vbst3
+ c1side=33.05 c3side=59.6 c5side=32.57 cx2side=53.47 cx4side=53.47

* SHUNT CAPACITORS
* Every capacitor is 5.5 % below its prototype value (sides x0.972), which takes out the cells'
* own capacitance: with the prototype values the typical corner gave 2.84 MHz at code 7.
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w={c1side} l={c1side}
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w={c1side} l={c1side}
xc3a n3p n3n sky130_fd_pr__cap_mim_m3_1 w={c3side} l={c3side}
xc3b n3n n3p sky130_fd_pr__cap_mim_m3_1 w={c3side} l={c3side}
xc5a n5p n5n sky130_fd_pr__cap_mim_m3_1 w={c5side} l={c5side}
xc5b n5n n5p sky130_fd_pr__cap_mim_m3_1 w={c5side} l={c5side}

* GYRATORS
xl2 vdd vss n1p n1n n3p n3n vcm vbn vbs0 vbs1 vbs2 vbs3 etalif_gyrator
+ gm1=137.4u gm2=148.5u taila=55.5u tailb=73.2u tailx=77.5u cxside={cx2side}
xl4 vdd vss n3p n3n n5p n5n vcm vbn vbs0 vbs1 vbs2 vbs3 etalif_gyrator
+ gm1=170.5u gm2=119.7u taila=90.8u tailb=74.8u tailx=67.8u cxside={cx4side}

* LOAD TERMINATION
* Output crossed onto its own input, so the cell is a conductance of 1/Rt.
* Its bias lines go to vss in test mode, which turns off tails, loads and common-mode amplifier.
xterm vdd vss n5p n5n n5n n5p vcm vbnt vbst0 vbst1 vbst2 vbst3 lgt lgt etalif_gm gm=142.9u itail=62.6u

* wire load estimates of the ladder nodes
cw1p n1p vss 20f
cw1n n1n vss 20f
cw3p n3p vss 30f
cw3n n3n vss 30f
cw5p n5p vss 20f
cw5n n5n vss 20f
.ends etalif_ladder
