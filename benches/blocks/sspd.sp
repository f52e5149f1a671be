sspd gain, offset and large-error threshold against tank timing
* ----------------------------------------------------------------------------
* sspd.sp    Sampling detector gain, offset and far threshold
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/sspd.sp
.include circuits/lpf.sp
.include circuits/bias.sp

.param fvco=6.4g tref=5n tcm=0.5 trise=30p
.param center=0 ratio=1
.csparam vddv={vdd}

* ---------------------------------------------------------------- supplies and reference
vdd     vdd    0      {vdd}
vddm    vddm   0      {vdd}
vref    refsrc 0      pulse(0 {vdd} 1n {trise} {trise} {tref/2-trise} {tref})
rref    refsrc refin  50
ven     en     0      {vdd}
vpre    pre    0      0

* ---------------------------------------------------------------- schedule
* One VCO timing error per reference cycle (walk, 1 V per ps), with the
* amplitude (ampl, V peak differential) and the filter node (vhold) stepped
* between segments. Values change 3 to 3.5 ns after each sampling edge,
* while the sampler tracks.
vwalk   walk   0      pwl(
+ 0n 0  14.4n 0  14.9n -9  19.4n -9  19.9n -6  24.4n -6
+ 24.9n -3  29.4n -3  29.9n 0  34.4n 0  34.9n 3  39.4n 3
+ 39.9n 6  44.4n 6  44.9n 9  49.4n 9  49.9n -32  54.4n -32
+ 54.9n -29  59.4n -29  59.9n -26  64.4n -26  64.9n -23  69.4n -23
+ 69.9n -20  74.4n -20  74.9n -17  79.4n -17  79.9n -14  84.4n -14
+ 84.9n 14  89.4n 14  89.9n 17  94.4n 17  94.9n 20  99.4n 20
+ 99.9n 23  104.4n 23  104.9n 26  109.4n 26  109.9n 29  114.4n 29
+ 114.9n 32  119.4n 32  119.9n -9  124.4n -9  124.9n -6  129.4n -6
+ 129.9n -3  134.4n -3  134.9n 0  139.4n 0  139.9n 3  144.4n 3
+ 144.9n 6  149.4n 6  149.9n 9  154.4n 9  154.9n -9  159.4n -9
+ 159.9n -6  164.4n -6  164.9n -3  169.4n -3  169.9n 0  174.4n 0
+ 174.9n 3  179.4n 3  179.9n 6  184.4n 6  184.9n 9  189.4n 9
+ 189.9n -9  199.4n -9  199.9n -6  204.4n -6  204.9n -3  209.4n -3
+ 209.9n 0  214.4n 0  214.9n 3  219.4n 3  219.9n 6  224.4n 6
+ 224.9n 9  229.4n 9  229.9n -9  239.4n -9  239.9n -6  244.4n -6
+ 244.9n -3  249.4n -3  249.9n 0  254.4n 0  254.9n 3  259.4n 3
+ 259.9n 6  264.4n 6  264.9n 9)
vampl   ampl   0      pwl(
+ 0n 0.6  119.4n 0.6  119.9n 0.552  154.4n 0.552  154.9n 0.648  189.4n 0.648
+ 189.9n 0.6)
vvhold  vhold  0      pwl(
+ 0n 0.6  189.4n 0.6  189.9n 0.4  229.4n 0.4  229.9n 0.8)

* ---------------------------------------------------------------- tank through 50 ohm per side
btp     sp     0      v = {tcm} + {0.5*ratio}*v(ampl)*min(time/0.3n, 1)*sin(2*pi*{fvco}*(time - {center} - v(walk)*1e-12))
btn     sn     0      v = {tcm} - {0.5*ratio}*v(ampl)*min(time/0.3n, 1)*sin(2*pi*{fvco}*(time - {center} - v(walk)*1e-12))
rtp     sp     tkp    50
rtn     sn     tkn    50
cwtp    tkp    0      4f
cwtn    tkn    0      4f

* ---------------------------------------------------------------- detector, filter and bias
* vpump carries the pump current alone. The filter node is held by vhold,
* which also takes the filter's charging current when vhold steps.
xdrv    ref    refin  vdd    0      sg13g2_buf_2
xd      vddm   0      ref    tkp    tkn    en     vp     far    ibp    sspd
vpump   vp     vc     0
xf      vdd    0      vc     pre    lpf
bhold   vc     0      v = v(vhold)
xb      vdd    0      0      vbn    ibp    ibpdz  ibndiv ibnbuf bias
rdz     vdd    ibpdz  2k
rdiv    ibndiv 0      2k
rbuf    ibnbuf 0      2k

* ---------------------------------------------------------------- filter resistance probe
xfr     vdd    0      vr     pre    lpf
vr      vr     0      dc 0.6 ac 1

