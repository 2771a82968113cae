#!/usr/bin/env bash
# ==================================================================
# synth_seq.sh  Sequencer synthesis to sky130_fd_sc_hd and SPICE
# ==================================================================
set -euo pipefail

cd "$(dirname "$0")/.."

# --netlist stops after the clock check and writes only under $build
netlist_only=false
case "${1:-}" in
    "")        ;;
    --netlist) netlist_only=true ;;
    *)         echo "usage: synth_seq.sh [--netlist]" >&2; exit 2 ;;
esac

: "${PDK_ROOT:?PDK_ROOT is not set}"
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
build=${SEQ_BUILD:-build/seq}
gates=$build/daysine_seq.v

mkdir -p "$build"
test -r "$library" || { echo "synth_seq.sh: no Liberty file at $library" >&2; exit 1; }

# ------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------

# The kit has no falling-edge flop with set only. Falling-edge flops that
# set are moved onto dfbbn (set and reset) before mapping, because
# dfflegalize would otherwise give them a rising-edge cell on an inverted clock.
export TMPDIR=/tmp
yosys -q -l "$build/synth.log" -p "
    read_slang rtl/daysine_seq.sv
    synth -top daysine_seq
    dfflegalize -cell \$_DFFSR_NNN_ 01 t:\$_DFF_NP1_
    dfflibmap -liberty $library
    opt
    abc -liberty $library -dont_use *lpflow* -dont_use *probe*
    opt_clean
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    opt_clean
    tee -o $build/cells.txt stat -liberty $library
    write_verilog -noattr $gates
"

# ------------------------------------------------------------------
# Clock check
# ------------------------------------------------------------------

# Every flop must take clk itself, and pol, hold2, gain_q and ready must sit
# in the kit's falling-edge cells. The 25 flops are sync 2, gain_sync1 3,
# gain_sync2 3, gain_previous 3, count 4, hold1, select 3, pol, hold2,
# gain_q 3 and ready.
awk '
    /^ *sky130_fd_sc_hd__/          { cell = $1; clock = ""; output = "" }
    /\.CLK(_N)?\(/                 { clock = $0; sub(/.*\(/, "", clock); sub(/\).*/, "", clock) }
    /\.Q\(/                        { output = $0; sub(/.*\.Q\(/, "", output); sub(/[\[)].*/, "", output) }
    /^ *\);/ && cell ~ /__df/ {
        flops++
        if (clock != "clk") { print "flop " cell " is clocked by " clock; bad++ }
        falling = (cell ~ /__df(rtn|bbn)_/)
        wanted = (output == "pol" || output == "hold2" || output == "gain_q" || output == "ready")
        if (falling != wanted) { print "flop " cell " driving " output " has the wrong clock edge"; bad++ }
    }
    END {
        if (flops != 25) { print "expected 25 flops, found " flops; bad++ }
        exit bad > 0
    }' "$gates" >&2 || { echo "synth_seq.sh: clock check failed on $gates" >&2; exit 1; }

if $netlist_only; then
    exit 0
fi

# ------------------------------------------------------------------
# SPICE subcircuit
# ------------------------------------------------------------------

python3 -m daysine.gates "$gates" -o spice/daysine_seq.spice \
    --source rtl/daysine_seq.sv --command "make seq (scripts/synth_seq.sh)" \
    --title "Sequencer as sky130_fd_sc_hd cell instances"

placed=$(grep -c '^X' spice/daysine_seq.spice)
mapped=$(grep -c '^ *sky130_fd_sc_hd__' "$gates")
test "$placed" -eq "$mapped" || { echo "synth_seq.sh: $mapped cells mapped, $placed placed in SPICE" >&2; exit 1; }

# ------------------------------------------------------------------
# Logic view for the chip bench
# ------------------------------------------------------------------

# The gate netlist with the kit's functional cell models, for d_cosim.
# UNIT_DELAY gives each flop 1 ns from clock to output, so no flop
# samples a neighbour's new value at the same edge.
verilog=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_cosim -o "$build/daysine_seq.vvp" \
    benches/seq_cosim.v "$gates" "$verilog/primitives.v" "$verilog/sky130_fd_sc_hd.v"
