#!/bin/sh
# Netlist xschem/CELL.sch into OUTDIR/CELL.spice as a .subckt (usage: netlist.sh CELL OUTDIR)
set -eu

if [ $# -ne 2 ]; then
    echo "usage: $0 CELL OUTDIR" >&2
    exit 2
fi
cell=$1
here=$(cd "$(dirname "$0")" && pwd)
schematic=$here/$cell.sch
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc

for file in "$schematic" "$rcfile"; do
    if [ ! -f "$file" ]; then
        echo "$0: $file not found" >&2
        exit 1
    fi
done

# xschem can exit 1 without a netlist when HOME has no .xschem folder
mkdir -p "${HOME:?HOME is not set}/.xschem" "$2"
out=$(cd "$2" && pwd)
netlist=$out/$cell.spice
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
rm -f "$netlist"

fail() {
    echo "$0: $1" >&2
    cat "$work/output" "$work/log" >&2 2>/dev/null || true
    rm -f "$netlist"
    exit 1
}

# Force PDK, because the kit's rc file sources files under $PDK_ROOT/$PDK and
# stops halfway when PDK names another kit. xschem still exits 0 after that,
# so its log is searched for errors as well (ERC errors land there too).
# Undo stays in memory because many runs started in one second clash on disk.
# xschem runs in this folder so that a parent finds the cells' symbols.
if ! (cd "$here" && PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile "$rcfile" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$out" -N "$cell.spice" -l "$work/log" "$schematic") >"$work/output" 2>&1; then
    fail "xschem failed on $schematic"
fi
if grep -Eq '^Error|[[:space:]]error:|Symbol not found' "$work/log" "$work/output"; then
    fail "xschem reported errors on $schematic"
fi

# port list of the first .subckt, continuation lines joined
ports() {
    awk -v cell="$cell" '
        { sub(/;.*/, "") }
        started && /^\+/ { sub(/^\+/, ""); line = line " " $0; next }
        started { exit }
        tolower($1) == ".subckt" && $2 == cell { started = 1; line = $0 }
        END { if (started) { $0 = line; $1 = ""; print } }
    ' "$1"
}

[ -s "$netlist" ] || fail "no netlist written to $netlist"
# a cut-short netlist leaves a .subckt without its .ends
if ! awk 'tolower($1) == ".subckt" { open++ } tolower($1) == ".ends" { closed++ }
        END { exit !(open > 0 && open == closed) }' "$netlist"; then
    fail "$netlist is partial (.subckt and .ends do not pair up)"
fi
if grep -q 'IS MISSING' "$netlist"; then
    fail "$netlist has devices whose symbol was not found"
fi
grep -Eq "^\.subckt $cell( |\$)" "$netlist" || fail "$netlist has no .subckt $cell line"

# a parent connects by the symbol's pin order
symbol=$here/$cell.sym
[ -f "$symbol" ] || fail "$symbol not found"
pins=$(sed -n 's/^B 5 .*{name=\([^ }]*\).*/\1/p' "$symbol" | tr '\n' ' ')
if [ "$(echo $(ports "$netlist"))" != "$(echo $cell $pins)" ]; then
    fail "port order of $netlist differs from $cell.sym"
fi

# A wire end off its pin leaves a device on an unnamed net without any warning,
# and every net of a leaf cell carries a label, so netN means a broken wire.
if grep -Ev '^\*' "$netlist" | grep -Eqw 'net[0-9]+'; then
    fail "$netlist has unnamed nets: $(grep -Eow 'net[0-9]+' "$netlist" | sort -u | tr '\n' ' ')"
fi
