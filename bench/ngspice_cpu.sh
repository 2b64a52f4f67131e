#!/bin/sh
# Print the CPU time of the calling ngspice process, as a bench figure.
pid=$$
while [ "$pid" -gt 1 ]; do
  if [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ]; then
    awk '{ printf "cpu_s = %.2f\n", ($14 + $15) / 100 }' /proc/$pid/stat
    exit 0
  fi
  pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "no ngspice process above this shell" >&2
exit 1
