#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the specification's ranges, once, outside CI.
# Writes runs/crossings.md with every printed figure and row verdict, failures included.
# A bench's corners run one after another, because they share its run folder; benches run JOBS at a time.
# The rx overload case is not run here: signoff sim would also run every other rx case at that corner.
set -u
config=benches/crossings.toml
out=${1:-runs/crossings.md}
jobs=${JOBS:-3}
folder=build/crossings
corners="ff_hot_1v62 ss_cold_1v98 ss_passives_low ff_passives_high"
mkdir -p "$folder"
rm -f "$folder"/*.log

# one line per bench: its name and the argument sets of its runs, separated by ';'
{
  for bench in limiter stability startup bias_loop comparator comparator_range pd_filter pd_sweep reach; do
    printf '%s' "$bench"
    for corner in $corners; do printf ' ;--corner %s' "$corner"; done
    echo
  done
  echo "trim ;--corner ss_hot_1v62_passives_high ;--corner ff_cold_1v98_passives_low"
} > "$folder/plan"

run_bench() {
  bench=${1%% *}
  log="$folder/$bench.log"
  echo "$1" | cut -d';' -f2- | tr ';' '\n' | while read -r arguments; do
    echo "== $bench $arguments" >> "$log"
    # shellcheck disable=SC2086
    signoff sim "$config" "$bench" $arguments --samples 0 >> "$log" 2>&1 \
      || echo "signoff sim $bench $arguments exited non-zero" >> "$log"
  done
}

running=0
while read -r line; do
  if [ "$running" -ge "$jobs" ]; then
    wait -n
    running=$((running - 1))
  fi
  run_bench "$line" &
  running=$((running + 1))
done < "$folder/plan"
wait

{
  echo "# Crossings"
  echo
  echo "Made by \`make crossings\` (scripts/crossings.sh) on $(date -u +%Y-%m-%d), with the netlists that signoff/hunil.toml names (the decision path extracted), every line as \`signoff sim benches/crossings.toml\` printed it."
  echo
  echo '```'
  cat "$folder"/*.log | grep -v "^Not a sign-off"
  echo '```'
} > "$out"
