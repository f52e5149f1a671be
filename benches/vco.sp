vco bench: settled frequency over bank, vctrl, DAC and amplitude codes
* ----------------------------------------------------------------------------
* vco.sp    VCO runs over bank, vctrl, DAC and amp codes with its loads
* ----------------------------------------------------------------------------

.options method=trap

* ---------------------------------------------------------------- supplies
vsup    vdd     0       {vdd}
vvco    vddvco  0       {vdd}

* ---------------------------------------------------------------- control and tracking voltages
* The loop filter's C2 holds vctrl and the DAC's output capacitor holds vtrk.
* Both are stepped by the control section through small resistors, so a step
* settles in well under a nanosecond. The DAC itself only supplies its vtrk
* levels (from operating points) and the window thresholds, because its output
* filter takes about 200 ns to settle one code.
vctl    ctl     0       pwl(0 0.6)
rctl    ctl     vctrl   50
cctl    vctrl   0       4p
vtk     tks     0       pwl(0 0.6)
rtk     tks     vtrk    200
ctk     vtrk    0       1p

* ---------------------------------------------------------------- codes
* Logic levels through the output resistance of a kit buffer
vb4     a4      0       0
vb3     a3      0       0
vb2     a2      0       0
vb1     a1      0       0
vb0     a0      0       0
rb4     a4      band4   200
rb3     a3      band3   200
rb2     a2      band2   200
rb1     a1      band1   200
rb0     a0      band0   200

va3     e3      0       pwl(0 0)
va2     e2      0       pwl(0 0)
va1     e1      0       pwl(0 0)
va0     e0      0       pwl(0 0)
ra3     e3      amp3    200
ra2     e2      amp2    200
ra1     e1      amp1    200
ra0     e0      amp0    200

vd5     g5      0       {vdd}
vd4     g4      0       0
vd3     g3      0       0
vd2     g2      0       0
vd1     g1      0       0
vd0     g0      0       0
rd5     g5      d5      200
rd4     g4      d4      200
rd3     g3      d3      200
rd2     g2      d2      200
rd1     g1      d1      200
rd0     g0      d0      200

rref    ref     0       200
ren     ssen    0       200
rpd     pd      0       200
rae     vdd     amp_en  200

* ---------------------------------------------------------------- oscillator and its readers
xvco    vddvco  0  tkp  tkn  vctrl  vtrk  band4 band3 band2 band1 band0  amp3 amp2 amp1 amp0  vbn   vco
xsspd   vdd     0  ref  ldp  ldn    ssen  vctrl far  ibp_ss                    sspd
xbuf    vdd     0  ldp  ldn  outp   outn  ibn_buf                              buf
xampdet vdd     0  ldp  ldn  amp_en ahi   alo                                  ampdet
xdiv2a  vdd     0  ldp  ldn  div2p  div2n ibn_div                              div2
xdac    vdd     0  d5 d4 d3 d2 d1 d0  vtrkdac  vlo  vhi                       dac
xbias   vdd     0  pd   vbn  ibp_ss ibp_dz ibn_div ibn_buf                     bias

* ---------------------------------------------------------------- loads and wire
* The readers hang off the tank through zero-volt sources, whose currents give
* their admittance in the settled runs. The band sweep runs the VCO alone with
* that admittance in their place (benches/vco_light.py).
vldp    tkp     ldp     0
vldn    tkn     ldn     0
* The second divider stage is replaced by its input: the mirror diode that
* takes its half of ibn_div and the coupling load, to keep the run short.
* The helper pump is not placed, so its bias branch returns to vdd.
xd2dio  ibn_div ibn_div 0    0  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
vdz     vdd     ibp_dz  0
cwtp    tkp     0       24f
cwtn    tkn     0       24f
cld2p   div2p   0       40f
cld2n   div2n   0       40f
* Buffer load: next stage 60 fF and 300 um of route
clop    outp    0       120f
clon    outn    0       120f

