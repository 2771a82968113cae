#!/usr/bin/env bash
# ==================================================================
# seq_equiv.sh  Sequencer gate netlist proven against the RTL
# ==================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
    echo "seq_equiv.sh: $*" >&2
    exit 1
}

test "$#" -eq 2 || fail "usage: seq_equiv.sh NETLIST FOLDER"
gates=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
test -s "$gates" || fail "no netlist at $1"
mkdir -p "$2"
work=$(cd "$2" && pwd)

: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys eqy python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done

# yosys can't read the UDPs of the kit's Verilog models, so it takes
# the cell functions from the kit's Liberty, read without -lib. A cell
# without a function is left out and stops the read of a netlist that
# uses it.
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
test -r "$liberty" || fail "no Liberty file at $liberty"
rm -rf "$work/eqy" "$work"/*.json "$work"/*.log "$work/run.eqy"

# ------------------------------------------------------------------
# Logic between registers
# ------------------------------------------------------------------

# eqy proves the logic between registers of the same name. splitnets
# keeps bit names apart where the RTL numbers a vector from 1 and the
# flow's netlist from 0. A failed, undecided or unfinished proof fails.
cat > "$work/run.eqy" <<EOF
[options]
splitnets on

[gold]
read_slang $root/rtl/daysine_seq.sv
prep -top daysine_seq -flatten

[gate]
read_liberty -ignore_miss_func $liberty
read_verilog $gates
prep -top daysine_seq -flatten

[strategy sat]
use sat
depth 10
EOF

log=$work/eqy.log
status=0
eqy -f -j 2 -d "$work/eqy" "$work/run.eqy" > "$log" 2>&1 || status=$?
proven=$(grep -c 'Successfully proved equivalence of partition' "$log" || true)
if test "$status" -ne 0 || ! grep -q 'DONE (PASS, rc=0)' "$log" || test "$proven" -eq 0 ||
        grep -q 'Failed to prove' "$log"; then
    grep -E 'Failed to prove|ERROR' "$log" || true
    fail "not proven equivalent to the RTL, see $log"
fi

# ------------------------------------------------------------------
# Clock edges
# ------------------------------------------------------------------

# eqy takes every register as clocked by one clock, so the edges are
# compared on their own, register by register.
registers() {
    yosys -q -l "$2.log" -p "
        $1
        prep -top daysine_seq -flatten
        techmap
        opt_clean
        write_json $2
    " > /dev/null 2>&1
}

registers "read_slang $root/rtl/daysine_seq.sv" "$work/rtl.json" ||
    fail "the RTL does not read, see $work/rtl.json.log"
registers "read_liberty -ignore_miss_func $liberty; read_verilog $gates" "$work/gates.json" ||
    fail "the netlist does not read, see $work/gates.json.log"

edges=$work/edges.log
PYTHONPATH=$root python3 -m daysine.edges "$work/rtl.json" "$work/gates.json" > "$edges" 2>&1 ||
    { cat "$edges"; fail "the clock edges differ from the RTL"; }

echo "$proven partitions proven equivalent to the RTL, $(sed -n 's/^edges: //p' "$edges" | tail -n 1)"