.options method=trap
.save i(vr) v(tkp) v(tkn) v(xd.trk) v(xd.cmp) v(xd.pon) v(xd.hp) v(xd.hn) v(xd.l1) v(xd.l2) v(xd.l3) v(xd.l4) v(far) i(vpump) i(vddm) v(walk)

.control
set num_threads=1
let half = vddv/2
let tcycle = 5e-9
let tvco = 1/6.4e9
let wvco = 2*pi*6.4e9

* lpf R at this corner: 1/Re(Y) at 20 MHz, where C1 is a short and C2 open
ac lin 1 20meg 20meg
let yr = i(vr)
let rlpf = -1/real(yr)
set rlpfs = "$&rlpf"

* first sampling edge (trk through vdd/2), tank-to-hold delay while
* tracking, and the source scale that gives 0.6 V at the pins
tran 2p 1.6n 0 2p
let ts0 = -1
let pkp = -1
let pkn = -1
let tzt = -1
let tzh = -1
meas tran ts0 when v(xd.trk)=$&half fall=1 from=1n
let vtank = v(tkp) - v(tkn)
meas tran pkp max vtank from=0.6n to=1.05n
meas tran pkn min vtank from=0.6n to=1.05n
meas tran tzt when v(tkp)=v(tkn) rise=1 from=0.6n
meas tran tzh when v(xd.hp)=v(xd.hn) rise=1 from=$&tzt
let pincorr = 1.2/(pkp - pkn)
let delay = tzh - tzt
let centre = ts0 - delay
set pincorrs = "$&pincorr"
set centres = "$&centre"
destroy all
alterparam ratio = $pincorrs
alterparam center = $centres
reset

* the switch opens before trk reaches vdd/2: move the walk by the
* aperture, taken from the held value against the tracked amplitude
tran 2p 1.6n 0 2p
let hmax = -1
let hmin = -1
let hval = 0
let vheld = v(xd.hp) - v(xd.hn)
meas tran hmax max vheld from=0.6n to=1.05n
meas tran hmin min vheld from=0.6n to=1.05n
meas tran hval find vheld at=1.5n
let sine = 2*hval/(hmax - hmin)
let aperture = atan(sine/sqrt(1 - sine^2))/wvco
let centre = $centres + aperture
set centres = "$&centre"
destroy all
alterparam center = $centres
reset

tran 2p 272n 0 3.125p

* per cycle: sampling instant ts (trk through vdd/2), nearest rising tank
* crossing tz, error = tz - ts (positive when the tank lags), pump charge
* over the cycle, held error hn - hp averaged over the hold, summing-node
* differences 10 ps before the latch clock, far after its clock edge
let ncyc = 54
let err = vector(ncyc)
let charge = vector(ncyc)
let held = vector(ncyc)
let lagm = vector(ncyc)
let leadm = vector(ncyc)
let farq = vector(ncyc)
let tpump = vector(ncyc)
let k = 0
while k < ncyc
  let tr = 1e-9 + k*tcycle
  let ts = -1
  meas tran ts when v(xd.trk)=$&half fall=1 from=$&tr
  let tfrom = ts - tvco/2
  let tz = -1
  meas tran tz when v(tkp)=v(tkn) rise=1 from=$&tfrom
  let err[k] = tz - ts
  let ta = tr - 0.5e-9
  let tb = tr + 4.5e-9
  let q = 0
  meas tran q integ i(vpump) from=$&ta to=$&tb
  let charge[k] = q
  let ha = ts + 0.3e-9
  let hb = ts + 2.2e-9
  let hpa = 0
  let hna = 0
  meas tran hpa avg v(xd.hp) from=$&ha to=$&hb
  meas tran hna avg v(xd.hn) from=$&ha to=$&hb
  let held[k] = hna - hpa
  let td = -1
  meas tran td when v(xd.cmp)=$&half rise=1 from=$&tr
  let tl = td - 10e-12
  let l1 = 0
  let l2 = 0
  let l3 = 0
  let l4 = 0
  meas tran l1 find v(xd.l1) at=$&tl
  meas tran l2 find v(xd.l2) at=$&tl
  meas tran l3 find v(xd.l3) at=$&tl
  meas tran l4 find v(xd.l4) at=$&tl
  let lagm[k] = l2 - l1
  let leadm[k] = l4 - l3
  let tf = tr + 4.4e-9
  let fq = 0
  meas tran fq find v(far) at=$&tf
  let farq[k] = fq gt half
  let pa = -1
  let pb = -1
  meas tran pa when v(xd.pon)=$&half rise=1 from=$&tr
  meas tran pb when v(xd.pon)=$&half fall=1 from=$&pa
  let tpump[k] = pb - pa
  let k = k + 1
end

