#!/bin/sh
# ----------------------------------------------------------------------------
# run_block.sh    Run a block testbench at one corner
# ----------------------------------------------------------------------------
# usage: benches/run_block.sh DECK [typ|slow|fast|slow_cold|fast_hot|slow_bcs|fast_wcs] [RUNDIR]
set -eu
deck=$1
corner=${2:-typ}
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=${3:-$root/build/blocks/$name/$corner}
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p "$run"

case $corner in
  typ)       mos=tt; pas=typ; dio=tt; temp=27;  vdd=1.2;  q=11 ;;
  slow)      mos=ss; pas=wcs; dio=ss; temp=110; vdd=1.14; q=10 ;;
  fast)      mos=ff; pas=bcs; dio=ff; temp=0;   vdd=1.26; q=12 ;;
  slow_cold) mos=ss; pas=wcs; dio=ss; temp=0;   vdd=1.14; q=10 ;;
  fast_hot)  mos=ff; pas=bcs; dio=ff; temp=110; vdd=1.14; q=12 ;;
  slow_bcs)  mos=ss; pas=bcs; dio=ss; temp=0;   vdd=1.14; q=12 ;;
  fast_wcs)  mos=ff; pas=wcs; dio=ff; temp=110; vdd=1.14; q=10 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

# Temperature sweeps of one corner
temp=${BLOCK_TEMP:-$temp}

cat > "$run/corner.spice" <<END
* $corner corner
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerRES.lib res_$pas
.lib $models/cornerCAP.lib cap_$pas
.lib $models/cornerDIO.lib dio_$dio
.temp $temp
.param vdd=$vdd
.param coil_q=$q
END

{
  echo "set num_threads=1"
  echo "set ng_nomodcheck"
  for file in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $file"; done
  echo "setcs sourcepath = ( \$sourcepath $root $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )"
} > "$run/.spiceinit"

cp "$root/$deck" "$run/deck.sp" 2>/dev/null || cp "$deck" "$run/deck.sp"
cd "$run"
SPICE_USERINIT_DIR=$run ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
if grep -E '^\s*(Error|ERROR)|Timestep too small|simulation\(s\) aborted' run.log; then exit 1; fi
grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' run.log || true
