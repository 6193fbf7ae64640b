#!/bin/bash
# Runs the sizing study from the repository root: bash doc/sizing/run.sh [LABEL ...]
# Each label gets its own copy of the repository under build/study/candidates/tree/LABEL, with
# its schematics in the copy's build/extracted, so that build/extracted stays as it is. In each
# copy the characteriser runs at tt and ss, char/liberty.tcl writes the copy's liberty/, and the
# study runs each cell at both corners into build/study/candidates/LABEL/CORNER/CELL. The label
# extracted takes the drawn cells' extracted netlists and the committed Liberty, and runs the
# study only, as a check that a copy gives the recorded results. Two runs at a time, on the cores
# that CORES names.
set -euo pipefail

labels=${*:-"extracted current buffered light"}
cells="tgmux2_1 ptxor2_1 ptxnor2_1"
corners="tt ss"
cores=${CORES:-6,7}
top=build/study/candidates
root=$(pwd)

tclsh doc/sizing/schematics.tcl >/dev/null

# copies
for label in $labels; do
    tree=$top/tree/$label
    mkdir -p "$tree"
    rsync -a --delete --exclude build --exclude .git --exclude doc/sizing ./ "$tree/"
    mkdir -p "$tree/build/extracted" "$tree/build/study"
    cp build/extracted/sky130_fd_sc_hd__inv_1.spice "$tree/build/extracted/"
    rsync -a --delete build/study/liberty/ "$tree/build/study/liberty/"
    for cell in $cells; do
        if [ "$label" = extracted ]; then
            cp "build/extracted/$cell.spice" "$tree/build/extracted/"
        else
            cp "doc/sizing/$label/$cell.spice" "$tree/build/extracted/"
        fi
    done
done

# characterisation, of what has no dict file yet
jobs=()
for label in $labels; do
    [ "$label" = extracted ] && continue
    for cell in $cells; do
        for corner in $corners; do
            [ -f "$top/tree/$label/build/char/$corner/$cell.tcl" ] && continue
            jobs+=("cd $top/tree/$label && tclsh char/char.tcl $cell $corner > build/char-$cell-$corner.out 2>&1")
        done
    done
done
if [ ${#jobs[@]} -gt 0 ]; then
    printf '%s\0' "${jobs[@]}" | taskset -c "$cores" xargs -0 -P 2 -I{} bash -c {} ||
        echo "run.sh: a characterisation failed; its console is in the copy's build/char-CELL-CORNER.out"
fi
for label in $labels; do
    [ "$label" = extracted ] && continue
    for corner in $corners; do
        done_cells=""
        for cell in $cells; do
            if [ -f "$top/tree/$label/build/char/$corner/$cell.tcl" ]; then
                done_cells="$done_cells $cell"
            fi
        done
        (cd "$top/tree/$label" && tclsh char/liberty.tcl "$corner" -to liberty -cells "$done_cells")
    done
done

# study
jobs=()
for label in $labels; do
    for cell in $cells; do
        for corner in $corners; do
            out=$root/$top/$label/$corner/$cell
            jobs+=("cd $top/tree/$label && tclsh block/study.tcl $cell --corner $corner --out $out > $out.out 2>&1")
            mkdir -p "$(dirname "$out")"
        done
    done
done
printf '%s\0' "${jobs[@]}" | taskset -c "$cores" xargs -0 -P 2 -I{} bash -c {} ||
    echo "run.sh: a study failed; its console is in $top/LABEL/CORNER/CELL.out"

# decks, with the copy's paths made project-relative
for label in $labels; do
    [ "$label" = extracted ] && continue
    for corner in $corners; do
        mkdir -p "doc/sizing/decks/$label/$corner"
        for cell in $cells; do
            deck=$top/$label/$corner/$cell/deck.sp
            [ -f "$top/$label/$corner/$cell/results.txt" ] || continue
            sed -e "1s|\$|, copied by doc/sizing/run.sh|" \
                -e "s|$PDK_ROOT/|\$PDK_ROOT/|g" \
                -e "s|$root/$top/tree/$label/build/extracted/$cell.spice|doc/sizing/$label/$cell.spice|" \
                -e "s|$root/$top/tree/$label/build/extracted/|build/extracted/|" \
                "$deck" > "doc/sizing/decks/$label/$corner/$cell.sp"
        done
    done
done
