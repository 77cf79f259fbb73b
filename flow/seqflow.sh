#!/usr/bin/env bash
# tonpump_seq through the stock flow, its GDS through the kit's DRC, its netlist through the cocotb bench
# usage: flow/seqflow.sh [WORK]   (from the project's root; WORK defaults to $SIGNOFF_DIR)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:?seqflow: no work folder and no SIGNOFF_DIR}}")
: "${FLOW_HOME:?seqflow: FLOW_HOME is not set}" "${PDK_ROOT:?seqflow: PDK_ROOT is not set}"
klayout_python=${PYTHON_EXE:-python3}
final=$work/flow/results/ihp-sg13g2/tonpump_seq/base
report=$work/flow/logs/ihp-sg13g2/tonpump_seq/base/6_report.json
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
deck=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

fail() { echo "seqflow: $*" >&2; exit 1; }

# ---- the flow, from scratch ----
rm -rf "$work/flow" "$work/drc" "$work/seqbench"
mkdir -p "$work/flow"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/flow" > "$work/flow.log" 2>&1 \
  || { tail -n 40 "$work/flow.log" >&2; fail "the flow failed (log: $work/flow.log)"; }
for f in 6_final.odb 6_final.sdc 6_final.spef 6_final.v 6_final.gds; do
  [ -s "$final/$f" ] || fail "the flow wrote no $f"
done

# ---- slack: the final report's worst over both corners, and each corner for the log ----
read -r setup hold < <(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["finish__timing__setup__ws"], metrics["finish__timing__hold__ws"])' "$report") \
  || fail "no slack in $report"
[[ $setup =~ ^-?[0-9.]+(e-?[0-9]+)?$ && $hold =~ ^-?[0-9.]+(e-?[0-9]+)?$ ]] || fail "unreadable slack in $report"
cat > "$work/corners.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $final/6_final.odb
read_sdc $final/6_final.sdc
read_spef $final/6_final.spef
foreach corner {slow fast} {
  foreach delay {max min} { report_checks -path_delay \$delay -scenes \$corner -format slack_only }
}
# the root gate's enable, bounded in the SDC: the flop on net stopped to the gate on clk
set clock_pin [get_pins -of_objects [get_nets clk] -filter "direction == input"]
set enable_flop [get_cells -of_objects [get_pins -of_objects [get_nets stopped] -filter "direction == output"]]
set gate_enable {}
foreach pin [get_pins -of_objects [get_cells -of_objects \$clock_pin] -filter "direction == input"] {
  if {\$pin ne \$clock_pin} { lappend gate_enable \$pin }
}
foreach corner {slow fast} {
  foreach delay {max min} {
    puts "gate enable: \$corner \$delay"
    report_checks -from \$enable_flop -to \$gate_enable -path_delay \$delay -scenes \$corner -format full_clock_expanded
  }
}
# BANKEN to clkgen, bounded in the SDC: settled before CLK falls, with clkgen's latch setup as margin. From the
# flops (the joined flop, launched at CLK rising): the static BANK's path is in the whole report's slack
foreach corner {slow fast} {
  foreach delay {max min} {
    puts "banken: \$corner \$delay"
    report_checks -from [all_registers] -to [get_ports banken] -path_delay \$delay -scenes \$corner \
      -format full_clock_expanded
  }
}
EOF
openroad -no_init -no_splash -exit "$work/corners.tcl" > "$work/corners.log" 2>&1 \
  || fail "the per-corner timing failed (log: $work/corners.log)"
awk '$1 == "clk" {s[n++] = $2} END {if (n != 4) exit 1
  printf "slack per corner (ns): slow setup %s hold %s, fast setup %s hold %s\n", s[0], s[1], s[2], s[3]}' \
  "$work/corners.log" || fail "unreadable per-corner slack in $work/corners.log"
# each report must hold the bound (group "path delay") and its slack
gate=$(awk '/^gate enable: / {which = $3 " " $4; group = ""; next}
  which != "" && /^Path Group:/ {group = $3 " " $4}
  which != "" && / slack \((MET|VIOLATED)\)/ {if (group != "path delay") exit 1; s[n++] = $1; which = ""}
  END {if (n != 4) exit 1; w = s[0]; for (i = 1; i < 4; i++) if (s[i] + 0 < w + 0) w = s[i]
    printf "%s %s %s %s %s\n", w, s[0], s[1], s[2], s[3]}' "$work/corners.log") \
  || fail "no bounded path from the stopped flop to the root clock gate in $work/corners.log"
read -r gate_slack gate_slow_max gate_slow_min gate_fast_max gate_fast_min <<< "$gate"
echo "gate enable slack (ns): slow max $gate_slow_max min $gate_slow_min, fast max $gate_fast_max min $gate_fast_min"
# each BANKEN report must start at a flop, reach the port captured at CLK falling, and hold its slack
banken=$(awk '/^banken: / {which = $2 " " $3; fall = 0; port = 0; flop = 0; next}
  which != "" && /^Startpoint: .*flip-flop/ {flop = 1}
  which != "" && /clock clk \(fall edge\)/ {fall = 1}
  which != "" && /banken \(out\)/ {port = 1}
  which != "" && / slack \((MET|VIOLATED)\)/ {if (!fall || !port || !flop) exit 1; s[n++] = $1; which = ""}
  END {if (n != 4) exit 1; w = s[0]; for (i = 1; i < 4; i++) if (s[i] + 0 < w + 0) w = s[i]
    printf "%s %s %s %s %s\n", w, s[0], s[1], s[2], s[3]}' "$work/corners.log") \
  || fail "no path from a flop to banken captured at CLK falling in $work/corners.log"
read -r banken_slack banken_slow_max banken_slow_min banken_fast_max banken_fast_min <<< "$banken"
echo "banken slack (ns): slow max $banken_slow_max min $banken_slow_min, fast max $banken_fast_max min $banken_fast_min"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "gate_enable_slack_ns = $gate_slack"
echo "banken_slack_ns = $banken_slack"

# ---- the kit's DRC deck on the GDS, one thread ----
# Density (Mx.j, AFil.g, GFil.g, TMx.c) is the finished tile's, after its fill: left to the macro's top level.
# Flat mode finds what the default deep mode finds on a block this small, in about half the CPU time.
drc_rc=0
"$klayout_python" "$deck" --path="$final/6_final.gds" --topcell=tonpump_seq --mp=1 --no_density --run_mode=flat \
  --run_dir="$work/drc" > "$work/drc.log" 2>&1 || drc_rc=$?
drc=$(python3 -c '
import glob, sys
import xml.etree.ElementTree as ET
files = glob.glob(sys.argv[1] + "/*_full.lyrdb")
if len(files) != 1:
    sys.exit("expected one *_full.lyrdb, found %d" % len(files))
print(sum(1 for _ in ET.parse(files[0]).getroot().iter("item")))' "$work/drc") \
  || fail "no DRC result (log: $work/drc.log)"
[ "$drc_rc" -eq 0 ] || [ "$drc" -gt 0 ] || fail "the DRC deck failed with no violation listed (log: $work/drc.log)"
echo "drc_violations = $drc"

# ---- the sequencer's cocotb bench on the final netlist, the kit's cell models ----
python3 -m tonpump.seqbench --netlist "$final/6_final.v" --figure gate_failures --out "$work/seqbench" \
  > "$work/seqbench.log" 2>&1 || { tail -n 20 "$work/seqbench.log" >&2; fail "the gate-level bench failed"; }
grep -E '^gate_failures = [0-9]+$' "$work/seqbench.log" || fail "no gate_failures in $work/seqbench.log"
