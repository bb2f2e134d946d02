#-------------------------------------------------------------------------------
# cpu_seconds.py   CPU time of the calling ngspice run
#-------------------------------------------------------------------------------
"""Prints "cpu_s = N" for the ngspice process that runs this script through its shell command."""

import os

process = os.getppid()
while process > 1:
    with open(f"/proc/{process}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    with open(f"/proc/{process}/comm") as handle:
        name = handle.read().strip()
    if name == "ngspice":
        ticks = os.sysconf("SC_CLK_TCK")
        print(f"cpu_s = {(int(fields[11]) + int(fields[12])) / ticks:.2f}")
        break
    process = int(fields[1])
else:
    raise SystemExit("cpu_seconds: no ngspice process above this one")
