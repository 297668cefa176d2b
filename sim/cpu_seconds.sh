#!/bin/sh
# Prints the CPU time of the ngspice process that calls it (`shell sh $ROOT/sim/cpu_seconds.sh`) as a figure.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
  pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; then
  echo "cpu_seconds: no ngspice process above this shell" >&2
  exit 1
fi
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_s = %.1f\n", ($14 + $15) / hz}' /proc/$pid/stat
