#!/usr/bin/env bash
# Runs one build step and prints its wall time, so the CI log keeps every step's time.
set -u
name=$1
shift
start=$(date +%s)
"$@"
status=$?
echo "step $name: $(( $(date +%s) - start )) s (exit $status)"
exit $status
