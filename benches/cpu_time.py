# ngspice CPU time
import os
import sys


def find_ngspice(pid):
    for _ in range(4):
        with open(f"/proc/{pid}/comm") as handle:
            if handle.read().strip() == "ngspice":
                return pid
        with open(f"/proc/{pid}/stat") as handle:
            pid = int(handle.read().rsplit(")", 1)[1].split()[1])
    return None


def main():
    # ngspice's own rusage figures are wall-clock time in this build, so read
    # the CPU time of the calling ngspice from /proc instead
    pid = find_ngspice(os.getppid())
    if pid is None:
        print("cpu_time.py: no ngspice process above this one", file=sys.stderr)
        return 1
    with open(f"/proc/{pid}/stat") as handle:
        fields = handle.read().rsplit(")", 1)[1].split()
    ticks = int(fields[11]) + int(fields[12])
    print(f"ngspice_cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
