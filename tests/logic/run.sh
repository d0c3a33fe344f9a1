#!/usr/bin/env bash
# The logic bench: the self-checking bench on the RTL, then on the netlist that Yosys maps
# to the kit's cells (the typical Liberty, as syn/jontra_ctrl.ys), with the kit's cell models.
# Prints the sums of failures and unknown outputs; exits non-zero when a run cannot finish.
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"
cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
mkdir -p "$out/syn"
cd "$root"

ln -sf "$cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib" "$out/syn/stdcell_typ.lib"
sed "s|build/syn/|$out/syn/|g" syn/jontra_ctrl.ys > "$out/syn/jontra_ctrl.ys"
TMPDIR=/tmp yosys -q -l "$out/syn/yosys.log" -s "$out/syn/jontra_ctrl.ys"

iverilog -g2012 -Wall -s jontra_ctrl_tb -o "$out/rtl.vvp" rtl/jontra_ctrl.sv tests/logic/jontra_ctrl_tb.sv
iverilog -g2012 -s jontra_ctrl_tb -o "$out/gates.vvp" "$out/syn/jontra_ctrl.v" \
  "$cells/verilog/sg13g2_udp.v" "$cells/verilog/sg13g2_stdcell.v" tests/logic/jontra_ctrl_tb.sv \
  2> "$out/gates_compile.log" || { cat "$out/gates_compile.log" >&2; exit 1; }

failures=0
unknown=0
for view in rtl gates; do
  vvp -n "$out/$view.vvp" > "$out/$view.log"
  sed -n "s/^\([a-z_]*\) = /${view}_\1 = /p" "$out/$view.log"
  f=$(sed -n 's/^failures = //p' "$out/$view.log")
  u=$(sed -n 's/^unknown_outputs = //p' "$out/$view.log")
  [ -n "$f" ] && [ -n "$u" ] || { echo "$view: the bench did not finish" >&2; exit 1; }
  failures=$((failures + f))
  unknown=$((unknown + u))
done
echo "failures = $failures"
echo "unknown_outputs = $unknown"
