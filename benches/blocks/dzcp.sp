* dzcp block testbench
* ----------------------------------------------------------------------------
* dzcp.sp    Helper pump charge, currents and activity flag
* ----------------------------------------------------------------------------
.include corner.spice
.include circuits/pfd.sp
.include circuits/dzcp.sp

.param skew=0
.param period=5n
.param edge=30p
.param refon=1
.param fbkon=1
.param trkv=0
.param vc=0.6
.param en_off=1

* ------------------------------------------------------------------ supplies
vsup   vdd  0  {vdd}
vdrv   vdrv 0  {vdd}

* ------------------------------------------------------------------ clocks and controls
vref   refs 0  pulse(0 {vdd*refon} {3n}      {edge} {edge} {period/2-edge} {period})
vfbk   fbks 0  pulse(0 {vdd*fbkon} {3n+skew} {edge} {edge} {period/2-edge} {period})
vrst   rsts 0  pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
vtrk   trks 0  {vdd*trkv}
ven    ens  0  pwl(0 {vdd} {en_off} {vdd} {en_off+30p} 0)
vclr   clrs 0  pwl(0 {vdd} 0.5n {vdd} 0.53n 0 16n 0 16.03n {vdd} 17n {vdd} 17.03n 0)
xbref  ref  refs  vdrv 0 sg13g2_buf_2
xbfbk  fbk  fbks  vdrv 0 sg13g2_buf_2
xbrst  rst  rsts  vdrv 0 sg13g2_buf_1
xbtrk  trk  trks  vdrv 0 sg13g2_buf_1
xben   en   ens   vdrv 0 sg13g2_buf_1
xbclr  clr  clrs  vdrv 0 sg13g2_buf_1

* ------------------------------------------------------------------ device
xpfd   vdd 0 ref fbk rst up dn pfd
xdzcp  vdd 0 up dn en trk vctrl act clr ibp dzcp
cwup   up   0  5f
cwdn   dn   0  5f

* ------------------------------------------------------------------ bias and load
ibias  ibp  0  20u
vctl   vctrl 0 {vc}

.options method=trap
.control
set num_threads=1

* net charge per reference cycle versus skew
foreach mode 0 1
  alterparam trkv = $mode
  if $mode = 0
    set skews = ( -200 -60 -30 0 30 60 200 )
    set md = search
  else
    set skews = ( -2000 -1500 -300 0 300 1500 2000 )
    set md = track
  end
  foreach s $skews
    let skv = $s*1e-12
    alterparam skew = $&skv
    reset
    tran 1p 16.5n
    meas tran q integ i(vctl) from=11n to=16n
    let q_fc = q*1e15
    let tag = abs($s)
    if $s < 0
      set nm = m$&tag
    else
      set nm = p$&tag
    end
    set q_{$md}_$nm = "$&q_fc"
    echo "q_{$md}_$nm = $&q_fc"
    if $s = 0
      meas tran isup avg i(vsup) from=11n to=16n
      let p_uw = -isup*v(vdd)[0]*1e6
      echo "power_{$md}_uw = $&p_uw"
    end
  end
end

* search mode slope and dead zone
let i_up = ($q_search_p200 - $q_search_p60)/140
let i_dn = ($q_search_m60 - $q_search_m200)/140
let search_slope_up_ua = i_up*1000
let search_slope_dn_ua = i_dn*1000
let search_dz_p_ps = 60 - ($q_search_p60 - $q_search_p0)/i_up
let search_dz_m_ps = 60 - ($q_search_p0 - $q_search_m60)/i_dn
let search_offset_ps = -2*$q_search_p0/(i_up + i_dn)
echo "search_slope_up_ua = $&search_slope_up_ua"
echo "search_slope_dn_ua = $&search_slope_dn_ua"
echo "search_dz_p_ps = $&search_dz_p_ps"
echo "search_dz_m_ps = $&search_dz_m_ps"
echo "search_offset_ps = $&search_offset_ps"
let i_avg = 0.5*(i_up + i_dn)
set islope = "$&i_avg"

* tracking mode dead zone
let t_up = ($q_track_p2000 - $q_track_p1500)/500
let t_dn = ($q_track_m1500 - $q_track_m2000)/500
let track_slope_up_ua = t_up*1000
let track_slope_dn_ua = t_dn*1000
let track_dz_p_ps = 2000 - $q_track_p2000/t_up
let track_dz_m_ps = 2000 + $q_track_m2000/t_dn
let track_q_inside_fc = max(abs($q_track_m300), max(abs($q_track_p0), abs($q_track_p300)))
echo "track_slope_up_ua = $&track_slope_up_ua"
echo "track_slope_dn_ua = $&track_slope_dn_ua"
echo "track_dz_p_ps = $&track_dz_p_ps"
echo "track_dz_m_ps = $&track_dz_m_ps"
echo "track_q_inside_fc = $&track_q_inside_fc"

* steady pump currents with one clock stopped
alterparam skew = 0
foreach mode 0 1
  alterparam trkv = $mode
  if $mode = 0
    set md = search
  else
    set md = track
  end
  foreach vcv 0.25 0.6 0.95
    alterparam vc = $vcv
    alterparam refon = 1
    alterparam fbkon = 0
    reset
    tran 5p 60n
    meas tran iup avg i(vctl) from=50n to=60n
    let i_up_ua = iup*1e6
    set iu = "$&i_up_ua"
    alterparam refon = 0
    alterparam fbkon = 1
    reset
    tran 5p 60n
    meas tran idn avg i(vctl) from=50n to=60n
    let i_up_ua = $iu
    let i_dn_ua = -idn*1e6
    let mismatch_pct = 200*(i_up_ua - i_dn_ua)/(i_up_ua + i_dn_ua)
    let tag = $vcv*100
    echo "i_{$md}_up_$&tag = $&i_up_ua"
    echo "i_{$md}_dn_$&tag = $&i_dn_ua"
    echo "mismatch_{$md}_$&tag = $&mismatch_pct"
  end
end
alterparam refon = 1
alterparam fbkon = 1

* search offset at the ends of the control range
alterparam trkv = 0
foreach vcv 0.25 0.95
  alterparam vc = $vcv
  reset
  tran 1p 16.5n
  meas tran q integ i(vctl) from=11n to=16n
  let q_fc = q*1e15
  let offset_ps = -q_fc/$islope
  let tag = $vcv*100
  echo "search_offset_$&tag = $&offset_ps"
end
alterparam vc = 0.6

* activity flag: set beyond the dead zone, held with the pump disabled, cleared by clr
alterparam trkv = 1
alterparam skew = 1500p
alterparam en_off = 12n
reset
tran 2p 20n
meas tran act_set find v(act) at=11.9n
meas tran act_held find v(act) at=15.9n
meas tran act_clear find v(act) at=19.9n
meas tran q_off integ i(vctl) from=12.5n to=20n
let q_off_fc = q_off*1e15
echo "q_disabled_fc = $&q_off_fc"
echo "act_set_v = $&act_set"
echo "act_held_v = $&act_held"
echo "act_clear_v = $&act_clear"

alterparam skew = 0
alterparam en_off = 1
reset
tran 2p 16n
meas tran act_inside max v(act) from=1n to=16n
echo "act_inside_dz_v = $&act_inside"

alterparam trkv = 0
alterparam skew = 1500p
reset
tran 2p 16n
meas tran act_search max v(act) from=1n to=16n
echo "act_search_v = $&act_search"
.endc
.end
