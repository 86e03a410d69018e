etalif_bias unit current against temperature and supply for the V/R, constant-gm and blended laws
.include corner.spice
.include build/netlist/etalif_bias.spice

* The pure laws are read in the cores' own branches, MV4 for V/R and MP2 for constant gm. Each
* carries what eight fingers of MBV or of MBC would put into the reference diode.
vsupply vdd 0 {vdd}
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0
xbias vdd 0 trim0 trim1 trim2 trim3 test vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

.control
set temp_tags = ( m40 27 85 )
set temps = ( -40 27 85 )
set supply_tags = ( v1p7 v1p8 v1p9 )
set supplies = ( 1.7 1.8 1.9 )
let vr = vector(9)
let cgm = vector(9)
let blend = vector(9)
let vbn_line = vector(9)
let k = 1
while k <= 3
  set temp_tag = $temp_tags[$&k]
  set temperature = $temps[$&k]
  option temp = $temperature
  let j = 1
  while j <= 3
    set supply_tag = $supply_tags[$&j]
    set supply = $supplies[$&j]
    alter vsupply dc = $supply
    alter vtrim0 dc = $supply
    alter vtrim1 dc = $supply
    alter vtrim2 dc = $supply
    op
    let n = 3*(k - 1) + j - 1
    let vr[n] = abs(@m.xbias.xmv4.msky130_fd_pr__pfet_01v8[id])*1e6
    let cgm[n] = abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id])*1e6
    let blend[n] = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]*1e6
    let vbn_line[n] = v(vbn)*1e3
    if blend[n] < 2
      echo operating point failed: the bias sat in its zero-current state
    end
    let a = vr[n]
    let b = cgm[n]
    let c = blend[n]
    echo unit_vr_ua_{$temp_tag}c_{$supply_tag} = $&a
    echo unit_cgm_ua_{$temp_tag}c_{$supply_tag} = $&b
    echo unit_blend_ua_{$temp_tag}c_{$supply_tag} = $&c
    if k = 2 and j = 2
      let power = -i(vsupply)*1.8e6
      echo bias_power_uw = $&power
    end
    let j = j + 1
  end
  let k = k + 1
end

* SPREADS
* Temperature at 1.8 V against the 27 C value; supply at each temperature against 1.8 V.
let vr_cold_pct = 100*(vr[1] - vr[4])/vr[4]
let vr_hot_pct = 100*(vr[7] - vr[4])/vr[4]
let cgm_cold_pct = 100*(cgm[1] - cgm[4])/cgm[4]
let cgm_hot_pct = 100*(cgm[7] - cgm[4])/cgm[4]
let blend_cold_pct = 100*(blend[1] - blend[4])/blend[4]
let blend_hot_pct = 100*(blend[7] - blend[4])/blend[4]
echo vr_cold_pct = $&vr_cold_pct
echo vr_hot_pct = $&vr_hot_pct
echo cgm_cold_pct = $&cgm_cold_pct
echo cgm_hot_pct = $&cgm_hot_pct
echo blend_cold_pct = $&blend_cold_pct
echo blend_hot_pct = $&blend_hot_pct
let supply_vr = vector(3)
let supply_cgm = vector(3)
let supply_blend = vector(3)
let supply_vbn = vector(3)
let k = 0
while k < 3
  let supply_vr[k] = 100*abs(vr[3*k + 2] - vr[3*k])/vr[3*k + 1]
  let supply_cgm[k] = 100*abs(cgm[3*k + 2] - cgm[3*k])/cgm[3*k + 1]
  let supply_blend[k] = 100*abs(blend[3*k + 2] - blend[3*k])/blend[3*k + 1]
  let supply_vbn[k] = abs(vbn_line[3*k + 2] - vbn_line[3*k])
  let k = k + 1
end
let worst = maximum(supply_vr)
echo vr_supply_span_pct = $&worst
let worst = maximum(supply_cgm)
echo cgm_supply_span_pct = $&worst
let worst = maximum(supply_blend)
echo blend_supply_span_pct = $&worst
let worst = maximum(supply_vbn)
echo vbn_supply_span_mv = $&worst
.endc
.end
