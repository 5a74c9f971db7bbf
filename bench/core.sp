* core.sp : DC characterisation of the detector core

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut vdet 0 rfin vb out envdet_core

vdet vdet 0 {vdet}
vrf  rfin 0 0
vb   vb   0 0.2

.param vdet=0.5

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------

.control
set num_threads=1
dc vb 0 0.5 1e-4

let gain      = deriv(v(out))
let curvature = deriv(gain)
let supply    = -i(vdet)
let offset    = v(xdut.gate) - v(vb)

meas dc vs        when v(out)=v(vb)
meas dc ivs       find supply when v(out)=v(vb)
meas dc voffset   find offset when v(out)=v(vb)

* extremes and where each occurs
let points     = length(gain)
let index      = 1
let avmin      = gain[0]
let avmin_at   = v(vb)[0]
let avpmin     = curvature[0]
let avp_min_at = v(vb)[0]
let avpmax     = curvature[0]
let avp_max_at = v(vb)[0]
while index < points
  if gain[index] < avmin
    let avmin    = gain[index]
    let avmin_at = v(vb)[index]
  end
  if curvature[index] < avpmin
    let avpmin     = curvature[index]
    let avp_min_at = v(vb)[index]
  end
  if curvature[index] > avpmax
    let avpmax     = curvature[index]
    let avp_max_at = v(vb)[index]
  end
  let index = index + 1
end

let vs_mv              = vs * 1000
let avmin_vv           = avmin
let avmin_at_mv        = avmin_at * 1000
let avp_min            = avpmin
let avp_min_at_mv      = avp_min_at * 1000
let avp_max            = avpmax
let avp_max_at_mv      = avp_max_at * 1000
let ivs_na             = ivs * 1e9
let gate_offset_mv     = voffset * 1000
let gate_offset_abs_mv = abs(voffset) * 1000
print vs_mv avmin_vv avmin_at_mv avp_min avp_min_at_mv avp_max avp_max_at_mv ivs_na gate_offset_mv gate_offset_abs_mv
.endc

.end
