ETALIF transconductor Gm against trim code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/etalif_gm.spice
.temp 27
.param supply=1.8

* OUTPUTS HELD AT VCM
* The short-circuit current is read in the two output sources, with cmo tied to lg.
.subckt gm_probe vdd inp inn vcm vbn b0 b1 b2 b3 gm=143u itail=62u
xcell vdd 0 inp inn outp outn vcm vbn b0 b1 b2 b3 cm cm etalif_gm gm={gm} itail={itail}
voutp outp 0 1.2
voutn outn 0 1.2
vtarget target 0 {gm}
.ends

* BIAS
vdd vdd 0 {supply}
vcm vcm 0 1.2
iref vdd vbn 5u
xref vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

* INPUT
vinp inp 0 dc 1.2 ac 0.5
vinn inn 0 dc 1.2 ac -0.5

* CELLS AT CODES 0, 7 AND 15
x137_56_c0 vdd inp inn vcm vbn 0 0 0 0 gm_probe gm=137u itail=56u
x137_56_c7 vdd inp inn vcm vbn vbn vbn vbn 0 gm_probe gm=137u itail=56u
x137_56_c15 vdd inp inn vcm vbn vbn vbn vbn vbn gm_probe gm=137u itail=56u
x137_73_c0 vdd inp inn vcm vbn 0 0 0 0 gm_probe gm=137u itail=73u
x137_73_c7 vdd inp inn vcm vbn vbn vbn vbn 0 gm_probe gm=137u itail=73u
x137_73_c15 vdd inp inn vcm vbn vbn vbn vbn vbn gm_probe gm=137u itail=73u
x149_77_c0 vdd inp inn vcm vbn 0 0 0 0 gm_probe gm=149u itail=77u
x149_77_c7 vdd inp inn vcm vbn vbn vbn vbn 0 gm_probe gm=149u itail=77u
x149_77_c15 vdd inp inn vcm vbn vbn vbn vbn vbn gm_probe gm=149u itail=77u
x171_91_c0 vdd inp inn vcm vbn 0 0 0 0 gm_probe gm=171u itail=91u
x171_91_c7 vdd inp inn vcm vbn vbn vbn vbn 0 gm_probe gm=171u itail=91u
x171_91_c15 vdd inp inn vcm vbn vbn vbn vbn vbn gm_probe gm=171u itail=91u
x171_74_c0 vdd inp inn vcm vbn 0 0 0 0 gm_probe gm=171u itail=74u
x171_74_c7 vdd inp inn vcm vbn vbn vbn vbn 0 gm_probe gm=171u itail=74u
x171_74_c15 vdd inp inn vcm vbn vbn vbn vbn vbn gm_probe gm=171u itail=74u
x120_67_c0 vdd inp inn vcm vbn 0 0 0 0 gm_probe gm=120u itail=67u
x120_67_c7 vdd inp inn vcm vbn vbn vbn vbn 0 gm_probe gm=120u itail=67u
x120_67_c15 vdd inp inn vcm vbn vbn vbn vbn vbn gm_probe gm=120u itail=67u
x143_62_c0 vdd inp inn vcm vbn 0 0 0 0 gm_probe gm=143u itail=62u
x143_62_c7 vdd inp inn vcm vbn vbn vbn vbn 0 gm_probe gm=143u itail=62u
x143_62_c15 vdd inp inn vcm vbn vbn vbn vbn vbn gm_probe gm=143u itail=62u

.control
op

* TAIL CURRENT AT CODE 7
foreach cell 137_56 137_73 149_77 171_91 171_74 120_67 143_62
  let target_$cell = v(x{$cell}_c7.target)
  let tail = 0
  foreach part core slice1 slice2 slice4
    let tail = tail + @m.x{$cell}_c7.xcell.xmtail_{$part}_p.msky130_fd_pr__nfet_01v8[id]
  end
  let tail_ua = 1e6*tail
  echo "gm_{$cell}_tail_ua = $&tail_ua"
end

ac lin 1 100k 100k

* GM AND SLICE LAW
* Gm is the current leaving outp (and entering outn) per volt of v(inp)-v(inn).
foreach cell 137_56 137_73 149_77 171_91 171_74 120_67 143_62
  let gm_code0 = real(i(v.x{$cell}_c0.voutp) - i(v.x{$cell}_c0.voutn))/2
  let gm_code7 = real(i(v.x{$cell}_c7.voutp) - i(v.x{$cell}_c7.voutn))/2
  let gm_code15 = real(i(v.x{$cell}_c15.voutp) - i(v.x{$cell}_c15.voutn))/2
  let ratio = gm_code7/op1.target_$cell
  let law_code0_pct = 100*abs(gm_code0/gm_code7*32/25 - 1)
  let law_code15_pct = 100*abs(gm_code15/gm_code7*32/40 - 1)
  let code0_us = 1e6*gm_code0
  let code7_us = 1e6*gm_code7
  let code15_us = 1e6*gm_code15
  echo "gm_{$cell}_code0_us = $&code0_us"
  echo "gm_{$cell}_code7_us = $&code7_us"
  echo "gm_{$cell}_code15_us = $&code15_us"
  echo "gm_{$cell}_ratio = $&ratio"
  echo "gm_{$cell}_law_code0_pct = $&law_code0_pct"
  echo "gm_{$cell}_law_code15_pct = $&law_code15_pct"
end
.endc

.end
