* Floating gyrator inductor between nodes a and b, L = C_X/(gm1*gm2)

.subckt etalif_gyrator vdd vss ap an bp bn vcm vbn vbs0 vbs1 vbs2 vbs3
+ gm1=137u gm2=149u taila=56u tailb=73u tailx=77u cxside=53.47

* GM1: JOINED NODES INTO X
xgm1a vdd vss ap an xp xn vcm vbn vbs0 vbs1 vbs2 vbs3 lg1a lg1a etalif_gm gm={gm1} itail={taila}
xgm1b vdd vss bn bp xp xn vcm vbn vbs0 vbs1 vbs2 vbs3 lg1b lg1b etalif_gm gm={gm1} itail={tailb}

* GM2: X BACK INTO THE JOINED NODES
xgm2a vdd vss xn xp ap an vcm vbn vbs0 vbs1 vbs2 vbs3 lg2a lg2a etalif_gm gm={gm2} itail={tailx}
xgm2b vdd vss xp xn bp bn vcm vbn vbs0 vbs1 vbs2 vbs3 lg2b lg2b etalif_gm gm={gm2} itail={tailx}

* C_X as two anti-parallel MIM halves, so each side sees one top and one bottom plate
xcxa xp xn sky130_fd_pr__cap_mim_m3_1 w={cxside} l={cxside}
xcxb xn xp sky130_fd_pr__cap_mim_m3_1 w={cxside} l={cxside}

* wire load estimate of the X pair
cwxp xp vss 20f
cwxn xn vss 20f
.ends etalif_gyrator
