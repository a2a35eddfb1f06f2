#!/bin/sh
# Runs one stage of the build and appends its name, wall and CPU seconds and exit status to
# build/cost/stages.txt. The times builtin counts every process of the stage that was waited for.
name=$1
shift
start=$(date +%s.%N)
"$@"
status=$?
end=$(date +%s.%N)
mkdir -p build/cost
# times runs in this shell, since in a command substitution it would count the subshell's children
times > build/cost/times.$$
cpu=$(tail -n 1 build/cost/times.$$ | awk '{ split($1, user, "m"); split($2, kernel, "m"); printf "%.1f", 60 * user[1] + user[2] + 60 * kernel[1] + kernel[2] }')
rm -f build/cost/times.$$
awk -v name="$name" -v start="$start" -v end="$end" -v cpu="$cpu" -v status="$status" \
    'BEGIN { printf "%s %.0f %.1f %s %s\n", name, start, end - start, cpu, status }' >> build/cost/stages.txt
exit $status