* ---------------------------------------------------------------- start
* The operating point carries the kick current through the tank coil, which
* is a dc short. Released at t = 0, the coil current starts the tank at its
* zero crossing, with 0.5 to 0.75 V of peak differential swing at 10 mA.
ikick   tkp     tkn     pwl(0 10m 20p 0)

.control
set num_threads=1
set filetype=binary

* ---------------------------------------------------------------- amplitude calibration
* The amp code is searched at the mid bank code and vctrl like the logic's
* own calibration, but on the tank swing of short runs, because ampdet's peak
* holders settle far slower than these runs. The first code and the code a
* typical slope predicts give a secant, and the code where it reaches the
* target, rounded, is kept. Each run starts from the kick near the target,
* so 8 ns suffice.
set amp_target   = 0.6
set amp_first    = 8
set amp_slope    = 0.035
set wait_cal     = 8e-9
set read_cal     = 2e-9

* ---------------------------------------------------------------- schedule
* Times in seconds. A reading is a number of windows of a fixed number of VCO
* cycles, and every cycle is given 175 ps, enough for the slowest code.
set cycle        = 175e-12
set edge         = 20e-12
set wait_run     = 2.5e-9
set wait_low     = 5e-9
set wait_step    = 1e-9
set overshoot    = 0.05
set wait_hold    = 20e-9
set wait_dac     = 4e-9
set wait_jump    = 5e-9
set wait_lsb     = 5e-9
set wait_amp     = 3e-9
set band_windows = 1
set band_cycles  = 6
set hold_windows = 3
set hold_cycles  = 8
set bands        = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set kvco_band    = 16
set kvco_high    = ( 0.95 0.90 0.85 0.80 0.75 0.80 0.85 0.90 0.95 )
set kvco_low     = ( 0.25 0.30 0.35 0.40 0.45 0.40 0.35 0.30 0.25 )
set dac_bands    = ( 0 16 31 )
set dac_pairs    = ( 18 22 34 42 48 )
set amp_steps    = ( 1 0 -1 0 )
set kick_start   = 10m
set primes       = 2
set kick_least   = 3m
set kick_most    = 15m
set swing_from   = 50e-12
set swing_to     = 400e-12
set mid_dac      = 32
set mid_vctrl    = 0.6

echo "kind run code vctrl dac amp start stop windows cycles" > vco_schedule.txt

* ---------------------------------------------------------------- window thresholds and DAC levels
op
let level = v(vdd)
set vdd_v = "$&level"
let level = v(vlo)
set vlo = "$&level"
let level = v(vhi)
set vhi = "$&level"
let level = v(vbn)
set vbn_v = "$&level"
let level = v(vtrkdac)
set vtrk_mid = "$&level"
echo "vdd = $vdd_v" > vco_thresholds.txt
echo "vlo = $vlo" >> vco_thresholds.txt
echo "vhi = $vhi" >> vco_thresholds.txt
echo "vbn = $vbn_v" >> vco_thresholds.txt

alter @vtk[pwl] = [ 0 $vtrk_mid ]

