sspd gain, offset and large-error flag against tank timing
* ----------------------------------------------------------------------------
* sspd.sp    Sampling detector gain and offset versus tank shift
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/sspd.sp
.include circuits/lpf.sp
.include circuits/bias.sp

.param fvco=6.4g tref=5n tedge=1.015n
.param amp=0.45 vcm=0.6 vhold=0.6 center=0 spread=20p fine=5p

* ---------------------------------------------------------------- supplies and reference
vdd     vdd    0      {vdd}
vddm    vddm   0      {vdd}
vref    refin  0      pulse(0 {vdd} 1n 30p 30p {tref/2-30p} {tref})
ven     en     0      {vdd}
vpre    pre    0      0

* ---------------------------------------------------------------- tank stimulus per shift
.subckt tank tkp tkn shift=0
vp  sp  0  sin({vcm} {amp}  {fvco} 0 0 {-360*fvco*(tedge+shift)})
vn  sn  0  sin({vcm} {-amp} {fvco} 0 0 {-360*fvco*(tedge+shift)})
rp  sp  tkp  50
rn  sn  tkn  50
.ends tank

* ---------------------------------------------------------------- detectors held at vhold through the filter node
.subckt cell vdd vdds refin en pre tkp tkn far
xdrv ref refin vdd 0 sg13g2_buf_2
xd   vdds 0 ref tkp tkn en vc far ibp sspd
xf   vdd 0 vc pre lpf
xb   vdd 0 0 vbn ibp ibpdz ibndiv ibnbuf bias
* unused bias outputs
rdz  vdd ibpdz 2k
rdiv ibndiv 0 2k
rbuf ibnbuf 0 2k
vh   vc  0 {vhold}
.ends cell

xt1  p1 n1 tank shift={center-2*spread}
xt2  p2 n2 tank shift={center-1*spread}
xt3  p3 n3 tank shift={center+0*spread}
xt4  p4 n4 tank shift={center+1*spread}
xt5  p5 n5 tank shift={center+2*spread}
xt6  p6 n6 tank shift={center-fine}
xt7  p7 n7 tank shift={center+fine}
x1   vdd  vdd  refin en pre p1 n1 far1 cell
x2   vdd  vdd  refin en pre p2 n2 far2 cell
x3   vdd  vddm refin en pre p3 n3 far3 cell
x4   vdd  vdd  refin en pre p4 n4 far4 cell
x5   vdd  vdd  refin en pre p5 n5 far5 cell
x6   vdd  vdd  refin en pre p6 n6 far6 cell
x7   vdd  vdd  refin en pre p7 n7 far7 cell

.options method=trap
.control
set num_threads=1

* sampling instant, coarse
tran 2p 3.2n
meas tran t_ref   when v(x3.ref)=0.6 rise=1
meas tran t_track when v(x3.xd.track)=0.6 fall=1
set ref_edge = $&t_ref
set track_edge = $&t_track
let center = t_track - 1.015e-9
set center_value = $&center
alterparam center = $center_value
alterparam spread = 39.0625p
reset

* quarter-period pass, fitted to the fundamental
tran 2p 26n 0 2p
meas tran c1 avg i(v.x1.vh) from=16n to=26n
meas tran c2 avg i(v.x2.vh) from=16n to=26n
meas tran c3 avg i(v.x3.vh) from=16n to=26n
meas tran c4 avg i(v.x4.vh) from=16n to=26n
meas tran c5 avg i(v.x5.vh) from=16n to=26n
let wvco = 2*pi*6.4e9
let b = (c4 - c2)/2
let c = ((c3 - c1) + (c3 - c5))/4
let theta = atan(c/b)
if b lt 0
  let theta = theta + pi
end
let lock = -theta/wvco
if lock gt 78.125p
  let lock = lock - 156.25p
end
if lock lt -78.125p
  let lock = lock + 156.25p
end
let center = $center_value + lock
set center_value = $&center
alterparam center = $center_value
alterparam spread = 20p
reset

