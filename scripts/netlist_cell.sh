#!/usr/bin/env bash
# Netlist one leaf xschem cell into build/cells/NAME.spice as a .subckt with its parameters.
set -euo pipefail
name=$1
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/xschem/$name
mkdir -p "$work" "$root/build/cells" "${HOME:-/tmp}/.xschem"
export PDK=ihp-sg13g2

# wrapper that places the symbol once, so xschem writes the cell as a subcircuit with its defaults
python3 - "$root/cells/$name.sym" "$work/wrap_$name.sch" <<'PY'
import re, sys
symbol, wrapper = sys.argv[1:]
pins = re.findall(r"^B 5 \S+ (\S+) \S+ \S+ \{name=(\w+)", open(symbol).read(), re.M)
lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
name = symbol.rsplit("/", 1)[1][:-4]
lines.append(f"C {{{name}.sym}} 0 0 0 0 {{name=x1}}")
for index, (y, pin) in enumerate(pins):
    lines.append(f"C {{lab_pin.sym}} -80 {float(y) + 2.5:g} 0 0 {{name=l{index} lab={pin}}}")
open(wrapper, "w").write("\n".join(lines) + "\n")
PY

cd "$work"
rm -f "wrap_$name.spice"
xschem --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" -n -s -q -x \
  --tcl "set undo_type memory; append XSCHEM_LIBRARY_PATH :$root/cells" -o "$work" "wrap_$name.sch" > xschem.log 2>&1 || true
# xschem's exit status is not reliable in batch mode, so the fresh netlist itself is the check
[ -s "wrap_$name.spice" ] || { cat xschem.log; echo "netlist_cell: xschem wrote no netlist for $name"; exit 1; }
python3 - "$work/wrap_$name.spice" "$root/build/cells/$name.spice" "$name" <<'PY'
import re, sys
source, target, name = sys.argv[1:]
text = open(source).read()
blocks = re.findall(r"(?ims)^\.subckt .*?^\.ends\b", text)
if not any(re.match(rf"(?i)\.subckt {name}\s", block) for block in blocks):
    sys.exit(f"netlist_cell: xschem wrote no .subckt {name}; see {source}")
header = f"* {name}: netlisted by xschem from cells/{name}.sch (scripts/netlist_cell.sh)\n"
open(target, "w").write(header + "\n\n".join(blocks) + "\n")
PY
