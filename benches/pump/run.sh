#!/bin/bash
# Run a pump bench deck at one corner: benches/pump/run.sh DECK CORNER [SEED]
set -euo pipefail

deck=$(realpath "$1")
corner=$2
seed=${3:-}
here=$(dirname "$(realpath "$0")")
ip=$(realpath "$here/../../ip")
pdk=${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}/sky130A/libs.tech/combined
name=$(basename "$deck" .cir)${seed:+_seed$seed}
folder=${SCRATCH:-$here/../../build/pump}/${name}_$corner

# Pick process, supply, temperature and passive corner
case $corner in
    tt) process=tt vdd=1.8 temp=27 passive=typ ;;
    ss_hot) process=ss vdd=1.71 temp=85 passive=high ;;
    ff_cold) process=ff vdd=1.89 temp=-40 passive=low ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac
section=$process${seed:+_mm}

rm -rf "$folder"
mkdir -p "$folder"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$folder/.spiceinit"

# Write the model header
# The kit's ss and ff sections carry typical passives, so the res and cap files are swapped in here.
python3 - "$pdk" "$section" "$passive" > "$folder/models.spice" <<'PY'
import re, sys
from pathlib import Path
root, section, passive = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
def cards(path, name):
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from cards(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line
text = "\n".join(cards(root / "sky130.lib.spice", section))
if passive != "typ":
    text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
    text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
print(text)
PY

# Assemble the deck with the corner after the title
{
    head -1 "$deck"
    echo ".include $folder/models.spice"
    [ -n "$seed" ] && echo ".option seed=$seed"
    echo ".temp $temp"
    tail -n +2 "$deck" | sed "s#\.\./\.\./ip/#$ip/#; s#^\.param vdd=.*#.param vdd=$vdd#; s#^let supply = .*#let supply = $vdd#"
} > "$folder/deck.cir"

echo "running $(basename "$deck") at $corner${seed:+ seed $seed} in $folder"
cd "$folder"
ngspice -b deck.cir > log.txt 2>&1 || { echo "ngspice failed, see $folder/log.txt" >&2; exit 1; }
grep -E "^(code|skew|static|bias|hold|[a-z_]+ += )" log.txt || true
