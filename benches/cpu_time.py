#!/usr/bin/env python3
# ============================================================================
# cpu_time.py   CPU time of the calling ngspice run
# ============================================================================
# Called from the end of each deck's .control block through ngspice's shell
# command. This ngspice build's rusage prints elapsed time, labelled so,
# which doubles when two runs share a core, so the CPU time is read from
# the kernel's account of the ngspice process instead.

import os
import sys

PROCESS_NAME = "ngspice"
LEAST_DEPTH  = 4
LINE_FORMAT  = "ngspice cpu time (seconds) = {seconds:.2f}"


# name, parent and CPU ticks (user plus system) from /proc/PID/stat
def process_stat(pid):
    with open(f"/proc/{pid}/stat") as stat_file:
        text = stat_file.read()

    # the name sits in parentheses and may hold spaces
    name   = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def main():
    pid = os.getppid()

    # sh -c may sit between ngspice and this script
    for _ in range(LEAST_DEPTH):
        try:
            name, parent, ticks = process_stat(pid)
        except (OSError, ValueError, IndexError) as error:
            print(f"cpu_time: no account of process {pid}: {error}", file=sys.stderr)
            return 1
        if name.startswith(PROCESS_NAME):
            # a newline first, as ngspice may leave its progress line open
            print("\n" + LINE_FORMAT.format(seconds=ticks / os.sysconf("SC_CLK_TCK")), flush=True)
            return 0
        pid = parent

    print(f"cpu_time: no {PROCESS_NAME} among the {LEAST_DEPTH} nearest parents", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
