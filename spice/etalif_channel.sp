* ETALIF channel: IF amplifier, ladder, bias and test-mode cells

.include etalif_ladder.sp

.subckt etalif_channel vdd vss inp inn outp outn trim0 trim1 trim2 trim3 test osc
xbias vdd vss trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 biasg biasg biasgb biasgb etalif_bias
xifa vdd vss inp inn n1p n1n vcmi vcm vbn ifacm ifacm ifafbp ifafbp ifafbn ifafbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_ifa
xladder vdd vss n1p n1n outp outn vcm vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 etalif_ladder
xtest vdd vss outp outn test vbn osc etalif_testosc
.ends etalif_channel
