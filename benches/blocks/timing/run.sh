#!/bin/sh
# Run a timing block deck at one corner: run.sh DECK CORNER [STRETCH]
# CORNER is typ, slow_cold, slow_hot, fast_cold or typ_mismatch (ten seeds in the mismatch deck).
# STRETCH scales the clock branch of path 0 in the ring deck (1.2 for 20 % longer), 1 by default.
set -e
deck=$(realpath "$1")
corner=$2
stretch=${3:-1}
root=$(realpath "$(dirname "$0")/../../..")
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi

# pick the corner
seeds=0
case $corner in
  typ) mos=mos_tt; res=res_typ; cap=cap_typ; vdd=1.20; temp=27 ;;
  typ_mismatch) mos=mos_tt_mismatch; res=res_typ; cap=cap_typ; vdd=1.20; temp=27; seeds=10 ;;
  slow_cold) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=-40 ;;
  slow_hot) mos=mos_ss; res=res_wcs; cap=cap_wcs; vdd=1.08; temp=85 ;;
  fast_cold) mos=mos_ff; res=res_bcs; cap=cap_bcs; vdd=1.32; temp=-40 ;;
  *) echo "run.sh: unknown corner $corner" >&2; exit 2 ;;
esac

# write the run folder
name=$(basename "$deck" .sp)
dir=$root/build/blocks/timing/$name.$corner
if [ "$stretch" != 1 ]; then
  dir=$dir.stretch$stretch
fi
mkdir -p "$dir"
cat > "$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi $osdi/psp103.osdi
osdi $osdi/psp103_nqs.osdi
osdi $osdi/r3_cmc.osdi
set stretch=$stretch
INIT
{
  head -n 1 "$deck"
  echo "* $corner, $vdd V, $temp C"
  echo ".lib $models/cornerMOSlv.lib $mos"
  echo ".lib $models/cornerRES.lib $res"
  echo ".lib $models/cornerCAP.lib $cap"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  echo ".csparam seeds=$seeds"
  tail -n +2 "$deck" | sed "s|\.\./\.\./\.\./circuits/|$root/circuits/|"
} > "$dir/run.sp"

# run it
# A deck that stops with quit 1 on its failures makes this script fail too.
echo "run.sh: $name at $corner in $dir"
cd "$dir"
status=0
ngspice -b run.sp > run.log 2>&1 || status=$?
grep -a -E "^(n[234] |edge |line_|failures|hold_errors|dc_hold_errors|clock |hsel |latch (window|closes|slowest)|drivers? |droop )" run.log || true
if [ $status -ne 0 ]; then
  tail -n 20 run.log
  echo "run.sh: $name at $corner failed, ngspice exit status $status"
  exit 1
fi
