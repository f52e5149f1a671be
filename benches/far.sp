far bench: sspd large-error flag edges against the pump's zero-charge point
* ----------------------------------------------------------------------------
* far.sp    far edges of sspd around its lock point
* ----------------------------------------------------------------------------

.options method=trap
.param f0=6.4g tref=5n trise=30p
* Tank delay that puts the typical zero-charge point at walk 0
.param center=61.3p
.csparam vddv={vdd}

* ---------------------------------------------------------------- supplies and enable
vsup    vdd    0      {vdd}
ven     ens    0      {vdd}
ren     ens    en     200

* ---------------------------------------------------------------- reference from 50 ohm
vref    refsrc 0      pulse(0 {vdd} 1n {trise} {trise} {tref/2-trise} {tref})
rref    refsrc ref    50

* ---------------------------------------------------------------- tank through 100 ohm a side
* walk is the tank's delay in ps (1 V a ps). The control section steps wset
* after each decision, while the sampler tracks. The 0.1 ns RC keeps the
* tank waveform continuous, so the far valley detector sees no false swing.
vwalk   wset   0      dc 0
rwalk   wset   walk   1k
cwalk   walk   0      100f
btp     sp     0      v = 0.5 + 0.3*sin(2*pi*{f0}*(time - {center} - v(walk)*1e-12))
btn     sn     0      v = 0.5 - 0.3*sin(2*pi*{f0}*(time - {center} - v(walk)*1e-12))
rtp     sp     tkp    100
rtn     sn     tkn    100
cwtp    tkp    0      28f
cwtn    tkn    0      28f

* ---------------------------------------------------------------- detector, held vctrl, bias
vctl    vctrl  0      {vdd/2}
cwctl   vctrl  0      40f
xd      vdd    0      ref    tkp    tkn    en     vctrl  far    ibp    sspd
xsync   syncf  far    vdd    0      sg13g2_buf_1
cwfar   far    0      2f
xb      vdd    0      0      vbn    ibp    ibpdz  ibndiv ibnbuf bias
rdz     vdd    ibpdz  2k
rdiv    ibndiv 0      2k
rbuf    ibnbuf 0      2k

.save v(far) i(vctl) v(walk)

.control
set num_threads=1
let half = vddv/2
let tref = 5e-9
let tfirst = 1.015e-9
let tread = 4e-9
let probe = 3
let stride = 12
let reach = 48
let steps = 3

* ---------------------------------------------------------------- schedule
* One decision a reference cycle. far and the pump charge of a cycle are read
* 4 ns after its edge, then the next tank delay is set. Cycles 0 and 1 settle
* at walk 0, cycles 2 and 3 give the zero-charge point by a secant through
* walk 0 and probe, and cycle 4 sits on it. Each side then steps out from the
* lock point by stride until far sets, and bisects the last stride in three
* steps (1.5 ps). The held error's peak moves with the sampler's offset, so
* the steps reach past a quarter period.
echo "cycle walk_ps charge_fc far role" > far_cycles.txt
let k = 0
let target = 0
let zero = 0
let q0 = 0
let q1 = 0
let side = 0
let out = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
set role = settle
let tstop = tfirst + tread
stop when time = $&tstop
tran 2p 120n 0 3.125p

while k < 24
  let edge = tfirst + k*tref
  let ta = edge - 0.5e-9
  let tb = edge + tread
  let q = 0
  meas tran q integ i(vctl) from=$&ta to=$&tb
  let n = length(time)
  let fq = v(far)[n-1] gt half
  let qfc = q*1e15
  echo "$&k $&target $&qfc $&fq $role" >> far_cycles.txt

* next tank delay
  let done = 0
  if k eq 1
    set role = zero
  end
  if k eq 2
    let q0 = q
    let target = probe
  end
  if k eq 3
    let q1 = q
    if q1 le q0
      echo "Error: the pump charge does not rise with the tank delay"
      break
    end
    let zero = -probe*q0/(q1 - q0)
    if abs(zero) gt 20
      echo "Error: the zero-charge point lies over 20 ps from walk 0"
      break
    end
    let target = zero
    set role = lock
  end
  if k eq 4
    let side = 1
    let out = stride
  end
  if k gt 4
    if step eq 0
      if fq eq 1
        let hi = out
        let lo = out - stride
        let step = 1
      else
        let out = out + stride
        if out gt reach
          let done = 1
        end
      end
    else
      if fq eq 1
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
      if step gt steps
        let done = 1
      end
    end
  end
  if done eq 1
    if side lt 0
      break
    end
    let side = -1
    let out = stride
    let step = 0
  end
  if k ge 4
    if step eq 0
      let target = zero + side*out
    else
      let mid = (lo + hi)/2
      let target = zero + side*mid
    end
  end
  if side gt 0
    set role = lag
  end
  if side lt 0
    set role = lead
  end
  alter vwalk dc = $&target
  let k = k + 1
  let tstop = tfirst + k*tref + tread
  stop when time = $&tstop
  resume
end
.endc
.end
