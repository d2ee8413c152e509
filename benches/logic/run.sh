#!/usr/bin/env bash
# Trim sequencer bench and reset test
set -uo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
for tool in iverilog vvp; do
  command -v $tool >/dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done

total=0
for bench in trimseq_tb trimseq_reset_tb; do
  echo "logic: building $bench"
  iverilog -g2012 -o "$out/$bench.vvp" rtl/trimseq.sv "benches/logic/$bench.sv" \
    || { echo "logic: $bench does not build" >&2; exit 1; }

  # Run it and take its count. A bench ends non-zero on failures, so an exit with no
  # count, or with a count of 0, is an error.
  echo "logic: running $bench, log in $out/$bench.log"
  vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1
  rc=$?
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/$bench.log")
  if [[ -z $count ]] || { [[ $count == 0 ]] && [[ $rc != 0 ]]; }; then
    tail -n 20 "$out/$bench.log" >&2
    echo "logic: $bench stopped with exit $rc before its count" >&2
    exit 1
  fi
  grep -m 20 '^FAIL' "$out/$bench.log"
  echo "logic: $bench: $count failures"
  total=$(( total + count ))
done

echo "failures = $total"
