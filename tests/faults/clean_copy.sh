#!/bin/sh
# usage: sh tests/faults/clean_copy.sh tests/faults/NAME.patch
# a planted layout fault must leave DRC and LVS clean, or the layout check
# that should catch it is never reached
set -eu

patch_file=$(realpath "$1")
copy=build/faults/$(basename "$patch_file" .patch)
rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z | xargs -0 cp --parents -t "$copy"

cd "$copy"
patch -p1 < "$patch_file"
make
signoff run signoff/primitives.toml --only drc,lvs
