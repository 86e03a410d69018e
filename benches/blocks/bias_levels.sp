etalif_bias common-mode levels vcm and vcmi against supply and temperature
.include corner.spice
.include build/netlist/etalif_bias.spice

vsupply vdd 0 {vdd}
xbias vdd 0 0 0 0 0 0 vcm vcmi vbn vbnt en0 en1 en2 en3 enb0 enb1 enb2 enb3 bg bg bgb bgb etalif_bias

* Two 100 kohm input bias resistors hang on vcmi; with the mixer floating they carry no current.
.control
set temp_tags = ( m40 27 85 )
set temps = ( -40 27 85 )
set supply_tags = ( v1p7 v1p8 v1p9 )
set supplies = ( 1.7 1.8 1.9 )
let vcm_all = vector(9)
let vcmi_all = vector(9)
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
    op
    let n = 3*(k - 1) + j - 1
    let unit = @m.xbias.xmref.msky130_fd_pr__nfet_01v8[id]
    if unit < 2e-6
      echo operating point failed: the bias sat in its zero-current state
    end
    let a = v(vcm)
    let b = v(vcmi)
    let vcm_all[n] = a
    let vcmi_all[n] = b
    echo vcm_{$temp_tag}c_{$supply_tag} = $&a
    echo vcmi_{$temp_tag}c_{$supply_tag} = $&b
    let j = j + 1
  end
  let k = k + 1
end

* SPREADS
* Supply span at each temperature, then the whole range over temperature and supply.
let span_vcm = vector(3)
let span_vcmi = vector(3)
let k = 0
while k < 3
  let span_vcm[k] = 1e3*(maximum(vcm_all[3*k,3*k+2]) - minimum(vcm_all[3*k,3*k+2]))
  let span_vcmi[k] = 1e3*(maximum(vcmi_all[3*k,3*k+2]) - minimum(vcmi_all[3*k,3*k+2]))
  let k = k + 1
end
let worst = maximum(span_vcm)
echo vcm_supply_span_mv = $&worst
let worst = maximum(span_vcmi)
echo vcmi_supply_span_mv = $&worst
let lowest = minimum(vcm_all)
let highest = maximum(vcm_all)
echo vcm_lowest = $&lowest
echo vcm_highest = $&highest
let lowest = minimum(vcmi_all)
let highest = maximum(vcmi_all)
echo vcmi_lowest = $&lowest
echo vcmi_highest = $&highest
.endc
.end
