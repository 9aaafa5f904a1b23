#!/bin/sh
# Run a probe deck with the models of the kit that PDK_ROOT names, at the
# section CORNER where the deck names one (@CORNER@).
# Usage, from the project's root: sh studies/probes/run.sh DECK [CORNER]
set -eu
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ $# -ge 1 ] || { echo "usage: run.sh DECK [CORNER]" >&2; exit 2; }
[ -f "$1" ] || { echo "run.sh: no deck $1" >&2; exit 2; }
corner=${2:-}
if grep -q @CORNER@ "$1" && [ -z "$corner" ]; then
    echo "run.sh: $1 needs a corner" >&2
    exit 2
fi
deck=$(mktemp)
trap 'rm -f "$deck"' EXIT
sed -e "s#@PDK_ROOT@#$PDK_ROOT#" -e "s#@CORNER@#$corner#" "$1" > "$deck"
ngspice -b "$deck"
