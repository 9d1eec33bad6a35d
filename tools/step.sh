#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# step.sh    Run one build step and log its wall and CPU time
# ------------------------------------------------------------------------------
# usage: tools/step.sh NAME command...   (appends to build/steps.txt)

name=$1
shift
mkdir -p build

# User plus system seconds of finished children. The shell's times builtin is
# read through a file, because a command substitution would report its own
# subshell.
record=$(mktemp)
trap 'rm -f "$record"' EXIT
child_seconds() {
    tail -n 1 "$record" | awk '{
        total = 0
        for (field = 1; field <= 2; field++) {
            split($field, part, "m")
            sub("s", "", part[2])
            total += part[1] * 60 + part[2]
        }
        printf "%.1f", total
    }'
}

times > "$record"
cpu_before=$(child_seconds)
start=$(date +%s%N)
"$@"
status=$?
elapsed=$(( ($(date +%s%N) - start) / 1000000 ))
times > "$record"
cpu=$(awk -v after="$(child_seconds)" -v before="$cpu_before" 'BEGIN { printf "%.1f", after - before }')

line=$(printf 'step %-12s %6d.%01d s  cpu %7s s  exit %d' "$name" $((elapsed / 1000)) $((elapsed % 1000 / 100)) "$cpu" "$status")
echo "$line"
echo "$line" >> build/steps.txt
exit $status
