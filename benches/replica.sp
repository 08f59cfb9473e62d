* Constant-gm bias loop: chord factor of the replica and unit-slice gm against the replica's, -40, 27 and 85 C

.param trim_code=16

vdd vdd 0 {vdd}
vss vss 0 0
vt4 t4 0 {vdd*floor(trim_code/16)}
vt3 t3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vt2 t2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vt1 t1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vt0 t0 0 {vdd*(trim_code-2*floor(trim_code/2))}

xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop
.nodeset v(xbias.xcore.xstart.kick)=0

* second replica on the loop's vbn and vcm: X held at vcm, reference current into the loop's string top
xrep vcm xr vbn vbpr ir sr vdd vss replica
exr xr0 0 vol='v(vcm)'
vxr xr xr0 dc 0 ac 1
eir ir 0 vol='v(xbias.xcore.iref)'
vsr sr 0 0.3

* unit slice on the same lines, X and Z held at vcm
xcas vbn vbp vcm vcasn vcasp vdd vss cascode_bias
xunit vcm xu zu vbn vbp vcasn vcasp vcmfb vdd vdd vss cccii units=1 zratio=1
exu xu0 0 vol='v(vcm)'
vxu xu xu0 dc 0 ac 1
ezu zu 0 vol='v(vcm)'
vcf vcmfb 0 0.33

.include ../cells/bias_loop.spice

.control
set num_threads=1
let gms = vector(3)
let n = 0
foreach t -40 27 85
  option temp = $t
  op
  let drop = v(xbias.xcore.x) - v(vcm)
  let iref = i(eir)
  let vcm_op = v(vcm)
  set drop = $&drop
  set iref = $&iref
  set vcm_op = $&vcm_op
  ac lin 1 1k 1k
  let g_replica = -real(i(vxr))
  let g_unit = -real(i(vxu))
  let chord_factor = g_replica*$drop/$iref
  let gm_ratio = g_unit/g_replica
  let unit_gm_us = g_unit*1e6
  let drop_mv = $drop*1e3
  let vcm_v = $vcm_op
  echo temp $t
  print chord_factor gm_ratio unit_gm_us drop_mv vcm_v
  let gms[n] = unit_gm_us
  let n = n + 1
end
* worst change of the unit slice's gm from its 27 C value
let gm_drift_pct = 100*vecmax(abs(gms/gms[1] - 1))
print gm_drift_pct
.endc

.end
