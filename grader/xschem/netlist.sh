#!/bin/sh
# usage: netlist.sh SCH OUTDIR  -> OUTDIR/<cell>.spice (top as .subckt)
# xschem exits 0 on errors and writes IS MISSING into the netlist: scan both.
[ $# -eq 2 ] || { echo "usage: $0 SCH OUTDIR" >&2; exit 2; }
sch=$1; out=$2; cell=$(basename "$sch" .sch)
mkdir -p "$out" || exit 2
log=$out/$cell.xschem.log
rm -f "$out/$cell.spice"
xschem -n -s -q -x --rcfile "${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.tech/xschem/xschemrc" \
  --tcl 'set top_is_subckt 1; set lvs_netlist 1' \
  -o "$out" --netlist_filename "$cell.spice" "$sch" >"$log" 2>&1
pat='missing|error|not found|unconnected|short'
if grep -qiE "$pat" "$log" "$out/$cell.spice" 2>/dev/null || ! grep -qi "^\.subckt $cell " "$out/$cell.spice" 2>/dev/null; then
  grep -iE "$pat" "$log" "$out/$cell.spice" >&2
  echo "netlist.sh: FAILED for $sch (log: $log)" >&2; exit 1
fi
echo "$out/$cell.spice"