* supply power over the gain segment, pin amplitude in it
let ta = 1e-9 + 3*tcycle - 0.5e-9
let tb = 1e-9 + 9*tcycle + 4.5e-9
let isup = 0
let apk = 0
let amn = 0
meas tran isup avg i(vddm) from=$&ta to=$&tb
let vtank = v(tkp) - v(tkn)
meas tran apk max vtank from=$&ta to=$&tb
meas tran amn min vtank from=$&ta to=$&tb

* ---------------------------------------------------------------- figures
* Least-squares lines over segments of cycles (gain walk 3-9, lead 10-16,
* lag 17-23, 0.552 V 24-30, 0.648 V 31-37, vctrl 0.4 V 39-45, 0.8 V 47-53).
* Kd is the slope of the cycle-average pump current against VCO phase,
* offset_ps the error at zero current, held_slope the slope of the held
* error, and Gm the pump current while on over the held error.
let iavg = charge/tcycle
let phase = wvco*err
let x = phase[3,9]
let y = iavg[3,9]
let kd = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let x = err[3,9]
let ierr = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let zero = mean(x) - mean(y)/ierr
let h = held[3,9]
let hslope = mean((x - mean(x))*(h - mean(h)))/mean((x - mean(x))^2)
let tp = mean(tpump[3,9])
let gm = ierr*tcycle/tp/hslope
let x = phase[24,30]
let y = iavg[24,30]
let kdlo = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let x = phase[31,37]
let y = iavg[31,37]
let kdhi = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let x = phase[39,45]
let y = iavg[39,45]
let kdv04 = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)
let x = phase[47,53]
let y = iavg[47,53]
let kdv08 = mean((x - mean(x))*(y - mean(y)))/mean((x - mean(x))^2)

* far thresholds: where the lag and lead summing-node differences cross
* zero, interpolated between neighbouring cycles, measured from the
* zero-current point
let farpos = 1
let k = 17
while k < 23
  if (lagm[k] le 0) and (lagm[k+1] gt 0)
    let farpos = err[k] - lagm[k]*(err[k+1] - err[k])/(lagm[k+1] - lagm[k]) - zero
  end
  let k = k + 1
end
let farneg = 1
let k = 10
while k < 16
  if (leadm[k] gt 0) and (leadm[k+1] le 0)
    let farneg = err[k] - leadm[k]*(err[k+1] - err[k])/(leadm[k+1] - leadm[k]) - zero
  end
  let k = k + 1
end

if (farpos eq 1) or (farneg eq 1)
  echo "Error: no far threshold crossing in the walk"
end

* far must follow the summing nodes in every gain and threshold cycle
* whose decision is clear by 3 mV (about 1 ps)
let farbad = 0
let k = 3
while k < 24
  let wantset = (lagm[k] gt 3e-3) or (leadm[k] gt 3e-3)
  let wantclear = (lagm[k] lt -3e-3) and (leadm[k] lt -3e-3)
  if (wantset and (farq[k] eq 0)) or (wantclear and (farq[k] eq 1))
    let farbad = farbad + 1
  end
  let k = k + 1
end

let gm_r = gm*$rlpfs
let held_slope_mv_per_ps = hslope*1e-9
let kd_ua_per_rad = kd*1e6
let kd_r_mv_per_rad = kd*$rlpfs*1e3
let kd_lo_ua_per_rad = kdlo*1e6
let kd_hi_ua_per_rad = kdhi*1e6
let kd_vctrl04_ua_per_rad = kdv04*1e6
let kd_vctrl08_ua_per_rad = kdv08*1e6
let far_threshold_pos_ps = farpos*1e12
let far_threshold_neg_ps = farneg*1e12
let offset_ps = zero*1e12
let power_mw = -isup*vddv*1e3
let tp_ratio = tp/tcycle
let amplitude_v = (apk - amn)/2
echo "gm_r = $&gm_r"
echo "held_slope_mv_per_ps = $&held_slope_mv_per_ps"
echo "kd_ua_per_rad = $&kd_ua_per_rad"
echo "kd_r_mv_per_rad = $&kd_r_mv_per_rad"
echo "kd_lo_ua_per_rad = $&kd_lo_ua_per_rad"
echo "kd_hi_ua_per_rad = $&kd_hi_ua_per_rad"
echo "kd_vctrl04_ua_per_rad = $&kd_vctrl04_ua_per_rad"
echo "kd_vctrl08_ua_per_rad = $&kd_vctrl08_ua_per_rad"
echo "far_threshold_pos_ps = $&far_threshold_pos_ps"
echo "far_threshold_neg_ps = $&far_threshold_neg_ps"
echo "far_mismatch = $&farbad"
echo "offset_ps = $&offset_ps"
echo "power_mw = $&power_mw"
echo "tp_ratio = $&tp_ratio"
echo "amplitude_v = $&amplitude_v"
echo "rlpf_ohm = $rlpfs"
.endc
.end