* fine pass about the lock point
tran 2p 41n 0 2p
meas tran i1 avg i(v.x1.vh) from=16n to=41n
meas tran i2 avg i(v.x2.vh) from=16n to=41n
meas tran i3 avg i(v.x3.vh) from=16n to=41n
meas tran i4 avg i(v.x4.vh) from=16n to=41n
meas tran i5 avg i(v.x5.vh) from=16n to=41n
meas tran i6 avg i(v.x6.vh) from=16n to=41n
meas tran i7 avg i(v.x7.vh) from=16n to=41n
meas tran supply avg i(vddm) from=16n to=41n
meas tran vsupply avg v(vddm) from=16n to=41n
meas tran f1 find v(far1) at=40.9n
meas tran hm40p find v(x1.xd.hp) at=37.5n
meas tran hm40n find v(x1.xd.hn) at=37.5n
meas tran hp40p find v(x5.xd.hp) at=37.5n
meas tran hp40n find v(x5.xd.hn) at=37.5n
meas tran hm5p find v(x6.xd.hp) at=37.5n
meas tran hm5n find v(x6.xd.hn) at=37.5n
meas tran hp5p find v(x7.xd.hp) at=37.5n
meas tran hp5n find v(x7.xd.hn) at=37.5n
meas tran f2 find v(far2) at=40.9n
meas tran f3 find v(far3) at=40.9n
meas tran f4 find v(far4) at=40.9n
meas tran f5 find v(far5) at=40.9n

* figures
let rad_per_ps = 2*pi*6.4e9*1e-12
let i_m40_ua = i1*1e6
let i_m20_ua = i2*1e6
let i_0_ua   = i3*1e6
let i_p20_ua = i4*1e6
let i_p40_ua = i5*1e6
let kd_ua_per_rad = (i7 - i6)*1e6/(10*rad_per_ps)
let kd20_ua_per_rad = (i_p20_ua - i_m20_ua)/(40*rad_per_ps)
if i_0_ua gt 0
  let zero_ps = -20*i_0_ua/(i_0_ua - i_m20_ua)
else
  let zero_ps = 20*i_0_ua/(i_0_ua - i_p20_ua)
end
let offset_ps = ($center_value + 1.015e-9 - $ref_edge)*1e12 + zero_ps
let track_offset_ps = ($center_value + 1.015e-9 - $track_edge)*1e12 + zero_ps
let held_m40_mv = (hm40p - hm40n)*1e3
let held_p40_mv = (hp40p - hp40n)*1e3
let held_slope_mv_per_ps = ((hp5p - hp5n) - (hm5p - hm5n))*1e3/10
let far_m40 = f1 gt 0.6
let far_m20 = f2 gt 0.6
let far_0   = f3 gt 0.6
let far_p20 = f4 gt 0.6
let far_p40 = f5 gt 0.6
let sign_ok = (i_p20_ua gt 0) and (i_m20_ua lt 0)
let power_mw = -supply*vsupply*1e3
echo "i_m40_ua = $&i_m40_ua"
echo "i_m20_ua = $&i_m20_ua"
echo "i_0_ua = $&i_0_ua"
echo "i_p20_ua = $&i_p20_ua"
echo "i_p40_ua = $&i_p40_ua"
echo "kd_ua_per_rad = $&kd_ua_per_rad"
echo "kd20_ua_per_rad = $&kd20_ua_per_rad"
echo "offset_ps = $&offset_ps"
echo "track_offset_ps = $&track_offset_ps"
echo "held_m40_mv = $&held_m40_mv"
echo "held_p40_mv = $&held_p40_mv"
echo "held_slope_mv_per_ps = $&held_slope_mv_per_ps"
echo "far_m40 = $&far_m40"
echo "far_m20 = $&far_m20"
echo "far_0 = $&far_0"
echo "far_p20 = $&far_p20"
echo "far_p40 = $&far_p40"
echo "sign_ok = $&sign_ok"
echo "power_mw = $&power_mw"
.endc
.end
