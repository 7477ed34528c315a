smoothread array_bias: cascode saturation margins of the centre array
* ----------------------------------------------------------------------
* array_bias.sp  -  least cascode and unit margin from 50 to 350 nA, start-up current
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice

.include array.inc
.include guess_array_schematic.inc

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

* Device margins need the schematic: Vsd less Vdsat of every cascode, and of
* the drain-end segment of every unit, over the input currents. A DC sweep
* starts each point from the last, and the first from the guess, which was
* taken there. That point, at 375 nA, lies outside the range and is not
* judged.
set units = ( u11 u12 u13 u21 u22 u23 u31 u32 u33 )
foreach unit $units
  save @n.xdut.x{$unit}k.nsg13_hv_pmos[vds] @n.xdut.x{$unit}k.nsg13_hv_pmos[vdss]
  save @n.xdut.x{$unit}c.nsg13_hv_pmos[vds] @n.xdut.x{$unit}c.nsg13_hv_pmos[vdss]
end
save @n.xbias.xmsl.nsg13_hv_pmos[ids] @n.xbias.xmsp.nsg13_hv_pmos[ids]
dc vctl 0.375 0.05 -0.025
let pullup = abs(@n.xbias.xmsl.nsg13_hv_pmos[ids]) + abs(@n.xbias.xmsp.nsg13_hv_pmos[ids])
let last = length(pullup) - 1

let cascode_least = 10
let unit_least = 10
foreach unit $units
  let kmargin = @n.xdut.x{$unit}k.nsg13_hv_pmos[vds] - @n.xdut.x{$unit}k.nsg13_hv_pmos[vdss]
  let kmargin = vecmin(kmargin[1,$&last])
  let umargin = @n.xdut.x{$unit}c.nsg13_hv_pmos[vds] - @n.xdut.x{$unit}c.nsg13_hv_pmos[vdss]
  let umargin = vecmin(umargin[1,$&last])
  if kmargin lt cascode_least
    let cascode_least = kmargin
  end
  if umargin lt unit_least
    let unit_least = umargin
  end
end

let cascode_margin_mv = 1e3*cascode_least
let unit_margin_mv = 1e3*unit_least
* start-up of the bias, its leak and kick, drawn for good once the core runs
let startup_na = 1e9*vecmax(pullup[1,$&last])
print cascode_margin_mv unit_margin_mv startup_na
.endc
.end