* ---------------------------------------------------------------- amplitude calibration runs
save v(tkp) v(tkn)
let code = $kvco_band
let level = $vdd_v * floor(code/16)
alter vb4 dc = $&level
let level = $vdd_v * (floor(code/8) - 2*floor(code/16))
alter vb3 dc = $&level
let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
alter vb2 dc = $&level
let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
alter vb1 dc = $&level
let level = $vdd_v * (code - 2*floor(code/2))
alter vb0 dc = $&level
alter @vctl[pwl] = [ 0 $mid_vctrl ]
echo "trial code amplitude" > vco_amp_cal.txt
set amp_code = $amp_first
foreach trial 1 2
  let code = $amp_code
  let level = $vdd_v * floor(code/8)
  alter @va3[pwl] = [ 0 $&level ]
  let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
  alter @va2[pwl] = [ 0 $&level ]
  let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
  alter @va1[pwl] = [ 0 $&level ]
  let level = $vdd_v * (code - 2*floor(code/2))
  alter @va0[pwl] = [ 0 $&level ]
  tran 1p $wait_cal 0 3.125p
  let tank = v(tkp) - v(tkn)
  let inside = time ge ($wait_cal - $read_cal)
  let swing = (vecmax(tank * inside) - vecmin(tank * inside)) / 2
  echo "$trial $amp_code $&swing" >> vco_amp_cal.txt
  if $trial = 1
    set first_code = $amp_code
    set first_swing = "$&swing"
    let next = floor($amp_code + ($amp_target - swing) / $amp_slope + 0.5)
  else
    * A second swing no larger than the first gives no secant, so the second code stays
    let next = $amp_code
    let rise = (swing - $first_swing) / ($amp_code - $first_code)
    if rise > 0
      let next = floor($first_code + ($amp_target - $first_swing) / rise + 0.5)
    end
  end
  if next > 15
    let next = 15
  end
  if next < 0
    let next = 0
  end
  if $trial = 1
    if next = $amp_code
      if swing < $amp_target
        let next = next + 1
      else
        let next = next - 1
      end
    end
  end
  set amp_code = "$&next"
end
echo "final $amp_code" >> vco_amp_cal.txt

* At either end of the code the amplitude steps go inward only
if $amp_code = 15
  set amp_steps = ( -1 0 -1 0 )
end
if $amp_code = 0
  set amp_steps = ( 1 0 1 0 )
end

* ---------------------------------------------------------------- amplitude code
let code = $amp_code
let level = $vdd_v * floor(code/8)
set amp3_v = "$&level"
let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
set amp2_v = "$&level"
let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
set amp1_v = "$&level"
let level = $vdd_v * (code - 2*floor(code/2))
set amp0_v = "$&level"
alter @va3[pwl] = [ 0 $amp3_v ]
alter @va2[pwl] = [ 0 $amp2_v ]
alter @va1[pwl] = [ 0 $amp1_v ]
alter @va0[pwl] = [ 0 $amp0_v ]

save v(tkp) v(tkn) i(vvco) i(vldp) i(vldn)

* ---------------------------------------------------------------- settled ends with the real loads
* The hold-range ends give the lowest and highest frequencies and check the
* band table, which runs with the loads' admittance in their place. Each is
* read from 20 ns, where its windows agree within the drift allowed at every
* corner and lie within 0.35 MHz of a reading from 30 ns. The readers'
* currents give their admittance at the oscillation's fundamental.
set holds = ( 0 31 )
set hold_vctrl = ( 0.95 0.25 )
foreach index 1 2
  set band = $holds[$index]
  let code = $band
  let level = $vdd_v * floor(code/16)
  alter vb4 dc = $&level
  let level = $vdd_v * (floor(code/8) - 2*floor(code/16))
  alter vb3 dc = $&level
  let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
  alter vb2 dc = $&level
  let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
  alter vb1 dc = $&level
  let level = $vdd_v * (code - 2*floor(code/2))
  alter vb0 dc = $&level
  set vhold = $hold_vctrl[$index]
  let start = $wait_hold
  let stop = start + ($hold_windows * $hold_cycles + 1) * $cycle
  echo "hold vco_hold$index $band $vhold $mid_dac $amp_code $&start $&stop $hold_windows $hold_cycles" >> vco_schedule.txt
  alter @vctl[pwl] = [ 0 $vhold ]
  tran 1p $&stop 0 3.125p
  write vco_hold$index v(tkp) v(tkn) i(vvco) i(vldp) i(vldn)
end

* ---------------------------------------------------------------- VCO alone
* The rest runs on a second circuit, the VCO with the readers replaced by the
* mean of their admittances at the two ends, which runs about six times
* faster. The admittance is taken at the fundamental of the settled swing,
* because the readers' inputs are switched by it. vbias only exists in the
* second circuit, and its current is written with every run so that the
* figures can tell the two circuits apart.
shell rm -f vco_light.sp vco_dac.sp
shell python3 $ROOT/benches/vco_light.py vco_schedule.txt vco_light.sp

