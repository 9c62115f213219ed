#!/bin/sh
pid=$PPID
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
    awk '{ printf "ngspice CPU %.1f s\n", ($14 + $15) / 100 }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "ngspice CPU unknown: no ngspice process above this shell"
exit 1
