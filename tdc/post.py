"""Post-processing of one sign-off bench run: python3 -m tdc.post BENCH."""
import importlib
import os
import sys

BENCHES = {
    "fine": "tdc.conversions",
    "coarse": "tdc.conversions",
    "ripple": "tdc.conversions",
    "speed": "tdc.conversions",
    "edges": "tdc.conversions",
    "dac": "tdc.dac",
    "powerup": "tdc.powerup",
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m tdc.post {{{','.join(sorted(BENCHES))}}}")
    bench = argv[1]
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    module = importlib.import_module(BENCHES[bench])
    module.main(bench, run_dir)


if __name__ == "__main__":
    main(sys.argv)
