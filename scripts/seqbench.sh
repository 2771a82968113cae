#!/usr/bin/env bash
# ==================================================================
# seqbench.sh  Sequencer bench on the RTL and the routed gates
# ==================================================================
set -euo pipefail

cd "$(dirname "$0")/.."

# checks that one full run of benches/seq_tb.sv makes
expected_checks=10423

fail() {
    echo "seqbench.sh: $*" >&2
    exit 1
}

for tool in yosys iverilog vvp openroad; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
: "${PDK_ROOT:?PDK_ROOT is not set}"
verilog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for model in primitives.v sky130_fd_sc_hd.v; do
    test -r "$verilog/$model" || fail "no cell model at $verilog/$model"
done

# Under signoff the run folder is new. Run alone, the bench empties its
# own folder, so nothing of an earlier run is used.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=build/seqbench
    rm -rf "$work"
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------

# The gate run simulates the routed netlist, which the flow script
# makes from the netlist of scripts/synth_seq.sh in a folder of this run.
bash scripts/seqflow.sh --netlist "$work/flow" > "$work/flow.out" 2>&1 \
    || { tail -n 30 "$work/flow.out" >&2; fail "the flow failed, see $work/flow.out"; }
routed=$work/flow/routed.v
test -s "$routed" || fail "the flow wrote no routed netlist"

iverilog -g2012 -s seq_tb -o "$work/rtl.vvp" \
    benches/seq_tb.sv benches/seq_ref.sv rtl/daysine_seq.sv \
    > "$work/rtl.build.log" 2>&1 \
    || { cat "$work/rtl.build.log" >&2; fail "the RTL bench does not compile"; }

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_tb -o "$work/gates.vvp" \
    benches/seq_tb.sv benches/seq_ref.sv "$routed" \
    "$verilog/primitives.v" "$verilog/sky130_fd_sc_hd.v" \
    > "$work/gates.build.log" 2>&1 \
    || { cat "$work/gates.build.log" >&2; fail "the gate bench does not compile"; }

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

total_failures=0
total_unknowns=0

for view in rtl gates; do
    log=$work/$view.log
    vvp -n "$work/$view.vvp" > "$log" 2>&1 || { tail -20 "$log" >&2; fail "the $view bench stopped with an error"; }

    grep -q '^seq_tb end$' "$log" || fail "the $view bench ended early, see $log"
    summary=$(grep '^seq_tb summary ' "$log" || true)
    test "$(printf '%s\n' "$summary" | grep -c .)" -eq 1 || fail "the $view bench gave no single summary line"

    read -r _ _ _ checks _ failures _ unknowns extra <<< "$summary"
    for value in "$checks" "$failures" "$unknowns"; do
        [[ $value =~ ^[0-9]+$ ]] || fail "unparsed summary of the $view bench: $summary"
    done
    test -z "$extra" || fail "unparsed summary of the $view bench: $summary"
    test "$checks" -eq "$expected_checks" \
        || fail "the $view bench made $checks checks, not $expected_checks"

    grep -E '^(mismatch|further)' "$log" | sed "s/^/$view /" || true
    echo "$view: $checks checks, $failures failures, $unknowns unknown outputs"
    grep '^seq_tb stimulus ' "$log" | sed "s/^seq_tb /$view: /"

    total_failures=$((total_failures + failures))
    total_unknowns=$((total_unknowns + unknowns))
done

echo "failures = $total_failures"
echo "unknown_outputs = $total_unknowns"
