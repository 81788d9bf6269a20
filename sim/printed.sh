#!/bin/sh
# Usage: printed.sh LOG BENCH FIGURE...

log=$1
bench=$2
shift 2

# signoff sim prints one line for each group of runs, "BENCH CORNER ...: name=value, ..."
runs=$(grep "^$bench " "$log")
if [ -z "$runs" ]; then
  echo "$bench printed no figures"
  exit 1
fi

# A measure that nothing else in the deck uses can fail with an exit status
# of 0, and is then printed as "name=none", so each figure must be a number.
for figure in "$@"; do
  if echo "$runs" | grep -Eqv "[ ,]$figure=[-0-9]"; then
    echo "$bench did not print $figure in every run"
    exit 1
  fi
done