* ---------------------------------------------------------------- DAC levels
* The DAC has no other input than its codes and supply, so its levels come
* from operating points of the DAC alone (vco_dac.sp, written beside the
* light deck), which take a small part of the full circuit's time.
source vco_dac.sp
setplot const
let vtrk_level = vector(64)
foreach pair $dac_pairs
  let upper = $pair + 1
  foreach dac $pair $&upper
    let code = $dac
    let level = $vdd_v * floor(code/32)
    alter vd5 dc = $&level
    let level = $vdd_v * (floor(code/16) - 2*floor(code/32))
    alter vd4 dc = $&level
    let level = $vdd_v * (floor(code/8) - 2*floor(code/16))
    alter vd3 dc = $&level
    let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
    alter vd2 dc = $&level
    let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
    alter vd1 dc = $&level
    let level = $vdd_v * (code - 2*floor(code/2))
    alter vd0 dc = $&level
    op
    let vtrk_level[$dac] = v(vtrkdac)
  end
end

source vco_light.sp
save v(tkp) v(tkn) i(vvco) i(vbias)
alter @vtk[pwl] = [ 0 $vtrk_mid ]
alter @va3[pwl] = [ 0 $amp3_v ]
alter @va2[pwl] = [ 0 $amp2_v ]
alter @va1[pwl] = [ 0 $amp1_v ]
alter @va0[pwl] = [ 0 $amp0_v ]

* ---------------------------------------------------------------- band table
* Each code starts at a hold-range end and steps to the window threshold on
* that side. A step across the varactor's steep region leaves its bias some
* 40 mV off for tens of nanoseconds, so the two sides run separately. A step
* up into the steep region still leaves vlo 3 to 4 MHz low after 1 ns, so the
* low side passes 50 mV above vlo and comes down to it. The mid code then walks
* its side in 50 mV steps and back, so that each level's two readings share
* one mean time and the slow drift of the start cancels from the local Kvco.
*
* Near 0.25 V the low slice is steep and the frequency follows the amplitude,
* whose tail settles over tens of nanoseconds. At slow, code 31 at 0.25 V read
* 7 MHz low 3 ns after a 10 mA kick, which starts it at 0.50 V against its
* settled 0.34 V. Each code is therefore kicked with the previous code's kick
* scaled by the ratio of its reading's amplitude to its start's, two
* unrecorded runs of the first code set the first kick, and the low side is
* read 5 ns after the start. With the kick matched, a reading from 5 ns lies
* within 0.75 MHz of one from 10 ns at every corner.
foreach high 1 0
  if $high = 1
    set side = high
    set hold_end = 0.95
    set threshold = $vhi
  else
    set side = low
    set hold_end = 0.25
    set threshold = $vlo
  end
  set kick = $kick_start
  set priming = $primes
  foreach band $bands[1] $bands[1] $bands
    set record = 1
    if $priming > 0
      set record = 0
      let left = $priming - 1
      set priming = "$&left"
    end
    let code = $band
    let level = $vdd_v * floor(code/16)
    alter vb4 dc = $&level
    let level = $vdd_v * (floor(code/8) - 2*floor(code/16))
    alter vb3 dc = $&level
    let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
    alter vb2 dc = $&level
    let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
    alter vb1 dc = $&level
    let level = $vdd_v * (code - 2*floor(code/2))
    alter vb0 dc = $&level

    set run = vco_$side$band
    set tail = ( )
    if $band = $kvco_band
      if $high = 1
        set tail = ( $kvco_high )
      else
        set tail = ( $kvco_low )
      end
    end
    let length = ($band_windows * $band_cycles + 1) * $cycle
    let start = $wait_run
    if $high = 0
      let start = $wait_low
    end
    let stop = start + length
    set read_from = "$&start"
    set read_to = "$&stop"
    set read = "$mid_dac $amp_code $&start $&stop $band_windows $band_cycles"
    if $record = 1
      echo "band $run $band $hold_end $read" >> vco_schedule.txt
    end
    set wave = "0 $hold_end"
    set last = $hold_end
    * A priming run ends with its first reading, whose swing is all it gives
    if $record = 1
      if $high = 0
        let edge1 = stop + $edge
        let over = $threshold + $overshoot
        set wave = "$wave $&stop $last $&edge1 $&over"
        set last = "$&over"
        let stop = stop + $wait_step
      end
      set kind = band
      foreach vc $threshold $tail
        let edge1 = stop + $edge
        set wave = "$wave $&stop $last $&edge1 $vc"
        set last = $vc
        let start = stop + $wait_step
        let stop = start + length
        echo "$kind $run $band $vc $mid_dac $amp_code $&start $&stop $band_windows $band_cycles" >> vco_schedule.txt
        set kind = kvco
      end
    end
    alter @vctl[pwl] = [ $wave ]
    alter @ikick[pwl] = [ 0 $kick 20p 0 ]
    tran 1p $&stop 0 3.125p
    if $record = 1
      write $run v(tkp) v(tkn) i(vvco) i(vbias)
    end

    * next code's kick
    * The swing is taken from masked vectors, not meas, whose printed results
    * the sign-off would read as figures. The tank swings through zero, so the
    * mask's zeros fall between its extremes.
    let tank = v(tkp) - v(tkn)
    let inside = (time ge $swing_from) and (time le $swing_to)
    let swing_start = vecmax(tank * inside) - vecmin(tank * inside)
    let inside = (time ge $read_from) and (time le $read_to)
    let swing_read = vecmax(tank * inside) - vecmin(tank * inside)
    let next = $kick * swing_read / swing_start
    if next < $kick_least
      let next = $kick_least
    end
    if next > $kick_most
      let next = $kick_most
    end
    set kick = "$&next"
  end
