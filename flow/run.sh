#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/flow
# signoff sets OMP_NUM_THREADS=1 for its runs, which nproc obeys; the flow takes every core it may
cores=${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}
results=$out/results/ihp-sg13g2/krevan_calib/base
logs=$out/logs/ihp-sg13g2/krevan_calib/base
reports=$out/reports/ihp-sg13g2/krevan_calib/base

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp

fail() {
  echo "flow: $*" >&2
  exit 1
}

orfs() {
  make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" "$@"
}

number() {
  [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$2: no number in '$1'"
}

# FLOW
rm -rf "$out"
mkdir -p "$out"
if ! orfs "$@" > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  fail "the flow stopped; see build/flow/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "missing $file"
done

# TIMING, ONE CORNER AT A TIME
declare -A setup hold
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  libs=$(orfs -s "$@" "print-$variable" | sed -n "s/^$variable: //p")
  [[ -n $libs ]] || fail "no Liberty for the $corner corner"
  log=$out/sta_$corner.log
  CORNER=$corner CORNER_LIBS=$libs RESULTS=$results KREVAN_SDC=$root/flow/krevan_calib.sdc \
    openroad -exit -no_init -threads "$cores" flow/report.tcl > "$log" 2>&1 \
    || fail "timing at the $corner corner crashed; see $log"
  setup[$corner]=$(sed -n 's/^setup_slack_ns = //p' "$log")
  hold[$corner]=$(sed -n 's/^hold_slack_ns = //p' "$log")
  number "${setup[$corner]}" "setup slack at $corner"
  number "${hold[$corner]}" "hold slack at $corner"
  echo "setup_slack_${corner}_ns = ${setup[$corner]}"
  echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done

# ROUTING AND ANTENNAS
# The stock route stops repairing antennas after a few passes and goes on, so the last antenna
# check's net and pin violations count as route violations.
python3 flow/violations.py "$logs/5_2_route.log" "$reports/drt_antennas.log" > "$out/violations.txt" \
  || fail "no violation counts"
routing=$(sed -n 's/^route_drc_violations = //p' "$out/violations.txt")
antenna_nets=$(sed -n 's/^antenna_net_violations = //p' "$out/violations.txt")
antenna_pins=$(sed -n 's/^antenna_pin_violations = //p' "$out/violations.txt")
violations=$(sed -n 's/^route_violations = //p' "$out/violations.txt")
number "$routing" "detailed-routing violations"
number "$antenna_nets" "antenna net violations"
number "$antenna_pins" "antenna pin violations"
number "$violations" "route violations"

# FIGURES
worst() {
  printf '%s\n' "$@" | sort -g | head -n 1
}
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
echo "route_drc_violations = $routing"
echo "antenna_net_violations = $antenna_nets"
echo "antenna_pin_violations = $antenna_pins"
echo "route_violations = $violations"
