vco trap: tail impedance at f0 and 2f0 over the band edges
* ----------------------------------------------------------------------------
* vco_trap.sp    Trap tail impedance of the VCO core
* ----------------------------------------------------------------------------

.include corner.spice
.include circuits/coil.sp

* ---------------------------------------------------------------- tail as built in circuits/vco.sp
* Copy of one trap tail (xl2p, xl1p, xctp, cwtap), driven at the core source
xl2     sp    tp    0     coil   l=0.67n
xl1     tp    0     0     coil   l=2n
xct     tp    0     cap_cmim     w=13.59u l=13.59u
cwta    tp    0     4f
itest   0     sp    dc 0 ac 1

.control
set num_threads=1
ac lin 3 6.24e9 6.56e9
let z = mag(v(sp))
let z_f0_low_ohm = z[0]
echo "z_f0_low_ohm = $&z_f0_low_ohm"
let z_f0_mid_ohm = z[1]
echo "z_f0_mid_ohm = $&z_f0_mid_ohm"
let z_f0_high_ohm = z[2]
echo "z_f0_high_ohm = $&z_f0_high_ohm"
ac lin 3 12.48e9 13.12e9
let z = mag(v(sp))
let z_2f0_low_ohm = z[0]
echo "z_2f0_low_ohm = $&z_2f0_low_ohm"
let z_2f0_mid_ohm = z[1]
echo "z_2f0_mid_ohm = $&z_2f0_mid_ohm"
let z_2f0_high_ohm = z[2]
echo "z_2f0_high_ohm = $&z_2f0_high_ohm"
ac dec 200 4e9 16e9
let z = mag(v(sp))
meas ac f_peak_hz max_at z from=4e9 to=10e9
meas ac f_zero_hz min_at z from=10e9 to=16e9
.endc
.end
