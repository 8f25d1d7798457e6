#!/usr/bin/env bash
# cpu time of each bench at one corner, four at a time, into build/benchmark/times.txt
# the benches whose rows draw mismatch run two samples and the others none
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:-tt}
out=build/benchmark
mkdir -p "$out"
benches=$(python3 -c 'import tomllib; print(" ".join(b["name"] for b in tomllib.load(open("signoff/rovane.toml", "rb"))["bench"]))')

for bench in $benches; do
  while [ "$(jobs -rp | wc -l)" -ge 4 ]; do sleep 2; done
  case "$bench" in comparator|caps) samples=2 ;; *) samples=0 ;; esac
  ( if /usr/bin/time -f "$bench %U %S %e" -o "$out/$bench.time" \
        signoff sim signoff/rovane.toml "$bench" --corner "$corner" --samples "$samples" --out "$out/$bench" > "$out/$bench.log" 2>&1; then
      echo passed > "$out/$bench.status"
    else
      echo failed > "$out/$bench.status"
    fi ) &
done
wait

printf '| bench | cpu s at %s | wall s | run |\n| --- | --- | --- | --- |\n' "$corner" > "$out/times.txt"
for bench in $benches; do
  # time prints a status line before its own when the command fails, so the figures are on the last line
  read -r name user system wall < <(tail -n 1 "$out/$bench.time")
  status=$(cat "$out/$bench.status")
  awk -v name="$name" -v user="$user" -v sys="$system" -v wall="$wall" -v status="$status" \
    'BEGIN { printf "| %s | %.0f | %.0f | %s |\n", name, user + sys, wall, status }' >> "$out/times.txt"
done
cat "$out/times.txt"
! grep -q '| failed |' "$out/times.txt"