end
alter @ikick[pwl] = [ 0 $kick_start 20p 0 ]

* ---------------------------------------------------------------- settled window thresholds
* The mid code at vlo and vhi, run on until settled, bounds the settling error
* of the band table at the window thresholds.
set band = $kvco_band
let code = $band
let level = $vdd_v * floor(code/16)
alter vb4 dc = $&level
let level = $vdd_v * (floor(code/8) - 2*floor(code/16))
alter vb3 dc = $&level
let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
alter vb2 dc = $&level
let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
alter vb1 dc = $&level
let level = $vdd_v * (code - 2*floor(code/2))
alter vb0 dc = $&level
set settle_vctrl = ( $vhi $vlo )
foreach index 1 2
  set vhold = $settle_vctrl[$index]
  let start = $wait_hold
  let stop = start + ($hold_windows * $hold_cycles + 1) * $cycle
  echo "settle vco_settle$index $band $vhold $mid_dac $amp_code $&start $&stop $hold_windows $hold_cycles" >> vco_schedule.txt
  alter @vctl[pwl] = [ 0 $vhold ]
  tran 1p $&stop 0 3.125p
  write vco_settle$index v(tkp) v(tkn) i(vvco) i(vbias)
end

* ---------------------------------------------------------------- DAC and amplitude steps
* Each single DAC step is read as A, B, A, so the slow drift of the run
* cancels. Every level is held 5 ns, so the tracking slices' gate nodes have
* settled through their bias resistors before it is read. At the mid code the
* amplitude code is then stepped by one each way around its calibrated value.
alter @vctl[pwl] = [ 0 $mid_vctrl ]
foreach band $dac_bands
  let code = $band
  let level = $vdd_v * floor(code/16)
  alter vb4 dc = $&level
  let level = $vdd_v * (floor(code/8) - 2*floor(code/16))
  alter vb3 dc = $&level
  let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
  alter vb2 dc = $&level
  let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
  alter vb1 dc = $&level
  let level = $vdd_v * (code - 2*floor(code/2))
  alter vb0 dc = $&level

  set run = vco_dac$band
  let length = ($band_windows * $band_cycles + 1) * $cycle
  let start = $wait_dac
  let stop = start + length
  echo "dac $run $band $mid_vctrl $mid_dac $amp_code $&start $&stop $band_windows $band_cycles" >> vco_schedule.txt
  set wave = "0 $vtrk_mid"
  set last = $vtrk_mid
  foreach pair $dac_pairs
    let upper = $pair + 1
    foreach dac $pair $&upper $pair
      let level = vtrk_level[$dac]
      let edge1 = stop + $edge
      set wave = "$wave $&stop $last $&edge1 $&level"
      set last = "$&level"
      if $dac = $pair
        let start = stop + $wait_jump
      else
        let start = stop + $wait_lsb
      end
      let stop = start + length
      echo "dac $run $band $mid_vctrl $dac $amp_code $&start $&stop $band_windows $band_cycles" >> vco_schedule.txt
    end
  end

  * The amplitude steps start from the mid DAC code
  set amp3 = "0 $amp3_v"
  set amp2 = "0 $amp2_v"
  set amp1 = "0 $amp1_v"
  set amp0 = "0 $amp0_v"
  if $band = $kvco_band
    let edge1 = stop + $edge
    set wave = "$wave $&stop $last $&edge1 $vtrk_mid"
    let start = stop + $wait_dac
    let stop = start + length
    echo "dac $run $band $mid_vctrl $mid_dac $amp_code $&start $&stop $band_windows $band_cycles" >> vco_schedule.txt
    set last3 = $amp3_v
    set last2 = $amp2_v
    set last1 = $amp1_v
    set last0 = $amp0_v
    foreach step $amp_steps
      let code = $amp_code + $step
      let edge1 = stop + $edge
      let level = $vdd_v * floor(code/8)
      set amp3 = "$amp3 $&stop $last3 $&edge1 $&level"
      set last3 = "$&level"
      let level = $vdd_v * (floor(code/4) - 2*floor(code/8))
      set amp2 = "$amp2 $&stop $last2 $&edge1 $&level"
      set last2 = "$&level"
      let level = $vdd_v * (floor(code/2) - 2*floor(code/4))
      set amp1 = "$amp1 $&stop $last1 $&edge1 $&level"
      set last1 = "$&level"
      let level = $vdd_v * (code - 2*floor(code/2))
      set amp0 = "$amp0 $&stop $last0 $&edge1 $&level"
      set last0 = "$&level"
      let start = stop + $wait_amp
      let stop = start + length
      echo "amp $run $band $mid_vctrl $mid_dac $&code $&start $&stop $band_windows $band_cycles" >> vco_schedule.txt
    end
  end
  alter @vtk[pwl] = [ $wave ]
  alter @va3[pwl] = [ $amp3 ]
  alter @va2[pwl] = [ $amp2 ]
  alter @va1[pwl] = [ $amp1 ]
  alter @va0[pwl] = [ $amp0 ]
  tran 1p $&stop 0 3.125p
  write $run v(tkp) v(tkn) i(vvco) i(vbias)
end

* ---------------------------------------------------------------- CPU
* User and system time of this ngspice process, from its /proc entry. The
* line is written without spaces because the shell command keeps none.
shell python3 -c "import os;st=lambda p:open('/proc/%d/stat'%p).read();p=os.getppid();p=p if '(ngspice)' in st(p) else int(st(p).rsplit(')',1)[1].split()[1]);f=st(p).rsplit(')',1)[1].split();open('vco_cpu.txt','w').write('cpu_s=%.2f'%((int(f[11])+int(f[12]))/os.sysconf('SC_CLK_TCK')))"
.endc
.end
