#!/bin/sh
# Trim logic in Icarus: "bench" runs the self-checking testbench, "reset" the reset test.
set -eu
case "${1:-}" in
  bench) top=hunil_trim_tb; figure=failures ;;
  reset) top=hunil_trim_reset_tb; figure=unknown_outputs ;;
  *) echo "usage: logic.sh bench|reset" >&2; exit 2 ;;
esac

# the chip-level model's parameter files, one for each CI corner
tables=model/parameters
if [ "$1" = bench ]; then
  for corner in tt ss_cold ff_hot; do
    test -s "$tables/$corner.txt" || { echo "logic.sh: no ring table $tables/$corner.txt" >&2; exit 1; }
  done
fi

folder=${SIGNOFF_DIR:-build/logic/$1}
mkdir -p "$folder"
iverilog -g2012 -s "$top" -o "$folder/$top.vvp" "tests/logic/$top.sv" model/hunil_ring_model.sv rtl/hunil_trim.sv
status=0
vvp -n "$folder/$top.vvp" "+parameters=$tables" > "$folder/$top.log" 2>&1 || status=$?

# the figure line must be there, else the run failed
line=$(grep -E "^$figure = [0-9]+$" "$folder/$top.log" || true)
if [ "$status" -ne 0 ] || [ -z "$line" ]; then
  echo "logic.sh: $top ended with status $status and no $figure line" >&2
  cat "$folder/$top.log" >&2
  exit 1
fi
echo "$line"
