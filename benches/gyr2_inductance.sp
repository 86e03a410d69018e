ETALIF L2 core: floating inductance between nodes 1 and 3 at 1 MHz, code 7
.include ../build/netlist/etalif_bias.spice

* BIAS AT CODE 7
vsupply vdd 0 {vdd}
vtrim0 t0s 0 {vdd}
vtrim1 t1s 0 {vdd}
vtrim2 t2s 0 {vdd}
vtrim3 t3s 0 0
vtest tsts 0 0
rtrim0 t0s t0 1k
rtrim1 t1s t1 1k
rtrim2 t2s t2 1k
rtrim3 t3s t3 1k
rtest tsts tst 1k
xbias vdd 0 t0 t1 t2 t3 tst vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* CORE
* The common-mode loops are closed here, as the ladder closes them.
xcore vdd 0 n1p n1n n3p n3n vcm vbn en0 en1 en2 en3 enb0 enb1 enb2 enb3
+ lg1a lg1a lg1b lg1b lg2a lg2a lg2b lg2b etalif_gyr2

* PORTS
* Each port is a 0 V source across its node pair, so the node's common mode stays with its own cell's
* loop. One port is driven (ac 1) while the other is a differential short, and the current in the
* short gives the transfer impedance Z = V/I = R + jwL. C1 and C3 carry none of that current, so
* L = Im(Z)/w is C_X over gm1*gm2 alone, where a driving-point Z would read C1 or C3 in parallel.
vport1 n1p n1n dc 0 ac 0
vport3 n3p n3n dc 0 ac 0

.control
op

* REFERENCE CHECK
* The bias block also has a zero-current operating point, so its unit current is checked first.
let reference_ua = 1e6*@m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
echo "reference_ua = $&reference_ua"
if reference_ua < 3.5
  echo "Error: reference current far below 5 uA, the bias block sits in its zero-current state"
end

* NODE 1 DRIVEN, NODE 3 SHORTED
alter @vport1[acmag]=1
ac lin 1 1meg 1meg
let impedance = 1/i(vport3)
let inductance_uh = 1e6*imag(impedance)/(2*pi*real(frequency))
let quality = imag(impedance)/real(impedance)
print inductance_uh quality

* NODE 3 DRIVEN, NODE 1 SHORTED
alter @vport1[acmag]=0
alter @vport3[acmag]=1
ac lin 1 1meg 1meg
let impedance = 1/i(vport1)
let inductance_uh = 1e6*imag(impedance)/(2*pi*real(frequency))
let quality = imag(impedance)/real(impedance)
print inductance_uh quality
.endc
.end
