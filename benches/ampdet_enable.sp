ampdet enable bench: readings at the calibration's sample times after an enable from off
* ----------------------------------------------------------------------------
* ampdet_enable.sp    Detector readings after an enable from off
* ----------------------------------------------------------------------------

.options method=trap

.param f0=6.4g
.param ten=20n
.csparam vddv={vdd}
.csparam ten={ten}

* ---------------------------------------------------------------- supplies
vdd     vdd    0      {vdd}
vpd     pd     0      0

* ---------------------------------------------------------------- tank common mode
* The VCO's gate-bias branch, fed from the bias block, as in the block testbench
xbias   vdd 0 pd vbn ibs ibd ibv ibb                                 bias
vibs    ibs    0      0
vibd    ibd    0      {vdd}
vibv    ibv    0      {vdd}
vibb    ibb    0      {vdd}
xmb     pb     vbn    0      0      sg13_lv_nmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u  ps=4.68u
xpd     pb     pb     vdd    vdd    sg13_lv_pmos w=4u  l=0.26u ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xpg     vg     pb     vdd    vdd    sg13_lv_pmos w=4u  l=0.26u ad=1.36p as=1.36p pd=8.68u  ps=8.68u
xng     vg     vg     0      0      sg13_lv_nmos w=4.7u l=0.13u ad=1.6p as=1.6p  pd=10.08u ps=10.08u

* ---------------------------------------------------------------- enable
* A register output with a 50 ps edge through a kit buffer. The operating
* point is taken with en low, as START and BAND leave it.
vens    ens    0      pwl(0 0 {ten} 0 {ten + 50p} {vdd})
rens    ens    ena    200
xenb    en     ena    vdd    0      sg13g2_buf_1
cwen    en     0      20f

* ---------------------------------------------------------------- tanks at 0.60 and 0.44 V peak differential
* 100 ohm a side, with the top level's 28 fF of route on each tank node
bmidp   smidp  0      v = v(vg) + 0.30*sin(2*pi*{f0}*time)
bmidn   smidn  0      v = v(vg) - 0.30*sin(2*pi*{f0}*time)
rmidp   smidp  tmidp  100
rmidn   smidn  tmidn  100
cwmidp  tmidp  0      28f
cwmidn  tmidn  0      28f

blowp   slowp  0      v = v(vg) + 0.22*sin(2*pi*{f0}*time)
blown   slown  0      v = v(vg) - 0.22*sin(2*pi*{f0}*time)
rlowp   slowp  tlowp  100
rlown   slown  tlown  100
cwlowp  tlowp  0      28f
cwlown  tlown  0      28f

* ---------------------------------------------------------------- detectors and their synchroniser inputs
xmid    vdd 0 tmidp tmidn en ahimid alomid                           ampdet
xlow    vdd 0 tlowp tlown en ahilow alolow                           ampdet
xsmh    smh    ahimid vdd    0      sg13g2_inv_1
xsml    sml    alomid vdd    0      sg13g2_inv_1
xslh    slh    ahilow vdd    0      sg13g2_inv_1
xsll    sll    alolow vdd    0      sg13g2_inv_1
cwmh    ahimid 0      20f
cwml    alomid 0      20f
cwlh    ahilow 0      20f
cwll    alolow 0      20f

.control
set num_threads=1
save v(ahimid) v(alomid) v(ahilow) v(alolow) v(vg)

* Steps of a tenth of the tank period read the block testbench's trips
* within 0.2 mV of its own twentieth.
tran 15.6e-12 1.52u 0 15.6e-12
let vhalf = vddv / 2
set vhalf = "$&vhalf"

* ---------------------------------------------------------------- readings
* The calibration reads ahi and alo through two-flop synchronisers 28 clocks
* after its enable and every 30 clocks after that, five trials at most. Each
* output must hold its right level over the clock cycle before each reading:
* both low at 0.60 V, alo high and ahi low at 0.44 V. A failed measurement
* keeps its sentinel and counts as wrong, as does a reading past the run's
* end, where a measurement reads zero without an error.
let tend = time[length(time) - 1]
let wrong = 0
foreach offset 280e-9 580e-9 880e-9 1180e-9 1480e-9
  let stop = ten + $offset
  let start = stop - 10e-9
  set stop = "$&stop"
  set start = "$&start"
  let hm = 1e3
  let lm = 1e3
  let hl = 1e3
  let ll = -1e3
  meas tran hm max v(ahimid) from=$start to=$stop
  meas tran lm max v(alomid) from=$start to=$stop
  meas tran hl max v(ahilow) from=$start to=$stop
  meas tran ll min v(alolow) from=$start to=$stop
  let wrong = wrong + 4 * (stop gt tend) + (hm gt vhalf) + (lm gt vhalf) + (hl gt vhalf) + (ll lt vhalf)
end
echo "wrong_readings = $&wrong"

* ---------------------------------------------------------------- settling
* Time from the enable to the last wrong output level of the run
let bad = (v(ahimid) gt vhalf) + (v(alomid) gt vhalf) + (v(ahilow) gt vhalf) + (v(alolow) lt vhalf)
let late = (bad gt 0) * (time gt ten)
let settle_ns = 1e9 * (vecmax(time * late) - ten)
echo "settle_ns = $&settle_ns"
meas tran vcm find v(vg) at=10n
echo "tank_cm_v = $&vcm"
.endc
.end
