#!/bin/bash
# Netlist the leaf schematics
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must point at the process kits}"
export PDK=ihp-sg13g2
rcfile=$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc
out=build/xschem
cells=${*:-lna_stage1 lna_stage2 lna_bias lna_mode mix_path mix_servo mix_lo mix_bias}

# xschem exits 1 with no netlist when ~/.xschem is missing
mkdir -p "$HOME/.xschem" "$out"

for cell in $cells; do
    echo "netlisting xschem/$cell.sch"
    rm -f "$out/$cell.spice"
    xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$PWD/$out" --netlist_filename "$cell.spice" "xschem/$cell.sch"

    # Refuse a netlist without its subcircuit
    if ! grep -q "^\.subckt $cell " "$out/$cell.spice"; then
        echo "netlist of $cell has no .subckt $cell" >&2
        exit 1
    fi
done

# LVS schematic of the drawn core: the leaves and the core above them
if [ -z "${*:-}" ]; then
    echo "writing $out/lna_core.spice"
    {
        echo "* LNA core, leaves and core for LVS"
        for cell in lna_stage1 lna_stage2 lna_bias; do
            cat "$out/$cell.spice"
        done
        grep -v '^\*' spice/lna_core.spice
    } > "$out/lna_core.spice"
fi
