* L2 gyrator core, the leaf that is drawn: L2's four transconductors with C1, C3 and C_X

.subckt etalif_gyr2 vdd vss n1p n1n n3p n3n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ cmo1a lg1a cmo1b lg1b cmo2a lg2a cmo2b lg2b

* Each cell's amplifier output and load-gate line are ports. The ladder ties them, so the loop
* testbench can still break every common-mode loop when this cell is an extracted layout.

* GM1: NODES 1 AND 3 INTO X
* 96.2 uS with tails of 63.8 uA (node 1) and 84.1 uA (node 3). Both drive X, so their loads take
* the drop that the X2 crest leaves (gm_headroom, l2_node3).
xgm1a vdd vss n1p n1n xp xn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 cmo1a lg1a etalif_gm
+ wtail=7.103 lres=21.09 lload=258
xgm1b vdd vss n3n n3p xp xn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 cmo1b lg1b etalif_gm
+ wtail=9.501 lres=22.05 lload=258

* GM2: X BACK INTO NODES 1 AND 3
* 104.0 uS with tails of 89.2 uA. Node 1 has the smallest crest of the ladder, so gm2a carries the
* longest load resistors, and gm2b those of node 3.
xgm2a vdd vss xn xp n1p n1n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 cmo2a lg2a etalif_gm
+ wtail=10.05 lres=20.2 lload=370
xgm2b vdd vss xp xn n3p n3n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 cmo2b lg2b etalif_gm
+ wtail=10.05 lres=20.2 lload=243

* CAPACITORS
* Arrays of one 8.5 um MIM unit (150.1 fF), common-centroid with a dummy ring in the layout. Each
* array's halves are anti-parallel, so each side sees one top and one bottom plate. The counts are
* the prototype value less the cells' own capacitance and less what the extraction of the drawn
* core adds on each node (make prototype), rounded to even counts for the checkerboards.
xc1a n1p n1n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=6
xc1b n1n n1p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=6
xc3a n3p n3n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=28
xc3b n3n n3p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=28
xcxa xp xn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=20
xcxb xn xp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 m=20
.ends etalif_gyr2
