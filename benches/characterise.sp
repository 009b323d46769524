* characterise.sp  sense unit and stacked unit leakage split
* ----------------------------------------------------------------------------
* Sense unit and stacked unit as drawn in the sense array, drains at VSS as
* in an off logic gate. The components come from the PSP operating-point
* outputs of the single device: channel (ids), junction (ijd + ijs), GIDL
* (igidl + igisl) and gate (igd + igs + igb). The monitor column is 64
* single units against 110 stacked ones (k = 55/32), without the up-bias.
* ----------------------------------------------------------------------------
vdd     vdd 0 {vdd}
vbias   nw  vdd 0
vsingle da  0 0
vstack  db  0 0

* devices under test
xa  da  vdd vdd nw sg13_lv_pmos w=80u l=0.13u ng=16
xb1 mid vdd vdd nw sg13_lv_pmos w=5u  l=1u    ng=1
xb2 db  vdd mid nw sg13_lv_pmos w=80u l=0.13u ng=16

.control
set num_threads=1
save v(nw) v(vdd) i(vsingle) i(vstack)
save @n.xa.nsg13_lv_pmos[ids] @n.xa.nsg13_lv_pmos[ijd] @n.xa.nsg13_lv_pmos[ijs]
save @n.xa.nsg13_lv_pmos[igd] @n.xa.nsg13_lv_pmos[igs] @n.xa.nsg13_lv_pmos[igb]
save @n.xa.nsg13_lv_pmos[igidl] @n.xa.nsg13_lv_pmos[igisl]
save @n.xb1.nsg13_lv_pmos[ids]
dc vbias 0 0.5 0.005

* components
let channel  = abs(@n.xa.nsg13_lv_pmos[ids])
let junction = abs(@n.xa.nsg13_lv_pmos[ijd]) + abs(@n.xa.nsg13_lv_pmos[ijs])
let gidl     = abs(@n.xa.nsg13_lv_pmos[igidl]) + abs(@n.xa.nsg13_lv_pmos[igisl])
let gate     = abs(@n.xa.nsg13_lv_pmos[igd]) + abs(@n.xa.nsg13_lv_pmos[igs]) + abs(@n.xa.nsg13_lv_pmos[igb])
let total    = channel + junction + gidl + gate
let stack    = abs(i(vsingle)) / abs(i(vstack))
let monitor  = 64 * abs(i(vsingle)) - 110 * abs(i(vstack))
let bias     = v(nw) - v(vdd)

* channel stack factor, through the top device
let stack_channel = channel / abs(@n.xb1.nsg13_lv_pmos[ids])

* minimum, crossing and monitor null
let n = length(bias)
let k = 1
let kmin = 0
let kcross = -1
let knull = -1
while k < n
  if total[k] < total[kmin]
    let kmin = k
  end
  if kcross < 0
    if channel[k] <= junction[k]
      let kcross = k
    end
  end
  if knull < 0
    if monitor[k] <= 0
      let knull = k
    end
  end
  let k = k + 1
end

* report
let min_bias_mv  = bias[kmin] * 1000
let min_total_pa = total[kmin] * 1e12
let s_mv         = 500 / ln(channel[0] / channel[n-1])
let stack_min    = vecmin(stack)
let stack_max    = vecmax(stack)
let stack_channel_min = vecmin(stack_channel)
let stack_channel_max = vecmax(stack_channel)
let channel_0_pa   = channel[0] * 1e12
let channel_500_pa = channel[n-1] * 1e12
let junction_0_pa  = junction[0] * 1e12
let junction_500_pa = junction[n-1] * 1e12
let gidl_500_pa    = gidl[n-1] * 1e12
let gate_500_pa    = gate[n-1] * 1e12
echo "channel_0_pa = $&channel_0_pa"
echo "channel_500_pa = $&channel_500_pa"
echo "junction_0_pa = $&junction_0_pa"
echo "junction_500_pa = $&junction_500_pa"
echo "gidl_500_pa = $&gidl_500_pa"
echo "gate_500_pa = $&gate_500_pa"
echo "min_bias_mv = $&min_bias_mv"
echo "min_total_pa = $&min_total_pa"
echo "s_mv = $&s_mv"
echo "stack_min = $&stack_min"
echo "stack_max = $&stack_max"
echo "stack_channel_min = $&stack_channel_min"
echo "stack_channel_max = $&stack_channel_max"
if kcross < 0
  echo "crossing: none inside 0 to 500 mV"
else
  let crossing_mv = bias[kcross] * 1000
  let cross_over_min = total[kcross] / total[kmin]
  echo "crossing_mv = $&crossing_mv"
  echo "cross_over_min = $&cross_over_min"
end
if knull < 0
  echo "monitor_null: none inside 0 to 500 mV"
else
  let monitor_null_mv = bias[knull] * 1000
  echo "monitor_null_mv = $&monitor_null_mv"
end
.endc
.end
