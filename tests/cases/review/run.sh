#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh : review decks, results as name = value lines
# ------------------------------------------------------------------------------
set -euo pipefail

: "${PDK_ROOT:?PDK_ROOT must point at the PDK install}"
here=$(cd "$(dirname "$0")" && pwd)
scratch=${1:-$(mktemp -d)}
mkdir -p "$scratch"
declare -A result

# run one deck and collect its values
# A vector that failed to measure is never printed, so a missing name
# is reported as failed.
simulate() {
  local deck=$1
  (cd "$scratch" && ngspice -b "$here/$deck.sp" > "$deck.log" 2>&1) || true
  while read -r name value; do
    result[$name]=$value
  done < <(sed -nE 's/^([a-z0-9_]+) *= *([-+0-9.eE]+)$/\1 \2/p' "$scratch/$deck.log")
}

report() {
  local name
  for name in "$@"; do
    echo "$name = ${result[$name]:-failed}"
  done
}

# compare a delay with the cycled one
compare() {
  local edge=$1 case=$2
  local cycled=${result[${edge}_cycled]:-} other=${result[${edge}_${case}]:-}
  if [[ -z $cycled || -z $other ]]; then
    report "${edge}_${case}_delta_ps" "${edge}_${case}_delta_pct" "${edge}_${case}_differs"
    return
  fi
  awk -v name="${edge}_${case}" -v cycled="$cycled" -v other="$other" 'BEGIN {
    delta = (other - cycled) * 1e12
    pct = 100 * (other - cycled) / cycled
    size = delta < 0 ? -delta : delta
    share = pct < 0 ? -pct : pct
    printf "%s_delta_ps = %.2f\n", name, delta
    printf "%s_delta_pct = %.2f\n", name, pct
    printf "%s_differs = %s\n", name, (size > 2 && share > 5) ? "yes" : "no"
  }'
}

# first edge after sleep
simulate first_edge

# Idle cells start from the 1 ms values, so they fail with them.
[[ -n ${result[m_1ms]:-} ]] || unset 'result[m_idle]' 'result[fall_idle]'
[[ -n ${result[p_1ms]:-} ]] || unset 'result[p_idle]' 'result[rise_idle]'

report m_dc p_dc m_1us m_1ms p_1us p_1ms
report m_cycled m_rest m_idle p_cycled p_rest p_idle
report fall_cycled fall_rest fall_idle rise_cycled rise_rest rise_idle
for edge in fall rise; do
  for case in rest idle; do
    compare "$edge" "$case"
  done
done

# leakage through input pins
simulate input_leakage

for state in 00 01 10 11; do
  report "state_${state}_x" "state_${state}_i_vpwr" "state_${state}_i_vpb" \
         "state_${state}_i_a" "state_${state}_i_b" "state_${state}_i_vgnd" \
         "state_${state}_i_vnb" "state_${state}_power" "state_${state}_input_share"
done
