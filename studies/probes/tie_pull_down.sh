#!/bin/sh
# Run tie_pull_down.sp with the models of the kit that PDK_ROOT names.
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$(mktemp)
trap 'rm -f "$deck"' EXIT
sed "s#@PDK_ROOT@#$PDK_ROOT#" studies/probes/tie_pull_down.sp > "$deck"
ngspice -b "$deck"
