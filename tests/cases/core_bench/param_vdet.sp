* envdet_core DC characterisation
* ----------------------------------------------------------------------------
* core.sp : DC characterisation of the detector core
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut vdd vdet 0 rfin vb out pbias vnw envdet_core

vdd  vdd  0 {vdd}
vdet vdet 0 {vdet}
.param vdet = 0.45

* The well is tied to vdet here, as the grid study runs it. The core and
* predict benches drive it at the corner's well voltage in place of this line.
vnw  vnw  vdet 0

vrf  rfin 0 0
vb   vb   0 0.2

* The follower's bias is a diode of the current source's size carrying
* 20 nA. The diode has a supply of its own, so that vdd carries the cell's
* current alone.
vmirror mirror 0 {vdd}
xmirror pbias pbias mirror mirror sg13_lv_pmos w=0.3u l=4u ng=1 m=1
ibias   pbias 0 20n

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
set num_threads=1

* coarse sweep over the supply
op
let top = v(vdet)
dc vb 0 $&top 5e-4
meas dc vs_coarse when v(xdut.det)=v(vb)
let low  = vs_coarse - 0.02
let high = vs_coarse + 0.02
set low  = "$&low"
set high = "$&high"

* The second derivative needs a step of 0.02 mV to converge, because the
* solver's stopping error leaves spikes in it at 0.1 mV. The window is swept
* at twice the step first, and the change of each A'_V extreme between the
* two sweeps is printed as a figure of its own. Every dc makes a new plot,
* so the first sweep's figures are carried over in shell variables.
set wide_step = 4e-5
set fine_step = 2e-5
foreach step $wide_step $fine_step
  dc vb $low $high $step
  let gain      = deriv(v(xdut.det))
  let curvature = deriv(gain)
  let last      = length(gain) - 1

  * extremes, away from the sweep ends where deriv is one-sided
  let index   = 1
  let min_gain = 1
  let min_curv = 1
  let max_curv = 1
  while index < last
    if gain[index] < gain[min_gain]
      let min_gain = index
    end
    if curvature[index] < curvature[min_curv]
      let min_curv = index
    end
    if curvature[index] > curvature[max_curv]
      let max_curv = index
    end
    let index = index + 1
  end
  let edge = (min_gain = 1) | (min_gain = last - 1) | (min_curv = 1) | (min_curv = last - 1)
  let edge = edge | (max_curv = 1) | (max_curv = last - 1)

  * parabola through each extreme and its neighbours
  let before   = gain[min_gain - 1]
  let middle   = gain[min_gain]
  let after    = gain[min_gain + 1]
  let shift    = 0.5 * (before - after) / (before - 2 * middle + after)
  let avmin    = middle - 0.25 * (before - after) * shift
  let avmin_at = v(vb)[min_gain] + shift * $step

  let before     = curvature[min_curv - 1]
  let middle     = curvature[min_curv]
  let after      = curvature[min_curv + 1]
  let shift      = 0.5 * (before - after) / (before - 2 * middle + after)
  let avpmin     = middle - 0.25 * (before - after) * shift
  let avp_min_at = v(vb)[min_curv] + shift * $step

  let before     = curvature[max_curv - 1]
  let middle     = curvature[max_curv]
  let after      = curvature[max_curv + 1]
  let shift      = 0.5 * (before - after) / (before - 2 * middle + after)
  let avpmax     = middle - 0.25 * (before - after) * shift
  let avp_max_at = v(vb)[max_curv] + shift * $step

  if $step = $wide_step
    set wide_edge = "$&edge"
    set wide_min  = "$&avpmin"
    set wide_max  = "$&avpmax"
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let supply         = -i(vdet)
let follower       = -i(vdd)
let offset         = v(xdut.gate) - v(vb)
let pgate_offset   = v(xdut.pgate) - v(vb)
let well_current   = -i(vnw)
let well_forward   = v(vdet) - v(vnw)
meas dc vs         when v(xdut.det)=v(vb)
meas dc ivs        find supply when v(xdut.det)=v(vb)
meas dc voffset    find offset when v(xdut.det)=v(vb)
meas dc vpoffset   find pgate_offset when v(xdut.det)=v(vb)
meas dc vout       find v(out) when v(xdut.det)=v(vb)
meas dc ifollower  find follower when v(xdut.det)=v(vb)
meas dc iwell      find well_current when v(xdut.det)=v(vb)
meas dc vforward   find well_forward when v(xdut.det)=v(vb)

let vs_mv              = vs * 1000
let avmin_vv           = avmin
let avmin_at_mv        = avmin_at * 1000
let avp_min            = avpmin
let avp_min_at_mv      = avp_min_at * 1000
let avp_max            = avpmax
let avp_max_at_mv      = avp_max_at * 1000
let avp_min_change_pct = 100 * abs(avpmin - $wide_min) / abs(avpmin)
let avp_max_change_pct = 100 * abs(avpmax - $wide_max) / abs(avpmax)
let ivs_na             = ivs * 1e9
let gate_offset_mv     = voffset * 1000
let gate_offset_abs_mv = abs(voffset) * 1000
let pgate_offset_mv    = vpoffset * 1000
let out_at_vs_mv       = vout * 1000
let follower_na        = ifollower * 1e9
let well_na            = iwell * 1e9
let well_forward_mv    = vforward * 1000

* An extreme on the window edge is no extreme, so its figures are left
* unprinted and the rows that need them fail as missing.
print vs_mv ivs_na gate_offset_mv gate_offset_abs_mv
print pgate_offset_mv out_at_vs_mv follower_na
print well_na well_forward_mv
if (edge = 0) & ($wide_edge = 0)
  print avmin_vv avmin_at_mv avp_min avp_min_at_mv avp_max avp_max_at_mv
  print avp_min_change_pct avp_max_change_pct
else
  echo core: an extreme lies on the edge of the fine sweep from $low V to $high V
end
.endc

.end
