#!/bin/sh
# CPU seconds of the ngspice run that calls this through its shell command
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm 2>/dev/null)" != "ngspice" ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "cpu_time.sh: no ngspice process above this shell" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{printf "cpu_s = %.1f\n", ($14 + $15) / tick}' /proc/$pid/stat
