import argparse
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOG = os.path.join("build", "budget", "budget.log")

# stages of make check, and the targets made before each
# Every target is phony, so make would run the earlier stages again inside each
# later one. They are held with -o.
STAGES = [
    ("build", []),
    ("extract", ["build"]),
    ("char", ["extract"]),
    ("resolve", []),
    ("prove", []),
    ("block", ["build"]),
    ("test", []),
    ("signoff", ["all", "resolve", "block"]),
]


def run(make, targets, held, variables, log):
    command = [make, *[f"-o{target}" for target in held], *variables, *targets]
    log.write(f"\n$ {' '.join(command)}\n")
    log.flush()
    start = time.perf_counter()
    result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return result.returncode, time.perf_counter() - start


def main():
    parser = argparse.ArgumentParser(prog="budget")
    parser.add_argument("--make", default="make")
    parser.add_argument("variables", nargs="*", help="NAME=VALUE for every make call")
    args = parser.parse_args()

    os.makedirs(os.path.join(ROOT, os.path.dirname(LOG)), exist_ok=True)
    with open(os.path.join(ROOT, LOG), "w") as log:
        code, _ = run(args.make, ["clean"], [], args.variables, log)
        if code != 0:
            print(f"budget: make clean failed with exit {code}, see {LOG}", file=sys.stderr)
            return 1

        print(f"{'stage':<8} {'seconds':>8}", flush=True)
        total = 0.0
        for stage, held in STAGES:
            code, seconds = run(args.make, [stage], held, args.variables, log)
            if code != 0:
                print(f"budget: {stage} failed with exit {code}, see {LOG}", file=sys.stderr)
                return 1
            total += seconds
            print(f"{stage:<8} {seconds:8.1f}", flush=True)
        print(f"{'sum':<8} {total:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
