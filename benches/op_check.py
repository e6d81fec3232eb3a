# Operating-point check after a plain deck

import sys

from sickle import bench, spice


def main():
    log = (spice.run_dir() / "run.log").read_text()
    bench.check_op(log)


if __name__ == "__main__":
    try:
        main()
    except (OSError, spice.SpiceError) as error:
        print(f"op_check failed: {error}", file=sys.stderr)
        sys.exit(1)
