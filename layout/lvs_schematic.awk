# ----------------------------------------------------------------------------
# lvs_schematic.awk  core netlist for LVS from the leaf netlists
# ----------------------------------------------------------------------------

# Devices in the file named by "pending" join the subcircuit of the same
# name, ahead of its .ends. Lines go in whole, continuations included.
BEGIN {
    while (pending != "" && (getline line < pending) > 0) {
        if (line ~ /^\.subckt /) {
            split(line, word)
            cell = word[2]
        } else if (line ~ /^\.ends/) {
            cell = ""
        } else if (cell != "" && line !~ /^\*/ && line != "") {
            added[cell] = added[cell] line "\n"
        }
    }
    cell = ""
}

/^\.subckt / { cell = $2 }

# The ideal capacitors are estimated well and wire loads, which the drawn
# core replaces with real ones.
/^[Cc][Ww]/ { next }

/^\.ends/ {
    printf "%s", added[cell]
    cell = ""
}

{ print }
