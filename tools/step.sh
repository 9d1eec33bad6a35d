#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# step.sh    Run one build step and log its wall time
# ------------------------------------------------------------------------------
# usage: tools/step.sh NAME command...   (appends to build/steps.txt)

name=$1
shift
mkdir -p build
start=$(date +%s%N)
"$@"
status=$?
elapsed=$(( ($(date +%s%N) - start) / 1000000 ))
line=$(printf 'step %-12s %6d.%01d s  exit %d' "$name" $((elapsed / 1000)) $((elapsed % 1000 / 100)) "$status")
echo "$line"
echo "$line" >> build/steps.txt
exit $status
