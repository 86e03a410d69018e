* Floating gyrator inductor between nodes a and b, L = C_X/(gm1*gm2)

.subckt etalif_gyrator vdd vss ap an bp bn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ wtaila=2 lresa=20 wtailb=2 lresb=20 wtailx=2 lresx=20 cxside=43 lload1=192 lload2a=192 lload2b=192

* GM1: JOINED NODES INTO X
* gm1a and gm1b drive X, so they share a load length, while gm2a and gm2b each have their own.
xgm1a vdd vss ap an xp xn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lg1a lg1a etalif_gm
+ wtail={wtaila} lres={lresa} lload={lload1}
xgm1b vdd vss bn bp xp xn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lg1b lg1b etalif_gm
+ wtail={wtailb} lres={lresb} lload={lload1}

* GM2: X BACK INTO THE JOINED NODES
xgm2a vdd vss xn xp ap an vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lg2a lg2a etalif_gm
+ wtail={wtailx} lres={lresx} lload={lload2a}
xgm2b vdd vss xp xn bp bn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lg2b lg2b etalif_gm
+ wtail={wtailx} lres={lresx} lload={lload2b}

* C_X as two anti-parallel MIM halves, so each side sees one top and one bottom plate
xcxa xp xn sky130_fd_pr__cap_mim_m3_1 w={cxside} l={cxside}
xcxb xn xp sky130_fd_pr__cap_mim_m3_1 w={cxside} l={cxside}

* WIRE LOAD ESTIMATES
* The X pair's own 20 fF, and 30 fF for every cell port on a node, because the cells' inputs,
* outputs and load-gate lines run across all five slices. A drawn core carries its extraction
* instead.
cwxp xp vss 140f
cwxn xn vss 140f
cwap ap vss 60f
cwan an vss 60f
cwbp bp vss 60f
cwbn bn vss 60f
cwl1a lg1a vss 30f
cwl1b lg1b vss 30f
cwl2a lg2a vss 30f
cwl2b lg2b vss 30f
.ends etalif_gyrator
