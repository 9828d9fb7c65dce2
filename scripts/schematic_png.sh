#!/usr/bin/env bash
# Writes the PNG picture of one leaf schematic, drawn by xschem under a virtual X display.
set -euo pipefail
cd "$(dirname "$0")/.."

if [ $# -lt 2 ]; then
    echo "usage: $0 CELL OUTPUT.png [WIDTH HEIGHT]" >&2
    exit 2
fi
cell=$1
out=$(realpath -m "$2")
width=${3:-1800}
height=${4:-640}
[ -f "xschem/$cell.sch" ] || { echo "no schematic xschem/$cell.sch" >&2; exit 1; }
command -v xvfb-run >/dev/null || { echo "xvfb-run is missing (apt-get install xvfb)" >&2; exit 1; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/.xschem"

# The kit's resistor symbols print their value formula unevaluated in xschem 3.4, so each
# resistance is worked out here from the symbol's own formula and shown in its place. The
# schematic file is not saved.
cat > "$work/png.tcl" <<TCL
set dark_colorscheme 0
xschem build_colors
foreach {inst sym type} [xschem instance_list] {
  if {![regexp {(rppd|rhigh|rsil)\.sym\$} \$sym]} continue
  if {![regexp {expr_eng\((.*)\)} [xschem getprop symbol \$sym template] -> formula]} continue
  foreach par {w l b m} {
    regsub -all "@\$par" \$formula [xschem getprop instance \$inst \$par] formula
  }
  set r [expr \$formula]
  if {\$r >= 1e3} {set text [format %.3gk [expr {\$r / 1e3}]]} else {set text [format %.3g \$r]}
  xschem setprop instance \$inst value \$text
}
# The window takes the picture's size, so zoom_full frames the drawing for it.
wm geometry . ${width}x${height}
update
xschem zoom_full
xschem print png {$out} $width $height
TCL

# xschem exits non-zero on harmless netlist warnings, so the picture itself is the test.
rm -f "$out"
HOME="$work" PDK_ROOT="${PDK_ROOT:-/opt/pdk}" xvfb-run -a -s "-screen 0 $((width + 200))x$((height + 200))x24" xschem -q \
    --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
    --script "$work/png.tcl" "xschem/$cell.sch" > "$work/xschem.log" 2>&1 || true
[ -s "$out" ] || { cat "$work/xschem.log" >&2; echo "xschem wrote no picture for $cell" >&2; exit 1; }
