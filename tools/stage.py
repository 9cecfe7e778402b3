import resource
import subprocess
import sys
import time


def main(argv):
    if "--" not in argv:
        print("usage: stage.py NAME -- COMMAND...", file=sys.stderr)
        return 2
    split = argv.index("--")
    name, command = " ".join(argv[:split]), argv[split + 1:]
    start = time.monotonic()
    code = subprocess.call(command)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"STAGE {name}: wall {wall:.1f} s, cpu {cpu:.1f} s ({cpu / 60:.2f} core-minutes), exit {code}", flush=True)
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
