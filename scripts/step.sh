#!/usr/bin/env bash
# Runs one build step and prints its wall and CPU time, the CPU time of its waited-for children included.
set -u
name=$1
shift

# The step keeps its own output, and only the time keyword's report is captured.
exec 3>&1 4>&2
TIMEFORMAT="%1R %1U %1S"
report=$( { time "$@" 1>&3 2>&4 3>&- 4>&-; } 2>&1 )
status=$?
read -r wall user system <<<"$report"

# Sum in tenths of a second, because the locale may write a decimal comma.
tenths() { local digits=${1//[^0-9]/}; echo $((10#$digits)); }
cpu=$(( $(tenths "$user") + $(tenths "$system") ))
echo "step $name: $wall s wall, $((cpu / 10)).$((cpu % 10)) s CPU (user $user + system $system), exit $status"
exit $status
