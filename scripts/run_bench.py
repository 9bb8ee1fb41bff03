import argparse
import resource
import sys

import bench_blocks
import bench_dqs
import bench_lane
import bench_read
import bench_zq
import measure
from run_folder import BenchError, run_folder, supply

BENCHES = {"blocks": bench_blocks.run, "lane": bench_lane.run, "read": bench_read.run, "dqs": bench_dqs.run,
           "duty_decision": bench_dqs.run_decisions, "zq": bench_zq.run}


def main():
    parser = argparse.ArgumentParser(description="the transistor benches at the corner that signoff sets")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    try:
        folder = run_folder()
        BENCHES[args.bench](folder, supply())
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"bench_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
