#!/usr/bin/env bash
# Runs a one-block testbench outside sign-off: ./scripts/run_block.sh DECK CORNER RUNDIR CELLFILES...
set -euo pipefail
deck=$(readlink -f "$1")
corner=$2
folder=$3
shift 3
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2
models=$kit/libs.tech/ngspice/models

case $corner in
  tt) process=tt; passives=typ; temperature=27; vdd=1.2 ;;
  ss_cold) process=ss; passives=wcs; temperature=-40; vdd=1.08 ;;
  ff_hot) process=ff; passives=bcs; temperature=85; vdd=1.32 ;;
  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

mkdir -p "$folder"
cat > "$folder/.spiceinit" <<INIT
set num_threads=1
osdi '$kit/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$kit/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$kit/libs.tech/ngspice/osdi/r3_cmc.osdi'
INIT
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib mos_$process"
  echo ".lib $models/cornerRES.lib res_$passives"
  echo ".lib $models/cornerCAP.lib cap_$passives"
  echo ".temp $temperature"
  echo ".param vdd=$vdd"
  echo ".include $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  for cell in "$@"; do echo ".include $(readlink -f "$cell")"; done
  tail -n +2 "$deck"
} > "$folder/run.sp"

cd "$folder"
ngspice -b run.sp > run.log 2>&1
grep -E "^[A-Za-z_][A-Za-z0-9_]* *= " run.log || { echo "no figures printed in $folder/run.log" >&2; exit 1; }
