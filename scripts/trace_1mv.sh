#!/usr/bin/env bash
# The rx deck at 1 mV at the three CI corners with its lock signals written out, traced bit by bit into a record.
set -euo pipefail
output=${1:?usage: trace_1mv.sh RECORD}
work=build/trace_1mv
rm -rf "$work"
mkdir -p "$work"

# the rx deck as it stands, writing the traced signals in lock_trace.py's order after its run
sed -e 's/^save v(rx_in) /save v(xrx.lim) v(xrx.ref) v(vco_out) v(rx_in) /' \
    -e 's/^resume$/resume\nwrdata trace.data v(rx_in) v(xrx.lim) v(xrx.ref) v(vco_out) v(xrx.up_f) v(xrx.dn_f) v(bits)/' \
    benches/rx.spice > "$work/rx_trace.spice"
grep -q '^wrdata trace.data' "$work/rx_trace.spice" || { echo "trace_1mv.sh: the rx deck has no resume line" >&2; exit 1; }
cat > "$work/trace.toml" <<TOML
include = "signoff/hunil.toml"

[[bench]]
name = "rx_trace"
deck = "$work/rx_trace.spice"
minutes = 60
TOML

corners="tt ss_cold ff_hot"
for corner in $corners; do
  signoff sim "$work/trace.toml" rx_trace --corner "$corner" --samples 0 --at vin_mv=1 -j 1 \
    --out "$work/$corner" > "$work/$corner.log" 2>&1 &
done
wait

{
  echo "# Lock trace at 1 mV"
  echo
  echo "Made by \`make trace-1mv\` on $(date -u '+%Y-%m-%d'): the rx deck at \`--at vin_mv=1\` at each CI corner, its own search included, traced bit by bit by \`scripts/lock_trace.py\` over the settled middle 100 ns of each bit. A ring counted off the tone runs more than 1 MHz from it over that window."
  for corner in $corners; do
    run=$(ls -d "$work/$corner"/spec/rx_trace/*/)
    echo
    echo "## $corner"
    echo
    grep -E '^(bit_errors|code|low_one_mv|high_zero_mv|input_mv) = ' "$run/run.log" | sed 's/^/    /' \
      || echo "The run printed no figures."
    supply=$(sed -n 's/^\.param vdd=//p' "$run/run.sp" | head -1)
    start=$(sed -n 's/^\.param bit_start = \([0-9.]*\)n$/\1e-9/p' "$run/run.sp" | head -1)
    echo
    python3 scripts/lock_trace.py "$run/trace.data" --supply "$supply" --bit-start "$start" --rows
  done
} > "$output"
