#!/bin/sh
# Seeds a deck's operating point with a solution found by continuation.
# Usage: seed_op.sh DECK SOLUTION OUT [ic]
#   DECK      the run's deck (its netlist is the part before .control)
#   SOLUTION  node voltages written by ngspice's wrnodev (.ic lines)
#   OUT       the netlist again, with those voltages as .nodeset lines, or
#             kept as .ic lines with the fourth argument ic (a transient
#             with uic then starts exactly at that state)
# The whole-circuit decks sweep the supply from 0.3 V to its value (each
# step starts from the last solution), write the end point with wrnodev,
# and source OUT, so that every later operating point starts there.
set -eu
[ -s "$1" ] && [ -s "$2" ] || { echo "seed_op: missing $1 or $2" >&2; exit 1; }
sed -n '/^\.control/q;p' "$1" > "$3"
if [ "${4:-}" = "ic" ]; then
  grep '^\.ic ' "$2" >> "$3"
else
  grep '^\.ic ' "$2" | sed 's/^\.ic /.nodeset /' >> "$3"
fi
echo ".end" >> "$3"
n=$(grep -c '^\.nodeset \|^\.ic ' "$3")
[ "$n" -gt 10 ] || { echo "seed_op: only $n node voltages in $2" >&2; exit 1; }
