#!/usr/bin/env bash
# cal_flow: the calibration logic (rtl/hauvra_cal.sv, top hauvra_cal) through the kit's stock OpenROAD flow (ORFS in
# $FLOW_HOME, sky130hd) with flow/config.mk and flow/hauvra_cal.sdc, then its timing on the routed block in a session
# of its own (flow/sta.tcl), then the three figures (hauvra/flow.py):
#   violations      router DRC + antenna + max slew + max capacitance violations (hauvra/flow.py says why)
#   setup_slack_ns  worst setup slack over the slow and fast corners, 5 % derate, in ns
#   hold_slack_ns   worst hold slack, likewise
# The flow reads the RTL as it stands and assumes nothing of its inside. Its work goes in $SIGNOFF_DIR (by hand:
# build/flow), emptied first; the source tree is only read. Two cores, a fixed router seed (OR_SEED, the flow's only
# one). Any failure, or a figure that can't be read, exits non-zero.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)

fail() { echo "cal_flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not name an ORFS flow folder"
openroad=$(command -v openroad) || fail "openroad is not installed"
yosys=$(command -v yosys) || fail "yosys is not installed"
[ -x /usr/bin/time ] || fail "/usr/bin/time is not installed"
[ -f /opt/signoff/sdc.tcl ] || fail "the SDC sources /opt/signoff/sdc.tcl, which is missing"

rm -rf "$work"/{logs,objects,reports,results} \
  "$work"/{flow.log,flow.time,sta.log,sta.txt,check_setup.txt,paths_setup.txt,paths_hold.txt}
orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" HAUVRA_ROOT="$root" PDK_ROOT="${PDK_ROOT:-/opt/pdk}" NUM_CORES=2 OR_SEED=1
      OPENROAD_EXE="$openroad" YOSYS_EXE="$yosys")
export TMPDIR=/tmp PYTHONDONTWRITEBYTECODE=1

if ! /usr/bin/time -v -o "$work/flow.time" "${orfs[@]}" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  fail "the flow failed (its log: $work/flow.log)"
fi
cpu=$(awk -F': ' '/User time|System time/ {s += $2} END {printf "%.1f", s / 60}' "$work/flow.time")
wall=$(awk -F': ' '/Elapsed \(wall clock\)/ {print $2}' "$work/flow.time")
echo "flow: ${cpu} CPU-minutes (user and system, all its tools), ${wall} wall (h:mm:ss or m:ss)"

setting() { "${orfs[@]}" "print-$1" | sed -n "s/^$1: //p"; }
slow=$(setting SLOW_LIB_FILES); fast=$(setting FAST_LIB_FILES)
[ -n "$slow" ] && [ -n "$fast" ] || fail "the flow's configuration names no slow or fast Liberty"
if ! RESULTS_DIR="$work/results/sky130hd/hauvra_cal/base" HAUVRA_SDC="$root/flow/hauvra_cal.sdc" \
     SLOW_LIB_FILES="$slow" FAST_LIB_FILES="$fast" STA_OUT="$work/sta.txt" \
     "$openroad" -exit -no_init -threads 2 "$root/flow/sta.tcl" >"$work/sta.log" 2>&1; then
  tail -n 40 "$work/sta.log" >&2
  fail "the timing session failed (its log: $work/sta.log)"
fi
if [ -s "$work/check_setup.txt" ]; then
  cat "$work/check_setup.txt" >&2
  fail "the constraints leave paths unchecked ($work/check_setup.txt)"
fi
cd "$root" && python3 -m hauvra.flow "$work"
