"""Command benches: the trim search, then the trimmed deck of each RC-dependent bench."""
import argparse
import sys

from . import measure, model
from .benches.agreement import bench_agreement
from .benches.dc import bench_dc
from .benches.impulse import bench_impulse
from .benches.model import bench_model
from .benches.offset import bench_offset
from .benches.pulses import bench_pulses
from .benches.sine import bench_sine
from .benches.trim import bench_trim
from .harness import BenchError, Simulation


BENCH = {"trim": bench_trim, "offset": bench_offset, "impulse": bench_impulse, "pulses": bench_pulses, "dc": bench_dc,
         "sine": bench_sine, "model": bench_model, "agreement": bench_agreement}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCH))
    args = parser.parse_args(argv)
    try:
        BENCH[args.bench](Simulation())
    except (BenchError, measure.MeasurementError, model.ModelError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
