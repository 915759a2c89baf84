#!/usr/bin/env bash
# Netlist the xschem schematics
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

fail() {
  echo "netlist: error: $*" >&2
  exit 1
}

# Check the tools and the kit
command -v xschem >/dev/null 2>&1 || fail "xschem is not on PATH"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
[ -f "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc" ] || fail "no $PDK xschem setup under $PDK_ROOT"

# Resolve the output folder before leaving the caller's directory
mkdir -p "$1"
outdir=$(cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
cd "$here/.."

# Create ~/.xschem first, because xschem can exit without a netlist when HOME has none.
mkdir -p "$HOME/.xschem"

log=$(mktemp)
trap 'rm -f "$log"' EXIT

shopt -s nullglob
schematics=(xschem/*.sch)
[ ${#schematics[@]} -gt 0 ] || fail "no schematics in xschem/"

for schematic in "${schematics[@]}"; do
  name=$(basename "$schematic" .sch)
  netlist="$outdir/$name.spice"
  rm -f "$netlist"

  # Cells become a subckt, testbenches a plain deck
  if [[ $name == *_tb ]]; then
    kind=testbench
    settings='set top_is_subckt 0'
  else
    kind=cell
    settings='set top_is_subckt 1'
  fi
  echo "netlist: $schematic ($kind) -> $netlist"

  # Keep undo in memory, because file-based undo can cut a hierarchical netlist short
  # when several xschem runs start in the same second.
  status=0
  xschem -n -s -q -x -r --rcfile xschem/xschemrc \
    --tcl "set undo_type memory; $settings" \
    -o "$outdir" -N "$name.spice" "$schematic" </dev/null >"$log" 2>&1 || status=$?

  # Check the run and the netlist
  if [ $status -ne 0 ] || grep -Eiq 'error|not found' "$log"; then
    sed 's/^/  /' "$log" >&2
    fail "xschem failed on $schematic (exit $status)"
  fi
  grep -i '^warning' "$log" | sed 's/^/  /' >&2 || true
  [ -s "$netlist" ] || fail "$netlist was not written or is empty"
  if grep -q 'IS MISSING' "$netlist"; then
    grep 'IS MISSING' "$netlist" >&2
    fail "$netlist has missing symbols"
  fi
  if [ $kind = cell ]; then
    header=$(grep -m1 -i "^\.subckt $name " "$netlist") || fail "$netlist has no .subckt $name"
    grep -qi '^\.ends' "$netlist" || fail "$netlist is cut short"
    echo "netlist:   $header"

    # Check the ports against the schematic pins. xschem writes a broken port list
    # without any message when two ports are shorted.
    ports=$(echo "$header" | cut -d' ' -f3- | xargs)
    pins=$(grep -m1 '^\*\.PININFO' "$netlist" | cut -d' ' -f2- | sed 's/:[A-Z]//g' | xargs)
    [ "$ports" = "$pins" ] || fail "$netlist ports ($ports) differ from the schematic pins ($pins)"
    repeated=$(echo "$ports" | tr ' ' '\n' | sort | uniq -d | xargs)
    [ -z "$repeated" ] || fail "$netlist has the port $repeated more than once, so two pins are shorted"
  else
    [[ $(head -n1 "$netlist") == \** ]] || fail "$netlist does not start with a title line"
    [ "$(tail -n1 "$netlist")" = .end ] || fail "$netlist is cut short"
    grep -Eqv '^\s*(\*.*)?$|^\.end$' "$netlist" || fail "$netlist holds nothing but comments"
  fi
done

echo "netlist: ${#schematics[@]} schematics written to $outdir"
