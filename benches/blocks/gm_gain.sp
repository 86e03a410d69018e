ETALIF transconductor Gm against trim code, temperature and reference current, and the cell's own capacitance
.include corner.spice
.include build/netlist/etalif_bias.spice
.include build/netlist/etalif_gm.spice

* BIAS AT CODE 7
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* SECOND REFERENCE
* A diode fed from a copy of the bias block's unit current takes 5 % more, for the sensitivity to the reference.
vbias_copy vdd vbn_copy 0
xref_copy vbn_copy vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
fref_high vdd vbn_high vbias_copy 1.05
xref_high vbn_high vbn_high 0 0 sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* INPUT AROUND VCM
* ehold copies vcm, so no test current flows in the bias block's divider.
ehold hold 0 vcm 0 1
vinp inp hold dc 0 ac 0.5
vinn inn hold dc 0 ac -0.5

* CELL AT ONE CODE WITH ITS OUTPUTS HELD AT VCM
* The bias block's enable lines are modelled with controlled sources from the code bits.
.subckt gm_probe vdd hold inp inn vcm vbn b0=0 b1=0 b2=0 b3=0
een0 en0 0 vdd 0 {b0}
een1 en1 0 vdd 0 {b1}
een2 en2 0 vdd 0 {b2}
een3 en3 0 vdd 0 {b3}
eenb0 enb0 0 vdd 0 {1-b0}
eenb1 enb1 0 vdd 0 {1-b1}
eenb2 enb2 0 vdd 0 {1-b2}
eenb3 enb3 0 vdd 0 {1-b3}
xcell vdd 0 inp inn outp outn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lg lg etalif_gm
voutp outp hold 0
voutn outn hold 0
.ends

xc0 vdd hold inp inn vcm vbn gm_probe
xc1 vdd hold inp inn vcm vbn gm_probe b0=1
xc2 vdd hold inp inn vcm vbn gm_probe b1=1
xc3 vdd hold inp inn vcm vbn gm_probe b0=1 b1=1
xc4 vdd hold inp inn vcm vbn gm_probe b2=1
xc5 vdd hold inp inn vcm vbn gm_probe b0=1 b2=1
xc6 vdd hold inp inn vcm vbn gm_probe b1=1 b2=1
xc7 vdd hold inp inn vcm vbn gm_probe b0=1 b1=1 b2=1
xc8 vdd hold inp inn vcm vbn gm_probe b3=1
xc9 vdd hold inp inn vcm vbn gm_probe b0=1 b3=1
xc10 vdd hold inp inn vcm vbn gm_probe b1=1 b3=1
xc11 vdd hold inp inn vcm vbn gm_probe b0=1 b1=1 b3=1
xc12 vdd hold inp inn vcm vbn gm_probe b2=1 b3=1
xc13 vdd hold inp inn vcm vbn gm_probe b0=1 b2=1 b3=1
xc14 vdd hold inp inn vcm vbn gm_probe b1=1 b2=1 b3=1
xc15 vdd hold inp inn vcm vbn gm_probe b0=1 b1=1 b2=1 b3=1
xhigh vdd hold inp inn vcm vbn_high gm_probe b0=1 b1=1 b2=1

* OWN CAPACITANCE AT CODE 7
* Inputs driven with the outputs held, then outputs driven with the inputs held, both at 3 MHz.
vcinp cinp hold dc 0 ac 0.5
vcinn cinn hold dc 0 ac -0.5
xcin vdd 0 cinp cinn cip cin vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lgi lgi etalif_gm
vcip cip hold 0
vcin cin hold 0
vcoutp coutp hold dc 0 ac 0.5
vcoutn coutn hold dc 0 ac -0.5
xcout vdd 0 hold hold coutp coutn vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3 lgo lgo etalif_gm

.control
op
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5
  echo "Error: reference current far below 5 uA, the bias block sits in its zero-current state"
end
let tail_ua = 0.5e6*(@m.xc7.xcell.xmtail_core.msky130_fd_pr__nfet_01v8[id] + @m.xc7.xcell.xmtail_s1.msky130_fd_pr__nfet_01v8[id] + @m.xc7.xcell.xmtail_s2.msky130_fd_pr__nfet_01v8[id] + @m.xc7.xcell.xmtail_s4.msky130_fd_pr__nfet_01v8[id])
echo "tail_code7_ua = $&tail_ua"

ac lin 1 1meg 1meg
let gm7 = real(i(v.xc7.voutp) - i(v.xc7.voutn))/2
let gm7_us = 1e6*gm7
echo "gm_code7_us = $&gm7_us"

* SLICE LAW
* The error is Gm against (25 + code)/32 of the code-7 value, in percent.
let law_worst_pct = 0
foreach code 0 1 2 3 4 5 6 8 9 10 11 12 13 14 15
  let gm = real(i(v.xc{$code}.voutp) - i(v.xc{$code}.voutn))/2
  let error = 100*(gm/gm7*32/(25 + $code) - 1)
  let gm_us = 1e6*gm
  echo "gm_code{$code}_us = $&gm_us"
  let law_worst_pct = (law_worst_pct + abs(error) + abs(law_worst_pct - abs(error)))/2
end
echo "law_worst_pct = $&law_worst_pct"

* TAIL RATIO AND REFERENCE
* k here is the tail over Gm times the node-5 peak of 0.313 V, the small-signal estimate.
let k_estimate = op1.tail_ua*1e-6/(gm7*0.313)
echo "k_estimate = $&k_estimate"
let gm_high = real(i(v.xhigh.voutp) - i(v.xhigh.voutn))/2
let reference_sensitivity = (gm_high/gm7 - 1)/0.05
echo "gm_reference_sensitivity = $&reference_sensitivity"

ac lin 1 3meg 3meg
let cin_ff = 1e15*abs(imag(i(vcinp)))/(2*pi*3meg*0.5)
let cout_ff = 1e15*abs(imag(i(vcoutp)))/(2*pi*3meg*0.5)
echo "input_cap_per_side_ff = $&cin_ff"
echo "output_cap_per_side_ff = $&cout_ff"
.endc

.end
