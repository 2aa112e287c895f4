#!/usr/bin/env bash
# Runs each block's shortest bench at the crossings of the specification's ranges, and the
# 30-sample DNL at every locked corner. Logs go to build/crossings; a run that fails is kept
# and counted, never dropped. The benches run side by side, each in one signoff sim call over
# all its corners, since two calls of one bench in one tree share a run folder.
set -uo pipefail

config=signoff/crossings/penrill_crossings.toml
crossings="ss_cold_io36,ff_hot_low,ss_cold_bcs,ff_hot_wcs,ff_cold"
locked="tt,ss_cold,ss_hot,ff_hot"
benches="${CROSSING_BENCHES:-unit fs noise dnl stress poweron}"
out=build/crossings
mkdir -p $out
rm -f $out/*.log $out/*.status

run() {
  local log=$1
  shift
  signoff sim "$@" > "$out/$log.log" 2>&1
  echo $? > "$out/$log.status"
}

for bench in $benches; do
  case $bench in
    # the dnl row judges mismatch samples, so its ranges are named; the mismatch run follows
    # the crossings in the same job, since both use the dnl run folder
    dnl) (run "dnl.crossings" $config dnl --corner "$crossings" --samples 0 --at high_range=0,1
          run "dnl_mismatch" $config dnl --corner "$locked" --samples 30 --at high_range=0,1) & ;;
    *) run "$bench.crossings" $config "$bench" --corner "$crossings" --samples 0 & ;;
  esac
done
wait

failed=0
for log in $out/*.log; do
  name=$(basename "$log" .log)
  grep -h '^row \|runs failed\|error\|Timestep' "$log" | sed "s/^/$name: /"
  status=$(cat "$out/$name.status" 2>/dev/null || echo missing)
  if [ "$status" != 0 ]; then
    echo "$name: exit $status, see $log"
    failed=$((failed + 1))
  fi
done
echo "crossings: $failed runs failed"
exit $((failed > 0))
