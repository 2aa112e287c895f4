#!/usr/bin/env bash
# Runs each block's shortest bench at the crossings of the specification's ranges, and the
# 30-sample DNL at every locked corner. Logs go to build/crossings; a run that fails is kept
# and counted, never dropped.
set -uo pipefail

config=signoff/crossings/penrill_crossings.toml
crossings="ss_cold_io36 ff_hot_low ss_cold_bcs ff_hot_wcs ff_cold"
locked="tt ss_cold ss_hot ff_hot"
benches="${CROSSING_BENCHES:-unit fs noise dnl stress poweron}"
out=build/crossings
mkdir -p $out
failed=0

run() {
  local log=$1
  shift
  signoff sim "$@" > "$out/$log.log" 2>&1
  local status=$?
  grep -h '^row \|runs failed\|error\|Timestep' "$out/$log.log" | sed "s/^/$log: /"
  if [ $status -ne 0 ]; then
    echo "$log: exit $status, see $out/$log.log"
    failed=$((failed + 1))
  fi
}

# crossings
for corner in $crossings; do
  for bench in $benches; do
    # the dnl row judges mismatch samples, so its ranges are named here
    case $bench in
      dnl) run "$bench.$corner" $config "$bench" --corner "$corner" --samples 0 --at high_range=0,1 ;;
      *) run "$bench.$corner" $config "$bench" --corner "$corner" --samples 0 ;;
    esac
  done
done

# mismatch at the locked corners
for corner in $locked; do
  run "dnl_mismatch.$corner" $config dnl --corner "$corner" --samples 30 --at high_range=0,1
done

echo "crossings: $failed runs failed"
exit $((failed > 0))
